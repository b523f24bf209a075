rx_out_iq: quiescent current of the output stage per side, outputs held at 0.7 V
.include $ROOT/cells/rx_bias.spice

vdd vdd 0 {vdd}
ibias vdd ibias 50u
rbias ibias 0 20meg
cbias ibias 0 1p
xbias vdd 0 ibias vbp vbpc vbnc vbn vbtc cs pw rx_bias

* op and on are held together in place of the rx_fc output, because the control source and sink
* differ by tens of uA and would pull a free op to a rail. the channel's loops leave no current in
* the outputs at idle, so the drive is found by a coarse and a fine sweep and then held for the
* transient.
vsupply vdd vddout 0
vdrive vdd op 0.65
vpair op on 0
xdut vddout 0 op on outp outn vbp vbpc vbnc vbn rx_out
voutp outp 0 0.7
voutn outn 0 0.7

.control
save v(op) i(vsupply) i(vdrive) i(vpair) i(voutp) i(voutn)
dc vdrive 0.3 1.2 10m
let iout = i(voutp) + i(voutn)
meas dc coarse when iout=0
let low = coarse - 0.01
let high = coarse + 0.01
dc vdrive $&low $&high 0.5m
let iout = i(voutp) + i(voutn)
meas dc vsg when iout=0
alter vdrive dc = $&vsg

tran 10n 2u
meas tran isupply avg i(vsupply) from=1u to=2u
meas tran idrive avg i(vdrive) from=1u to=2u
meas tran ion avg i(vpair) from=1u to=2u
meas tran ioutp avg i(voutp) from=1u to=2u
meas tran ioutn avg i(voutn) from=1u to=2u
* half the block's supply, so each side carries its share of the control and replica branches
let iq_side_ma = 500*isupply
let v_op = v(op)[0]
let i_op_ua = 1e6*(idrive - ion)
let i_on_ua = 1e6*ion
let i_outp_ua = 1e6*ioutp
let i_outn_ua = 1e6*ioutn
echo "iq_side_ma = $&iq_side_ma"
echo "v_op = $&v_op"
echo "i_op_ua = $&i_op_ua"
echo "i_on_ua = $&i_on_ua"
echo "i_outp_ua = $&i_outp_ua"
echo "i_outn_ua = $&i_outn_ua"
.endc
.end
