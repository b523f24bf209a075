loop method on a linear two-stage macromodel with the element
* Known-answer case for the loop readings. The same macromodel is measured twice:
* with the probes of the loop bench (series probes at the pair gates, double injection at cmfb
* and at the input common-mode hold) and broken ideally, with each break terminated in a copy of
* the impedance it drives. The hold is broken ideally in a third copy whose other loops are closed,
* as they are while the probes read it.
.include ../../benches/cmut.spice

.param gm1=15m r1=1meg c1=1p gm2=40m r2=2k cc=13p rz=300 cload=105p
.param gerr=2m rerr=10k cerr=0.5p rload=20k cgate=2p gcm=0.4m rsense=40k
.param rf=200 cr=90p
.param ghold=24m rhold=1k chgate=5p
.param vdm=0 vcmv=0 icmi=0 vgate=0 vcmd=0 vhmv=0 ihmi=0 vhgate=0

.subckt amp gp gn outp outn cma cmc
g1p n1p 0 gp gn {gm1/2}
g1n n1n 0 gn gp {gm1/2}
gcp n1p 0 cmc 0 {gcm}
gcn n1n 0 cmc 0 {gcm}
r1p n1p 0 {r1}
r1n n1n 0 {r1}
c1p n1p 0 {c1}
c1n n1n 0 {c1}
g2p outp 0 n1p 0 {gm2}
g2n outn 0 n1n 0 {gm2}
r2p outp 0 {r2}
r2n outn 0 {r2}
ccp outp zp {cc}
rzp zp n1p {rz}
ccn outn zn {cc}
rzn zn n1n {rz}
clp outp 0 {cload}
cln outn 0 {cload}
rsp outp mid {rsense}
rsn outn mid {rsense}
gerr cma 0 mid 0 {gerr}
rerr cma 0 {rerr}
cerr cma 0 {cerr}
rcl cmc 0 {rload}
ccl cmc 0 {cgate}
cgp gp 0 {cgate}
cgn gn 0 {cgate}
.ends amp

.subckt hold inp inn hmid hgate
rhp inp hmid {rhold}
rhn inn hmid {rhold}
ghp inp 0 hgate 0 {ghold}
ghn inn 0 hgate 0 {ghold}
chg hgate 0 {chgate}
.ends hold

.subckt feedback inp inn outp outn
xep inp 0 0 cmut
xen inn 0 0 cmut
rfp outn inp {rf}
cfp outn inp {cr}
rfn outp inn {rf}
cfn outp inn {cr}
.ends feedback

* probed as in the loop bench
xamp gp gn outp outn cma cmc amp
xfb inp inn outp outn feedback
vpp gp inp dc 0 ac {vdm/2}
vpn gn inn dc 0 ac {-vdm/2}
vcmv cmb cma dc 0 ac {vcmv}
vcmam cmb cmc dc 0
icmi 0 cmb dc 0 ac {icmi}
xhold inp inn hmid hgate hold
vhmv hb hmid dc 0 ac {vhmv}
vhmam hb hgate dc 0
ihmi 0 hb dc 0 ac {ihmi}

* broken ideally
xampi gpi gni outpi outni cmai cmci amp
xfbi inpi inni outpi outni feedback
vgp gpi 0 dc 0 ac {vgate/2}
vgn gni 0 dc 0 ac {-vgate/2}
cti inpi 0 {cgate}
cni inni 0 {cgate}
vcmd cmci 0 dc 0 ac {vcmd}
rti cmai 0 {rload}
cci cmai 0 {cgate}
xholdi inpi inni hci hci hold

* the hold broken ideally, the other loops closed
xamph inph innh outph outnh cmh cmh amp
xfbh inph innh outph outnh feedback
xholdh inph innh hmidh hgateh hold
vhg hgateh 0 dc 0 ac {vhgate}
chm hmidh 0 {chgate}

.control
set wr_singlescale
set wr_vecnames
foreach scope a b
  strcmp other $scope b
  if $other = 0
    alterparam rf=400
    alterparam cr=70p
  end
  alterparam vdm=1
  alterparam vcmv=0
  alterparam icmi=0
  alterparam vgate=1
  alterparam vcmd=0
  reset
  ac dec 20 10 1g
  let xp = v(gp)
  let xn = v(gn)
  let yp = v(inp)
  let yn = v(inn)
  wrdata loop_dm_{$scope}.txt xp xn yp yn
  let xp = v(gpi)
  let xn = v(gni)
  let yp = v(inpi)
  let yn = v(inni)
  wrdata ideal_dm_{$scope}.txt xp xn yp yn
  alterparam vdm=0
  alterparam vgate=0
  alterparam vcmv=1
  alterparam vcmd=1
  reset
  ac dec 20 10 1g
  let vx = v(cmb)
  let vy = v(cma)
  wrdata loop_cmv_{$scope}.txt vx vy
  let vx = v(cmci)
  let vy = v(cmai)
  wrdata ideal_cm_{$scope}.txt vx vy
  alterparam vcmv=0
  alterparam vcmd=0
  alterparam icmi=1
  reset
  ac dec 20 10 1g
  let ix = i(vcmam)
  let iy = -i(vcmv)
  wrdata loop_cmi_{$scope}.txt ix iy
  alterparam icmi=0
  alterparam vhmv=1
  alterparam vhgate=1
  reset
  ac dec 20 10 1g
  let vx = v(hb)
  let vy = v(hmid)
  wrdata loop_hmv_{$scope}.txt vx vy
  let vx = v(hgateh)
  let vy = v(hmidh)
  wrdata ideal_hold_{$scope}.txt vx vy
  alterparam vhmv=0
  alterparam vhgate=0
  alterparam ihmi=1
  reset
  ac dec 20 10 1g
  let ix = i(vhmam)
  let iy = -i(vhmv)
  wrdata loop_hmi_{$scope}.txt ix iy
  alterparam ihmi=0
end
.endc
.end
