mismatch: output common mode and offset of one channel in range B
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 {vdd}
rrange rsrc range 1k
xdut vdd 0 ibias vcm inp inn outp outn range rx_channel

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.xcore.op)={vdd-0.65} v(xdut.xcore.on)={vdd-0.65}

.control
save outp outn
* a failed operating point would pass silently as a transient one, so the figures come from the end of a run
tran 5n 3u
meas tran vop avg v(outp) from=2u to=3u
meas tran von avg v(outn) from=2u to=3u
let vocm_err = 1000*((vop + von)/2 - 0.7)
let vod = 1000*(vop - von)
echo "vocm_err_mv = $&vocm_err"
echo "vod_mv = $&vod"
.endc
.end
