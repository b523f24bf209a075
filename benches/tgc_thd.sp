tgc_thd: distortion at 3 MHz and 1.0 Vpp differential at tgc_out, codes 17, 30 and 35, range A
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/rx_channel.spice

* 0.71 V in the motional branch gives 1.0 Vpp at the stage's output in range A; the first pass
* divides it by the code's design gain, the second by the swing the first gave
.param code=17 scale=1
.param gain_db={13 + (code - 6*floor(code/6)) - 6.0206*(5 - floor(code/6))}
.param amplitude={0.71*scale/pow(10, gain_db/20)}
vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn drive bench_io
vdrive drive 0 dc 0 sin(0 {amplitude} 3meg)
vrange rsrc 0 0
rrange rsrc range 1k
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
save tgc_outp tgc_outn
foreach code 17 30 35
  alterparam code=$code
  alterparam scale=1
  reset
  tran 1n 4u 0 1n
  let vod = v(tgc_outp) - v(tgc_outn)
  meas tran swing pp vod from=2u to=4u
  let gain = 1.0/swing
  alterparam scale=$&gain
  reset
  tran 1n 4u 0 1n
  let vod = v(tgc_outp) - v(tgc_outn)
  wrdata tgc_thd_{$code}.txt vod
end
.endc
.end
