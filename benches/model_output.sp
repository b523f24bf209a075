model_output: the output stage into the range A feedback network, dc transfer and distortion at 3 MHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
ibias vdd ibias 50u
rbias ibias 0 20meg
cbias ibias 0 1p
xbias vdd 0 ibias vbp vbpc vbnc vbn vbtc cs pw rx_bias

* op and on move apart by vx about the drive that leaves no current in the outputs at 0.7 V
vsupply vdd vddout 0
vdrive vdd mid 0.65
vx x 0 0
eop drivep mid x 0 -0.5
eon driven mid x 0 0.5
vfeedp drivep feedp 0
vfeedn driven feedn 0
rfeedp feedp op 1m
rfeedn feedn on 1m
icompp 0 op 0
icompn 0 on 0
xdut vddout 0 op on outp outn vbp vbnc vbn rx_out
rloadp outp lp 1m
rloadn outn ln 1m
vloadp lp 0 0.7
vloadn ln 0 0.7
cloadp outp lp 1f
cloadn outn ln 1f
cnextp outp 0 5p
cnextn outn 0 5p

* currents into op and on as the folded cascode gives them, raised over the first 1 us
vamplitude amplitude 0 0
bsignalp 0 op i = v(amplitude)*sin(2*pi*3meg*time)*(time < 1u ? 0.5*(1 - cos(pi*time/1u)) : 1)
bsignaln on 0 i = v(amplitude)*sin(2*pi*3meg*time)*(time < 1u ? 0.5*(1 - cos(pi*time/1u)) : 1)

.control
set wr_singlescale
set wr_vecnames
save v(op) v(on) v(outp) v(outn) i(vloadp) i(vloadn) v(x) i(vfeedp) i(vfeedn)
dc vdrive 0.3 1.2 20m
let iout = i(vloadp) + i(vloadn)
meas dc coarse when iout=0
let low = coarse - 0.02
let high = coarse + 0.02
dc vdrive $&low $&high 1m
let iout = i(vloadp) + i(vloadn)
meas dc vsg when iout=0
alter vdrive dc = $&vsg
echo "out_vsg_v = $&vsg"

* the load is set from the range A network by the script
alter rloadp = $RLOAD
alter rloadn = $RLOAD
dc vx -0.5 0.5 2.5m
let outp = v(outp)
let outn = v(outn)
let drive = v(x)
wrdata output.txt drive outp outn

* the control branches leave tens of uA at op and on, which the feeds carry at dc; sources take
* them over, so that the 100 kohm feeds leave op and on free at 3 MHz as the folded cascode does
op
let feed_p = i(vfeedp)
let feed_n = i(vfeedn)
alter icompp = $&feed_p
alter icompn = $&feed_n
alter rfeedp = 100k
alter rfeedn = 100k
alter cloadp = $CLOAD
alter cloadn = $CLOAD
alter vamplitude = 60u
tran 1n 3.4u 0 1n
let outp = v(outp)
let outn = v(outn)
wrdata distortion.txt outp outn
.endc
.end
