mismatch: output common mode and offset of one channel in range B
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 {vdd}
rrange rsrc range 1k
xdut vdd 0 ibias vcm inp inn outp outn range rx_channel

* common-mode kick: 0.5 mA into each summing node for 200 ns (0.1 nC), which the common-mode loops
* must recover from, so a sample whose loops cycle or drift cannot settle into the window from its
* operating point
ikickp 0 inp pulse(0 0.5m 0.3u 10n 10n 200n 10)
ikickn 0 inn pulse(0 0.5m 0.3u 10n 10n 200n 10)

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.xcore.op)={vdd-0.65} v(xdut.xcore.on)={vdd-0.65}

.control
save outp outn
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
.endc
.end
