mismatch: output common mode and offset of one channel in range B, and the pga's input offset at codes 29 and 30
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

* codes 29 and 30 put tap 5 and tap 0 on either side of a coarse step
.param code=29
vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 {vdd}
rrange rsrc range 1k
xdut vdd 0 ibias vcm inp inn outp outn range tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 rx_channel
xtgc 0 tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ tgc_io code={code}

* common-mode kick: 0.5 mA into each summing node for 200 ns (0.1 nC), which the common-mode loops
* must recover from, so a sample whose loops cycle or drift cannot settle into the window from its
* operating point
ikickp 0 inp pulse(0 0.5m 0.3u 10n 10n 200n 10)
ikickn 0 inn pulse(0 0.5m 0.3u 10n 10n 200n 10)

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.xcore.op)={vdd-0.65} v(xdut.xcore.on)={vdd-0.65}

.control
save outp outn xdut.sump xdut.sumn
* a failed operating point would pass silently as a transient one, so the figures come from the end of a run
* each figure is the point of the window farthest from its target, so the mean and both extremes count
tran 5n 4u
let vocm = 1000*((v(outp) + v(outn))/2 - 0.7)
let vod = 1000*(v(outp) - v(outn))
meas tran vocm_mean avg vocm from=2.5u to=4u
meas tran vocm_high max vocm from=2.5u to=4u
meas tran vocm_low min vocm from=2.5u to=4u
meas tran vod_mean avg vod from=2.5u to=4u
meas tran vod_high max vod from=2.5u to=4u
meas tran vod_low min vod from=2.5u to=4u
let vocm_err = vocm_high
if abs(vocm_low) > abs(vocm_high)
  let vocm_err = vocm_low
end
let vod_worst = vod_high
if abs(vod_low) > abs(vod_high)
  let vod_worst = vod_low
end
echo "vocm_mean_mv = $&vocm_mean"
echo "vod_mean_mv = $&vod_mean"
let vocm_span = vocm_high - vocm_low
let vod_span = vod_high - vod_low
echo "vocm_span_mv = $&vocm_span"
echo "vod_span_mv = $&vod_span"
echo "vocm_err_mv = $&vocm_err"
echo "vod_mv = $&vod_worst"

* the pga's input offset is what its loop leaves between the summing nodes
let pga_offset = 1000*(v(xdut.sump) - v(xdut.sumn))
meas tran pga_offset_29 avg pga_offset from=2.5u to=4u
echo "pga_offset_29_mv = $&pga_offset_29"
set offset_29 = $&pga_offset_29
alterparam code=30
reset
tran 5n 4u
let pga_offset = 1000*(v(xdut.sump) - v(xdut.sumn))
meas tran pga_offset_30 avg pga_offset from=2.5u to=4u
echo "pga_offset_30_mv = $&pga_offset_30"
let pga_offset_29 = $offset_29
let pga_offset_worst = pga_offset_29
if abs(pga_offset_30) > abs(pga_offset_29)
  let pga_offset_worst = pga_offset_30
end
echo "pga_offset_mv = $&pga_offset_worst"
.endc
.end
