* bench_io: what surrounds one channel on every bench
* the element on inp with its motional foot on drive, the identical dummy on inn,
* 5 pF of next stage on each output, and the bias and reference sources with their impedances
.subckt bench_io vdd vss ibias vcm inp inn outp outn drive
xelement inp vss drive cmut
xdummy inn vss vss cmut
cloadp outp vss 5p
cloadn outn vss 5p

ibias vdd ibias 50u
rbias ibias vss 20meg
cbias ibias vss 1p

vref ref vss 0.7
rref ref vcm 1k
cref vcm vss 1p
.ends bench_io
