* cmut: butterworth-van-dyke element with its wiring
* drive is the foot of the motional branch; tie it to vss unless a source excites the branch
.subckt cmut node vss drive
c0 node vss 831.88p
cwire node vss 10p
r0 node m1 207
l0 m1 m2 28.2u
c1 m2 drive 73.30p
.ends cmut
