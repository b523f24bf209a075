echo: a 3.5 MHz burst in the motional branch, through both ranges
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

* eight cycles under a raised-cosine envelope, about 0.5 mA of motional current
.param rng=0 cycles=8 frequency=3.5meg amplitude=0.1
vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn drive bench_io
vim drive foot 0
bburst foot 0 v = {amplitude}*sin(2*pi*frequency*time)*(time < cycles/frequency ? 0.5*(1 - cos(2*pi*frequency*time/cycles)) : 0)
vrange rsrc 0 {rng*vdd}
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
save outp outn vim#branch
foreach scope a b
  strcmp other $scope b
  if $other = 0
    alterparam rng=1
    reset
  end
  tran 2n 6u 0 2n
  let vod = v(outp) - v(outn)
  let im = i(vim)
  wrdata echo_{$scope}.txt vod im
end
.endc
.end
