noise: input-referred current noise of range B from 100 kHz to 20 MHz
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
set wr_singlescale
set wr_vecnames
* the sparse solver stays, because KLU breaks .noise
* meas does not read noise plots, so the spectrum goes to a file and post.py reads it at 3 MHz
* 100 points a decade, because the element's series resonance at 3.5 MHz bends the spectrum near 3 MHz
noise v(outp,outn) iin dec 100 100k 20meg
setplot noise1
wrdata noise_b.txt inoise_spectrum onoise_spectrum

* operating point of the noise analysis against the state a transient settles to
op
let dc_outp = v(outp)
let dc_outn = v(outn)
let dc_op = v(xdut.xcore.op)
let dc_on = v(xdut.xcore.on)
set dcplot = $curplot
tran 10n 10u
let node_outp = v(outp)
let node_outn = v(outn)
let node_op = v(xdut.xcore.op)
let node_on = v(xdut.xcore.on)
let dc_outp = 0*time + {$dcplot}.dc_outp
let dc_outn = 0*time + {$dcplot}.dc_outn
let dc_op = 0*time + {$dcplot}.dc_op
let dc_on = 0*time + {$dcplot}.dc_on
wrdata settle_b.txt node_outp node_outn node_op node_on dc_outp dc_outn dc_op dc_on
.endc
.end
