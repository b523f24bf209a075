ac: closed-loop transimpedance of one channel in both ranges
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

.param rng=0
vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 {rng*vdd}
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
foreach scope a b
  strcmp other $scope b
  if $other = 0
    alterparam rng=1
    reset
  end
  * post.py reads the low-frequency transimpedance and the bandwidth from the file
  ac dec 40 1k 200meg
  let zt = v(outp,outn)
  wrdata ac_{$scope}.txt zt
  let gain = vm(outp,outn)/vm(inp,inn)
  meas ac gain1m find gain at=1meg
  let gbp = gain1m*1e6
  let gbp_mhz = gbp/1e6
  if $other = 0
    let rf = 400
  else
    let rf = 200
  end
  let formula_mhz = sqrt(gbp/(2*pi*rf*915p))/1e6
  echo "gbp_{$scope}_mhz = $&gbp_mhz"
  echo "bw_formula_{$scope}_mhz = $&formula_mhz"

  * operating point of the analysis against the state a transient settles to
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
  wrdata settle_{$scope}.txt node_outp node_outn node_op node_on dc_outp dc_outn dc_op dc_on
end
.endc
.end
