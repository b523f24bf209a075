tgc_ramp: sequencer-driven ramps in range A, a jump from code 35 to 0, codes 26 to 35 at 1 us a step with a tone, then silent
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tgc_seq_cosim.spice
.include $ROOT/cells/rx_channel.spice

* 0.71 V in the motional branch gives 1.0 Vpp at the stage's output in range A, so 0.0894 V gives
* 1.0 Vpp at tgc_out at code 35 (+18 dB)
* the second source starts after exactly 41 periods and cancels the first, so the tone stops at 13.67 us
* and the second ramp runs silent in the same transient. a second transient after reset can hang d_cosim.
.param amplitude=0.0894
vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn drive bench_io
vdrive tone 0 dc 0 sin(0 {amplitude} 3meg)
vstop tone drive dc 0 sin(0 {amplitude} 3meg 13.666667u)
vrange rsrc 0 0
rrange rsrc range 1k
xdut vdd 0 ibias vcm inp inn outp outn range tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 rx_channel
cadcp tgc_outp 0 2p
cadcn tgc_outn 0 2p

* 20 MHz clock with rising edges at 12.5 ns + k 50 ns, reset released at 0.2 us, and four triggers one
* clock long: code 35 at 0.5125 us, code 0 at 3.0125 us, code 26 at 3.6125 us, which restarts the ramp
* that the second began, and code 26 again at 15.0125 us for the silent ramp
vclk clock 0 pulse(0 {vdd} 12.5n 0.3n 0.3n 24.7n 50n)
rclk clock clk 100
vreset reset 0 pwl(0 0 0.2u 0 0.2003u {vdd})
rreset reset rst_n 1k
vtrigger trig 0 pwl(0 0 0.49u 0 0.4903u {vdd} 0.54u {vdd} 0.5403u 0 2.99u 0 2.9903u {vdd} 3.04u {vdd}
+ 3.0403u 0 3.59u 0 3.5903u {vdd} 3.64u {vdd} 3.6403u 0 14.99u 0 14.9903u {vdd} 15.04u {vdd} 15.0403u 0)
rtrigger trig trigger 1k
rhold hold 0 1k
xseq vdd 0 clk rst_n trigger hold coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3
+ fine4 fine5 tgc_seq_cosim code_stop=35 step_cycles=20 delay_cycles=0
+ code_start=35 code_start_2=0 time_2=2.9u code_start_3=26 time_3=3.5u
.model tgc_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tgc_seq"] delay=0.3n

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.xcore.op)={vdd-0.65} v(xdut.xcore.on)={vdd-0.65}
+ v(tgc_outp)=0.7 v(tgc_outn)=0.7

.control
set wr_singlescale
set wr_vecnames
save tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
tran 1n 25.1u 0 1n
let vod = v(tgc_outp) - v(tgc_outn)
wrdata tgc_ramp.txt vod coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
.endc
.end
