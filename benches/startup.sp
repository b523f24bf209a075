startup: settling after a 2 us supply ramp, and from outputs and inputs preset at vdd
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

* ramp case
vramp vdda 0 pwl(0 0 2u {vdd})
xioa vdda 0 ibiasa vcma inpa inna outpa outna 0 bench_io
vrangea rsrca 0 {vdd}
rrangea rsrca rangea 1k
xa vdda 0 ibiasa vcma inpa inna outpa outna rangea rx_channel

* preset case, supply up from the start
vfull vddb 0 {vdd}
xiob vddb 0 ibiasb vcmb inpb innb outpb outnb 0 bench_io
vrangeb rsrcb 0 {vdd}
rrangeb rsrcb rangeb 1k
xb vddb 0 ibiasb vcmb inpb innb outpb outnb rangeb rx_channel
.ic v(outpb)={vdd} v(outnb)={vdd} v(inpb)={vdd} v(innb)={vdd}

.control
set wr_singlescale
set wr_vecnames
tran 5n 20u 0 5n uic
let outp = v(outpa)
let outn = v(outna)
wrdata startup_ramp.txt outp outn
let outp = v(outpb)
let outn = v(outnb)
wrdata startup_preset.txt outp outn

* idle state after the preset start: supply current and power, and the floating pair's drain-source voltage
* the 50 uA reference is drawn from vddb through the bench source, so the total includes it
let float_p = v(xb.xcore.op) - v(xb.xcore.xout.gn_p)
let float_n = v(xb.xcore.on) - v(xb.xcore.xout.gn_n)
meas tran vds_p avg float_p from=18u to=20u
meas tran vds_n avg float_n from=18u to=20u
meas tran idle avg i(vfull) from=18u to=20u
meas tran supply avg v(vddb) from=18u to=20u
let idle_ma = -1000*idle
let idle_mw = idle_ma*supply
let float_vds = min(vds_p, vds_n)
echo "idle_ma = $&idle_ma"
echo "idle_mw = $&idle_mw"
echo "float_vds_v = $&float_vds"
.endc
.end
