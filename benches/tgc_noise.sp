tgc_noise: input-referred noise at 3 MHz through the chain at code 35 and at the stage's own output, both ranges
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
+ tgc_io code=35

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.xcore.op)={vdd-0.65} v(xdut.xcore.on)={vdd-0.65}
+ v(tgc_outp)=0.7 v(tgc_outn)=0.7

.control
* the sparse solver stays, because KLU breaks .noise
foreach scope a b
  strcmp other $scope b
  if $other = 0
    alterparam rng=1
    reset
  end
  * one point, so each analysis leaves only its spectral plot, which is the current one
  noise v(tgc_outp,tgc_outn) iin lin 1 3meg 3meg
  let chain = 1e12*inoise_spectrum
  set chain = $&chain
  noise v(outp,outn) iin lin 1 3meg 3meg
  let stage = 1e12*inoise_spectrum
  let chain = $chain
  let excess = 20*log10(chain/stage)
  echo "in_chain_{$scope}_pa = $&chain"
  echo "in_stage_{$scope}_pa = $&stage"
  echo "tgc_noise_{$scope}_db = $&excess"
end
.endc
.end
