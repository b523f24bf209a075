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
xdut vddout 0 op on outp outn vbp vbnc vbn rx_out
voutp outp 0 0.7
voutn outn 0 0.7

* copies of one source and one sink of rx_out, biased like the drawn ones, give each branch current
* and the source units' saturation voltage. the drains follow the block's own nets through ideal
* buffers, which draw nothing from them.
esource_p copy_sp 0 xdut.source_p 0 1
esource_n copy_sn 0 xdut.source_n 0 1
esink_p copy_kp 0 xdut.sink_p 0 1
esink_n copy_kn 0 xdut.sink_n 0 1
vsource_p drain_sp copy_sp 0
vsource_n drain_sn copy_sn 0
vsink_p copy_kp drain_kp 0
vsink_n copy_kn drain_kn 0
xsource_p drain_sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=824 l=0.5 nf=30 ad=119.48 as=123.46 pd=832.7 ps=860.45
xsource_n drain_sn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=824 l=0.5 nf=30 ad=119.48 as=123.46 pd=832.7 ps=860.45
xsink_p drain_kp vbn 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
xsink_n drain_kn vbn 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9

.control
save v(op) i(vsupply) i(vdrive) i(vpair) i(voutp) i(voutn) v(vdd) v(xdut.source_p) v(xdut.source_n)
save i(vsource_p) i(vsource_n) i(vsink_p) i(vsink_n) @m.xsource_p.msky130_fd_pr__pfet_01v8[vdsat]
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
meas tran isource_p avg i(vsource_p) from=1u to=2u
meas tran isource_n avg i(vsource_n) from=1u to=2u
meas tran isink_p avg i(vsink_p) from=1u to=2u
meas tran isink_n avg i(vsink_n) from=1u to=2u
let vds_p = v(vdd) - v(xdut.source_p)
let vds_n = v(vdd) - v(xdut.source_n)
meas tran vds_source_p avg vds_p from=1u to=2u
meas tran vds_source_n avg vds_n from=1u to=2u
meas tran vdsat_source avg @m.xsource_p.msky130_fd_pr__pfet_01v8[vdsat] from=1u to=2u
* half the block's supply, so each side carries its share of the control and replica branches
let iq_side_ma = 500*isupply
let v_op = v(op)[0]
let i_op_ua = 1e6*(idrive - ion)
let i_on_ua = 1e6*ion
let i_outp_ua = 1e6*ioutp
let i_outn_ua = 1e6*ioutn
let i_source_p_ua = 1e6*isource_p
let i_source_n_ua = 1e6*isource_n
let i_sink_p_ua = 1e6*isink_p
let i_sink_n_ua = 1e6*isink_n
let vds_source_p_mv = 1000*vds_source_p
let vds_source_n_mv = 1000*vds_source_n
let vdsat_source_mv = 1000*abs(vdsat_source)
echo "iq_side_ma = $&iq_side_ma"
echo "v_op = $&v_op"
echo "i_op_ua = $&i_op_ua"
echo "i_on_ua = $&i_on_ua"
echo "i_outp_ua = $&i_outp_ua"
echo "i_outn_ua = $&i_outn_ua"
echo "i_source_p_ua = $&i_source_p_ua"
echo "i_sink_p_ua = $&i_sink_p_ua"
echo "i_source_n_ua = $&i_source_n_ua"
echo "i_sink_n_ua = $&i_sink_n_ua"
echo "vds_source_p_mv = $&vds_source_p_mv"
echo "vds_source_n_mv = $&vds_source_n_mv"
echo "vdsat_source_mv = $&vdsat_source_mv"
.endc
.end
