tone: output common mode under full-scale single-ended tones at 1, 2 and 3.5 MHz in both ranges, at the stage and at tgc_out
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

* first drive from the motional branch and the range's ideal Rf || Cr, then scaled by the swing it gave
.param rng=0 frequency=1meg scale=1
.param rf={200 + 200*rng} cr={110p - 40p*rng}
.param omega={6.283185307*frequency}
.param reactance={omega*28.2u - 1/(omega*73.30p)}
.param zm={sqrt(207*207 + reactance*reactance)}
.param zt={rf/sqrt(1 + (omega*rf*cr)*(omega*rf*cr))}
.param amplitude={0.5*zm/zt}
vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn drive bench_io
vdrive drive 0 dc 0 sin(0 {amplitude*scale} {frequency})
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
save outp outn inp inn tgc_outp tgc_outn
foreach scope a b
  strcmp other $scope b
  if $other = 0
    alterparam rng=1
  end
  foreach tone 1meg 2meg 3.5meg
    alterparam frequency=$tone
    alterparam scale=1
    reset

    * two passes, because Rf and Cr move with the corner and the ideal ones give 0.85 to 1.17 Vpp
    tran 2n 4u 0 2n
    let vod = v(outp) - v(outn)
    meas tran swing pp vod from=2u to=4u
    let gain = 1.0/swing
    alterparam scale=$&gain
    reset
    tran 2n 10u 0 2n
    wrdata tone_{$scope}_{$tone}.txt outp outn inp inn tgc_outp tgc_outn
  end
end
.endc
.end
