loop: differential and common-mode loop gain in both ranges
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

.param rng=0 vdm=0 vcmv=0 icmi=0 vhmv=0 ihmi=0
vdd vdd 0 {vdd}
vrange rsrc 0 {rng*vdd}
rrange rsrc range 1k

* open channel: series probes at the pair gates, where the source is the element and the load a gate
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
xdut 0 ibias vcm inp inn outp outn range gp gn cmdrive cmgate holdmid holdgate
+ tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ sump sumn sump sumn tgc_outp tgc_outn
+ vdd vdd vdd vdd vdd vdd vdd vdd rx_channel_open
xtgc 0 tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ tgc_io code=17
vpp gp inp dc 0 ac {vdm/2}
vpn gn inn dc 0 ac {-vdm/2}

* double injection at cmfb, voltage in series and current into the gate side
vcmv cmnode cmdrive dc 0 ac {vcmv}
vcmam cmnode cmgate dc 0
icmi 0 cmnode dc 0 ac {icmi}

* the same at the rx_cmhold sense, between the resistor midpoint and the error-pair gates
vhmv holdnode holdmid dc 0 ac {vhmv}
vhmam holdnode holdgate dc 0
ihmi 0 holdnode dc 0 ac {ihmi}

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.op)={vdd-0.65} v(xdut.on)={vdd-0.65}

.control
set wr_singlescale
set wr_vecnames
foreach scope a b
  strcmp other $scope b
  if $other = 0
    alterparam rng=1
  end

  alterparam vdm=1
  alterparam vcmv=0
  alterparam icmi=0
  reset
  ac dec 20 1k 1g
  let xp = v(gp)
  let xn = v(gn)
  let yp = v(inp)
  let yn = v(inn)
  wrdata loop_dm_{$scope}.txt xp xn yp yn
  let gain = vm(outp,outn)/vm(gp,gn)
  meas ac gain1m find gain at=1meg
  let gbp_mhz = gain1m
  echo "gbp_mhz = $&gbp_mhz"

  alterparam vdm=0
  alterparam vcmv=1
  reset
  ac dec 20 1k 1g
  let vx = v(cmnode)
  let vy = v(cmdrive)
  wrdata loop_cmv_{$scope}.txt vx vy

  alterparam vcmv=0
  alterparam icmi=1
  reset
  ac dec 20 1k 1g
  let ix = i(vcmam)
  let iy = -i(vcmv)
  wrdata loop_cmi_{$scope}.txt ix iy

  alterparam icmi=0
  alterparam vhmv=1
  reset
  ac dec 20 1k 1g
  let vx = v(holdnode)
  let vy = v(holdmid)
  wrdata loop_hmv_{$scope}.txt vx vy

  alterparam vhmv=0
  alterparam ihmi=1
  reset
  ac dec 20 1k 1g
  let ix = i(vhmam)
  let iy = -i(vhmv)
  wrdata loop_hmi_{$scope}.txt ix iy
  alterparam ihmi=0

  * operating point of the analyses against the state a transient settles to, and the supply current
  * there with every loop closed
  op
  let supply_ma = -1000*i(vdd)
  echo "supply_ma_$scope = $&supply_ma"
  let dc_outp = v(outp)
  let dc_outn = v(outn)
  let dc_op = v(xdut.op)
  let dc_on = v(xdut.on)
  set dcplot = $curplot
  tran 10n 10u
  let node_outp = v(outp)
  let node_outn = v(outn)
  let node_op = v(xdut.op)
  let node_on = v(xdut.on)
  let dc_outp = 0*time + {$dcplot}.dc_outp
  let dc_outn = 0*time + {$dcplot}.dc_outn
  let dc_op = 0*time + {$dcplot}.dc_op
  let dc_on = 0*time + {$dcplot}.dc_on
  wrdata settle_{$scope}.txt node_outp node_outn node_op node_on dc_outp dc_outn dc_op dc_on
end
.endc
.end
