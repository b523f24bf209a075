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

* tgc_io: the ADC's input on each time-gain output and a gain code held on the enables
* code c selects coarse leg 5 - floor(c/6) and fine tap c mod 6, as the sequencer does
.subckt tgc_io vss tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 params: code=17
cadcp tgc_outp vss 2p
cadcn tgc_outn vss 2p
vcoarse0 c0 vss {vdd*(5 - floor(code/6) == 0 ? 1 : 0)}
vcoarse1 c1 vss {vdd*(5 - floor(code/6) == 1 ? 1 : 0)}
vcoarse2 c2 vss {vdd*(5 - floor(code/6) == 2 ? 1 : 0)}
vcoarse3 c3 vss {vdd*(5 - floor(code/6) == 3 ? 1 : 0)}
vcoarse4 c4 vss {vdd*(5 - floor(code/6) == 4 ? 1 : 0)}
vcoarse5 c5 vss {vdd*(5 - floor(code/6) == 5 ? 1 : 0)}
vfine0 f0 vss {vdd*(code - 6*floor(code/6) == 0 ? 1 : 0)}
vfine1 f1 vss {vdd*(code - 6*floor(code/6) == 1 ? 1 : 0)}
vfine2 f2 vss {vdd*(code - 6*floor(code/6) == 2 ? 1 : 0)}
vfine3 f3 vss {vdd*(code - 6*floor(code/6) == 3 ? 1 : 0)}
vfine4 f4 vss {vdd*(code - 6*floor(code/6) == 4 ? 1 : 0)}
vfine5 f5 vss {vdd*(code - 6*floor(code/6) == 5 ? 1 : 0)}
rcoarse0 c0 coarse0 1k
rcoarse1 c1 coarse1 1k
rcoarse2 c2 coarse2 1k
rcoarse3 c3 coarse3 1k
rcoarse4 c4 coarse4 1k
rcoarse5 c5 coarse5 1k
rfine0 f0 fine0 1k
rfine1 f1 fine1 1k
rfine2 f2 fine2 1k
rfine3 f3 fine3 1k
rfine4 f4 fine4 1k
rfine5 f5 fine5 1k
.ends tgc_io
