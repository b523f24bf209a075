range_ron: on-resistance of the range A switch nfet against the voltage on its channel
* the nfet half of xmsp in rx_range, gate at vdd and p-well on vss, with 1 mV from drain to source
vdd vdd 0 {vdd}
vchannel channel 0 0.76
vdrop drain channel 1m
xswitch drain vdd channel 0 sky130_fd_pr__nfet_01v8 w=14400 l=0.15 nf=288 ad=4176 as=4176 pd=14568 ps=14568

.control
dc vchannel 0.65 0.85 0.01
let ron = -1m/i(vdrop)
meas dc ron_650 find ron at=0.65
meas dc ron_700 find ron at=0.70
meas dc ron_750 find ron at=0.75
meas dc ron_760 find ron at=0.76
meas dc ron_800 find ron at=0.80
meas dc ron_850 find ron at=0.85
echo "ron_ohm = $&ron_760"
echo "ron_650mv_ohm = $&ron_650"
echo "ron_700mv_ohm = $&ron_700"
echo "ron_750mv_ohm = $&ron_750"
echo "ron_800mv_ohm = $&ron_800"
echo "ron_850mv_ohm = $&ron_850"
.endc
.end
