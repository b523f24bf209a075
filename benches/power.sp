power: idle supply power of one channel, with each block's current
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 0
rrange rsrc range 1k
xdut 0 ibias vcm inp inn outp outn range inp inn cmfb cmfb hold hold
+ tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ sump sumn sump sumn tgc_outp tgc_outn
+ vddbias vddfc vddout vddcmfb vddrange vddhold vddatten vddpga rx_channel_open
xtgc 0 tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ tgc_io code=17

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.op)={vdd-0.65} v(xdut.on)={vdd-0.65}
vbias vdd vddbias 0
vfc vdd vddfc 0
vout vdd vddout 0
vcmfb vdd vddcmfb 0
vrng vdd vddrange 0
vhold vdd vddhold 0
vatten vdd vddatten 0
vpga vdd vddpga 0

.control
save vdd vdd#branch vbias#branch vfc#branch vout#branch vcmfb#branch vrng#branch vhold#branch vatten#branch vpga#branch
tran 5n 3u
meas tran itotal avg i(vdd) from=2u to=3u
meas tran ibias avg i(vbias) from=2u to=3u
meas tran ifc avg i(vfc) from=2u to=3u
meas tran iout avg i(vout) from=2u to=3u
meas tran icmfb avg i(vcmfb) from=2u to=3u
meas tran irange avg i(vrng) from=2u to=3u
meas tran ihold avg i(vhold) from=2u to=3u
meas tran iatten avg i(vatten) from=2u to=3u
meas tran ipga avg i(vpga) from=2u to=3u
let supply = v(vdd)[length(v(vdd))-1]
* the 50 uA reference comes from vdd through the bench source and is counted in the total
let power = -1000*supply*itotal
let blocks = 1000*supply*(ibias + ifc + iout + icmfb + irange + ihold + iatten + ipga + 50u)
let ma_bias = 1000*ibias
let ma_fc = 1000*ifc
let ma_out = 1000*iout
let ma_cmfb = 1000*icmfb
let ma_range = 1000*irange
let ma_hold = 1000*ihold
let ma_atten = 1000*iatten
let ma_pga = 1000*ipga
let tgc_power = 1000*supply*(iatten + ipga)
echo "power_mw = $&power"
echo "blocks_mw = $&blocks"
echo "i_bias_ma = $&ma_bias"
echo "i_fc_ma = $&ma_fc"
echo "i_out_ma = $&ma_out"
echo "i_cmfb_ma = $&ma_cmfb"
echo "i_range_ma = $&ma_range"
echo "i_hold_ma = $&ma_hold"
echo "i_atten_ma = $&ma_atten"
echo "i_pga_ma = $&ma_pga"
echo "tgc_power_mw = $&tgc_power"
.endc
.end
