overload: range B, two cycles of 3 times full-scale input current at 200 kHz, then the recovery
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

* 1.25 mA peak gives 1.0 Vpp differential on 400 ohm, so 3.75 mA peak is 3 times full scale
.param amplitude=3.75m frequency=200k start=2u cycles=2
vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 {vdd}
rrange rsrc range 1k
xdut vdd 0 ibias vcm inp inn outp outn range tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 rx_channel
xtgc 0 tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ tgc_io code=17

* the burst goes straight into inp, because the motional branch is a high impedance at 200 kHz
* a behavioural source stops the sine after whole cycles, and vin reads back the current
bin 0 feed i = {amplitude}*sin(2*pi*frequency*(time - start))*(time >= start && time < start + cycles/frequency ? 1 : 0)
vin feed inp 0

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.xcore.op)={vdd-0.65} v(xdut.xcore.on)={vdd-0.65}

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn vin#branch
tran 5n 40u 0 5n
let drive = i(vin)
wrdata overload.txt outp outn inp inn drive
.endc
.end
