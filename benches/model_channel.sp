model_channel: the amplifier's gain in place, the closed-loop transimpedance and the noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

.param rng=0
vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 {rng*vdd}
rrange rsrc range 1k
iin 0 inp dc 0 ac 1

* open at the pair gates, closed for dc through vgp and vgn
xdut 0 ibias vcm inp inn outp outn range gp gn cmfb cmfb hold hold
+ tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ sump sumn sump sumn tgc_outp tgc_outn
+ vdd vdd vdd vdd vdd vdd vdd vdd rx_channel_open
xtgc 0 tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ tgc_io code=17
vgp gp inp dc 0 ac 0
vgn gn inn dc 0 ac 0

* the summing nodes held at ac ground while the gates are driven, for the amplifier's loaded gain
* each node is grounded through a source at its own operating point, behind a resistor that opens for the
* closed loop. a capacitor cannot serve: where ngspice falls back to a transient operating point, a large
* one stays uncharged and leaves inp near 0 V.
vgroundp groundp 0 dc 0.7
vgroundn groundn 0 dc 0.7
rgroundp inp groundp 1e15
rgroundn inn groundn 1e15

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.op)={vdd-0.65} v(xdut.on)={vdd-0.65}

.control
set wr_singlescale
set wr_vecnames
foreach scope a b
  strcmp other $scope b
  if $other = 0
    alterparam rng=1
    reset
  end

  * the closed channel's operating point, which the grounding sources then keep
  op
  let inp_v = v(inp)
  let inn_v = v(inn)
  alter vgroundp dc = $&inp_v
  alter vgroundn dc = $&inn_v

  * gates driven apart with the summing nodes held, so the network loads the outputs and feeds nothing back
  alter rgroundp = 1m
  alter rgroundn = 1m
  alter @iin[acmag]=0
  alter @vgp[acmag]=0.5
  alter @vgn[acmag]=0.5
  alter @vgn[acphase]=180
  ac dec 20 1k 1g
  let vod = v(outp) - v(outn)
  let vid = v(gp) - v(gn)
  let igate = i(vgn) - i(vgp)
  wrdata channel_{$scope}.txt vod vid igate

  * the element current into inp alone, as the ac bench drives it
  alter rgroundp = 1e15
  alter rgroundn = 1e15
  alter @iin[acmag]=1
  alter @vgp[acmag]=0
  alter @vgn[acmag]=0
  ac dec 40 1k 200meg
  let vod = v(outp) - v(outn)
  wrdata closed_{$scope}.txt vod
end

* the sparse solver stays, because KLU breaks .noise
* the spectrum is the plot before the integrated one, 100 points a decade for the element resonance near 3.5 MHz
noise v(outp,outn) iin dec 100 100k 20meg
setplot previous
let density = inoise_spectrum
wrdata noise_b.txt density
.endc
.end
