model_output: the output stage transfer into the range A feedback resistance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
ibias vdd ibias 50u
rbias ibias 0 20meg
cbias ibias 0 1p
xbias vdd 0 ibias vbp vbpc vbnc vbn rx_bias

* op and on move apart by vx about the drive that leaves no current in the outputs at 0.7 V
vsupply vdd vddout 0
vdrive vdd mid 0.65
vx x 0 0
eop op mid x 0 -0.5
eon on mid x 0 0.5
xdut vddout 0 op on outp outn vbp vbpc vbnc vbn rx_out
rloadp outp lp 1m
rloadn outn ln 1m
vloadp lp 0 0.7
vloadn ln 0 0.7

.control
set wr_singlescale
set wr_vecnames
save v(op) v(on) v(outp) v(outn) i(vloadp) i(vloadn) v(x)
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
.endc
.end
