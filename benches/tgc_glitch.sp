tgc_glitch: pedestal at each sequencer step across a coarse step, codes 28 to 31 at 0.5 us a step, silent, range B
.include $ROOT/benches/cmut.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tgc_seq_cosim.spice
.include $ROOT/cells/rx_channel.spice

vdd vdd 0 {vdd}
xio vdd 0 ibias vcm inp inn outp outn 0 bench_io
vrange rsrc 0 {vdd}
rrange rsrc range 1k
xdut vdd 0 ibias vcm inp inn outp outn range tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 rx_channel
cadcp tgc_outp 0 2p
cadcn tgc_outn 0 2p

* 20 MHz clock with rising edges at 12.5 ns + k 50 ns, reset released at 0.2 us, and one trigger at
* 0.5125 us to code 28, whose delay of 40 clocks lets the jump settle before the first step at 3.0125 us
vclk clock 0 pulse(0 {vdd} 12.5n 0.3n 0.3n 24.7n 50n)
rclk clock clk 100
vreset reset 0 pwl(0 0 0.2u 0 0.2003u {vdd})
rreset reset rst_n 1k
vtrigger trig 0 pwl(0 0 0.49u 0 0.4903u {vdd} 0.54u {vdd} 0.5403u 0)
rtrigger trig trigger 1k
rhold hold 0 1k
xseq vdd 0 clk rst_n trigger hold coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3
+ fine4 fine5 tgc_seq_cosim code_stop=31 step_cycles=10 delay_cycles=40 code_start=28
.model tgc_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tgc_seq"] delay=0.3n

* a start near the working point, because gmin and source stepping fail on this loop
.nodeset v(outp)=0.7 v(outn)=0.7 v(inp)=0.7 v(inn)=0.7 v(xdut.xcore.op)={vdd-0.65} v(xdut.xcore.on)={vdd-0.65}
+ v(tgc_outp)=0.7 v(tgc_outn)=0.7

.control
set wr_singlescale
set wr_vecnames
save tgc_outp tgc_outn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
tran 1n 4.6u 0 1n
let vod = v(tgc_outp) - v(tgc_outn)
wrdata tgc_glitch.txt vod coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
.endc
.end
