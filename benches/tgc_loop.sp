tgc_loop: the programmable-gain amplifier's differential and common-mode loops, range B
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

.param code=35 vdm=0 idm=0 vcmv=0 icmi=0
vdd vdd 0 {vdd}
vrange rsrc 0 {vdd}
rrange rsrc range 1k
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
xtgc 0 tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ tgc_io code={code}

* open chain: the pga pair gates apart from the summing nodes, and the pga outputs apart from what they drive
xdut 0 ibias vcm inp inn outp outn range inp inn cmfb cmfb hold hold
+ tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ sump sumn pgagp pgagn pgadrvp pgadrvn vdd vdd vdd vdd vdd vdd vdd vdd rx_channel_open

* differential double injection at the pair gates: antiphase series sources towards the summing nodes,
* and antiphase currents into the gate side, because at the 20 to 30 MHz crossover the gates' impedance
* is not far above the summing node's, which carries about 2 pF of switches and the string
vpp injgp sump dc 0 ac {vdm/2}
vpn injgn sumn dc 0 ac {-vdm/2}
vpap injgp pgagp dc 0
vpan injgn pgagn dc 0
idmp 0 injgp dc 0 ac {idm/2}
idmn 0 injgn dc 0 ac {-idm/2}

* double injection in common mode between the pga drains and its outputs, where the common-mode
* feedback and the inherent path through the strings both start
vcmvp injp pgadrvp dc 0 ac {vcmv}
vcmvn injn pgadrvn dc 0 ac {vcmv}
vcmap injp tgc_outp dc 0
vcman injn tgc_outn dc 0
icmip 0 injp dc 0 ac {icmi}
icmin 0 injn dc 0 ac {icmi}

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.op)={vdd-0.65} v(xdut.on)={vdd-0.65}
+ v(tgc_outp)=0.7 v(tgc_outn)=0.7

.control
set wr_singlescale
set wr_vecnames

* the differential loop at tap 0 of every leg, where the string's 8.93 R gives the largest feedback
* factor, and at code 35; the ladder's source resistance is 2 R on leg 0, 2.67 R on leg 1 and nearly
* 3 R on legs 2 to 5, so code 0 has the largest feedback factor and the highest crossover
foreach code 0 6 12 18 24 30 35
  alterparam code=$code
  alterparam vdm=1
  reset
  ac dec 20 10k 1g
  let vx = v(injgp) - v(injgn)
  let vy = v(sump) - v(sumn)
  wrdata tgc_loop_dmv_{$code}.txt vx vy

  alterparam vdm=0
  alterparam idm=1
  reset
  ac dec 20 10k 1g
  let ix = i(vpap) - i(vpan)
  let iy = -(i(vpp) - i(vpn))
  wrdata tgc_loop_dmi_{$code}.txt ix iy
  alterparam idm=0
end

* the common-mode loop at codes 24 and 35; tap 0 of the other legs reads within 0.4 degrees of code 24
* at tt and ss_cold_rc_low
foreach code 24 35
  alterparam code=$code
  alterparam vcmv=1
  alterparam icmi=0
  reset
  ac dec 20 1k 1g
  let vx = (v(injp) + v(injn))/2
  let vy = (v(pgadrvp) + v(pgadrvn))/2
  wrdata tgc_loop_cmv_{$code}.txt vx vy

  alterparam vcmv=0
  alterparam icmi=1
  reset
  ac dec 20 1k 1g
  let ix = (i(vcmap) + i(vcman))/2
  let iy = -(i(vcmvp) + i(vcmvn))/2
  wrdata tgc_loop_cmi_{$code}.txt ix iy
  alterparam icmi=0
end
.endc
.end
