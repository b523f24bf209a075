rx_out_iq: quiescent current of the output stage per side, outputs held at 0.7 V
.include $ROOT/cells/rx_bias.spice

vdd vdd 0 {vdd}
ibias vdd ibias 50u
xbias vdd 0 ibias vbp vbpc vbnc vbn rx_bias

* op and on are left to the stage's own control source and sink
vsupply vdd vddout 0
xdut vddout 0 op on outp outn vbp vbpc vbnc vbn rx_out
voutp outp 0 0.7
voutn outn 0 0.7

.control
tran 10n 4u
meas tran isupply avg i(vsupply) from=3u to=4u
meas tran ioutp avg i(voutp) from=3u to=4u
meas tran ioutn avg i(voutn) from=3u to=4u
meas tran vop avg v(op) from=3u to=4u
meas tran von avg v(on) from=3u to=4u
let iq_side_ma = -500*isupply
let i_outp_ua = 1e6*ioutp
let i_outn_ua = 1e6*ioutn
echo "iq_side_ma = $&iq_side_ma"
echo "i_outp_ua = $&i_outp_ua"
echo "i_outn_ua = $&i_outn_ua"
echo "v_op = $&vop"
echo "v_on = $&von"
.endc
.end
