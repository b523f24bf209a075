startup: settling after a 2 us supply ramp, and from outputs and inputs preset at vdd
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

* preset = 0 ramps the supply from zero in 2 us; preset = 1 holds it at vdd and starts the outputs and inputs there
.param preset=0
vsupply vdd 0 pwl(0 {preset*vdd} 2u {vdd})
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 {vdd}
rrange rsrc range 1k
xdut vdd 0 ibias vcm inp inn outp outn range tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 rx_channel
xtgc 0 tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ tgc_io code=17
.ic v(outp)={preset*vdd} v(outn)={preset*vdd} v(inp)={preset*vdd} v(inn)={preset*vdd}

.control
set wr_singlescale
set wr_vecnames
* one channel run twice, because two extracted channels in one run need about 4 GB
save outp outn vdd vsupply#branch xdut.xcore.op xdut.xcore.on xdut.xcore.xout.gn_p xdut.xcore.xout.gn_n
tran 5n 20u 0 5n uic
wrdata startup_ramp.txt outp outn

alterparam preset=1
reset
tran 5n 20u 0 5n uic
wrdata startup_preset.txt outp outn

* idle state after the preset start: supply current and power, and the floating pair's drain-source voltage
* the 50 uA reference is drawn from vdd through the bench source, so the total includes it
let float_p = v(xdut.xcore.op) - v(xdut.xcore.xout.gn_p)
let float_n = v(xdut.xcore.on) - v(xdut.xcore.xout.gn_n)
meas tran vds_p avg float_p from=18u to=20u
meas tran vds_n avg float_n from=18u to=20u
meas tran idle avg i(vsupply) from=18u to=20u
meas tran supply avg v(vdd) from=18u to=20u
let idle_ma = -1000*idle
let idle_mw = idle_ma*supply
let float_vds = min(vds_p, vds_n)
echo "idle_ma = $&idle_ma"
echo "idle_mw = $&idle_mw"
echo "float_vds_v = $&float_vds"
.endc
.end
