noise_groups: range B output noise at 3 MHz by device
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 {vdd}
rrange rsrc range 1k
iin 0 inp dc 0 ac 1
xdut vdd 0 ibias vcm inp inn outp outn range tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 rx_channel
xtgc 0 tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ tgc_io code=17

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.xcore.op)={vdd-0.65} v(xdut.xcore.on)={vdd-0.65}

.control
* one point with its summary, so that every device's own contribution becomes a vector
noise v(outp,outn) iin lin 1 3meg 3meg 1
setplot noise1
set filetype=ascii
write noise_groups.raw
.endc
.end
