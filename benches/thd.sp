thd: range A distortion at 3 MHz and 1.0 Vpp differential output
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

* the motional branch is 282 ohm at 3 MHz, so 0.71 V gives about 2.5 mA and 1.0 Vpp in range A
.param amplitude=0.71
vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn drive bench_io
vdrive drive 0 dc 0 sin(0 {amplitude} 3meg)
vrange rsrc 0 0
rrange rsrc range 1k
xdut vdd 0 ibias vcm inp inn outp outn range tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 rx_channel
xtgc 0 tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ tgc_io code=17

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.xcore.op)={vdd-0.65} v(xdut.xcore.on)={vdd-0.65}

.control
set wr_singlescale
set wr_vecnames
save outp outn drive
* two passes: the second drive is scaled by the swing that the first gave
tran 1n 4u 0 1n
let vod = v(outp) - v(outn)
meas tran swing pp vod from=2u to=4u
meas tran drive pp v(drive) from=2u to=4u
let scaled = 0.5*drive*1.0/swing
echo "thd_drive_v = $&scaled"
alterparam amplitude=$&scaled
reset
tran 1n 4u 0 1n
let vod = v(outp) - v(outn)
wrdata thd.txt vod
.endc
.end
