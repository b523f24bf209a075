tgc_gain: time-gain step at every code at 3 MHz, and the chain's bandwidth at codes 0 and 35, both ranges
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

.param rng=0 code=0
vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 {rng*vdd}
rrange rsrc range 1k
iin 0 inp dc 0 ac 1
xdut vdd 0 ibias vcm inp inn outp outn range tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 rx_channel
xtgc 0 tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ tgc_io code={code}

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.xcore.op)={vdd-0.65} v(xdut.xcore.on)={vdd-0.65}
+ v(tgc_outp)=0.7 v(tgc_outn)=0.7

.control
set wr_singlescale
set wr_vecnames
foreach scope a b
  strcmp other $scope b
  if $other = 0
    alterparam rng=1
  end

  * the step at 3 MHz, the stage's own output beside the chain's
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
    alterparam code=$code
    reset
    * three points from 3 MHz, because a file of one row cannot be told from a cut one, and ngspice
    * gives a single point for lin 2
    ac lin 3 3meg 3.02meg
    let chain = v(tgc_outp) - v(tgc_outn)
    let stage = v(outp) - v(outn)
    wrdata tgc_gain_{$scope}_{$code}.txt chain stage
  end

  * the chain's transimpedance at both ends of the code range
  foreach code 0 35
    alterparam code=$code
    reset
    ac dec 20 10k 100meg
    let zt = v(tgc_outp) - v(tgc_outn)
    wrdata tgc_bw_{$scope}_{$code}.txt zt
  end
end
.endc
.end
