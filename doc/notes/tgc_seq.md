# Gain sequencer

tgc_seq (rtl/tgc_seq.sv) steps the gain code of the time-gain chain on the 20 MHz clock and drives the leg enables of rx_atten and the tap enables of rx_pga. Code c selects coarse leg 5 − ⌊c/6⌋ and fine tap c mod 6, as the architecture's section "Time-gain compensation" sets out. The enables are registers, so they change only at a rising clock edge or a reset and never glitch.

| Port | Direction | Description |
|---|---|---|
| clk | input | 20 MHz clock |
| rst_n | input | reset, active low, asserted asynchronously and released synchronously |
| trigger | input | one-clock pulse at the transmit, sampled at the rising edge |
| hold | input | freezes the ramp's count while high |
| code_start[5:0] | input | code loaded by a trigger, above 35 taken as 35 |
| code_stop[5:0] | input | last code of the ramp, above 35 taken as 35 |
| step_cycles[11:0] | input | clocks per code, 0 taken as 1 |
| delay_cycles[11:0] | input | clocks between the trigger and the ramp's first step time |
| coarse_en[5:0] | output | leg enables, one-hot when settled |
| fine_en[5:0] | output | tap enables, one-hot when settled |
| code[5:0] | output | present code |
| ramping | output | high from a trigger until the step that reaches code_stop |

| Register | Bits | Reset | Content |
|---|---|---|---|
| sync | 2 | 00 | reset synchroniser |
| code | 6 | 0 | present code |
| count | 13 | 0 | clocks left to the next step |
| ramping | 1 | 0 | a ramp has codes left to step |
| coarse_en, fine_en | 6 + 6 | 100000, 000001 | enables of code 0 |

## Ramp

A trigger sampled at edge T0 loads code_start and loads count with delay_cycles + step_cycles. Every later edge with hold low counts down, and the edge that finds one clock left steps the code by one and reloads step_cycles. The first step therefore falls at T0 + delay_cycles + step_cycles and the following ones every step_cycles clocks. The step that reaches code_stop clears ramping. A code_stop at or below code_start leaves the code at code_start with ramping low, and a code_stop lowered below the code during a ramp ends the ramp on the next edge.

hold stops the count, both in the delay and between steps, and a step that falls due while hold is high waits for the first edge with hold low. The break after a step is not held. A trigger is taken at any edge, in the delay or in a ramp, and restarts from code_start.

## Make before break

At a step from c to c + 1 the enables of both codes are on for one clock: the new leg or tap rises at the step edge and the old one falls at the next edge, so two neighbouring legs (at a coarse boundary, legs k and k − 1 with taps 5 and 0) or two neighbouring taps are joined for 50 ns. With step_cycles at 1 every clock is such a step, and each group still has at most two enables on.

A trigger or a reset changes the enables on one edge with no overlap, whatever the distance, because joining distant legs or taps would put the gain about 31 dB too high for 50 ns at the transmit (the design review, finding 43). This includes a trigger to a neighbouring code.

## Reset

rst_n low clears the two-flop synchroniser at once, and its output resets every other register asynchronously, so the outputs show code 0 (coarse_en[5] and fine_en[0]) without a clock. After rst_n rises the synchroniser releases the reset at the second rising edge, and a trigger is taken from the third.

## Verification

The checks run in Icarus as one command bench, scripts/tgc_seq_bench.py, which compiles both testbenches from rtl/ with `iverilog -g2012` into its folder, runs them with vvp and prints `failures` and `reset_unknown`. It exits non-zero when a tool is missing, a compile or a run fails, or a count is missing, garbled or differs from the number of failure lines listed above it. The rows tgc_seq_failures and tgc_seq_reset hold both at 0.

The self-checking bench (rtl/tb_tgc_seq.sv) checks every clock 10 ns after the rising edge against its own model of the code sequence:

- one or two enables on in each of coarse_en and fine_en, never none
- code, ramping and both enable groups equal to the model's
- at a step, the old and the new enables both on, and the old one off on the next edge
- at a trigger or a reset, exactly the new code's enables
- at a settled code, exactly that code's enables
- no unknown bit on any output after the first reset

The runs are a reset, an ordinary ramp across codes 6 and 12, a delay, hold in the delay, on the clock a step falls due and across a break, the whole range at step_cycles 0 and at 2, retriggers in a ramp and in a joined clock, code_stop above 35, code_start above 35 with jumps between codes 0 and 35, code_stop below code_start, code_stop lowered in a ramp, and resets in a ramp and in a joined clock with triggers before the release is synchronised. Then 4000 clocks of random frames, holds and resets follow from a fixed seed. The bench also fails if it saw no step at a coarse boundary, no far jump or no settled code. It prints one line per failure and then `failures = N`.

The reset test (rtl/tb_tgc_seq_reset.sv) samples every output bit every 5 ns of three instances and counts the bits found x or z after their reset is asserted: a reset held from time 0 with the clock running (sampled from the first edge, since a reset low from the start makes no edge in simulation), an asynchronous reset with no clock at all until after the release, and a reset in a ramp with trigger, hold and the settings unknown or floating until the release. It prints one line per unknown bit and then `reset_unknown = N`.

The planted fault tests/faults/tgc_seq_no_overlap.patch makes a step switch to the new code alone, so the old enable falls on the edge where the new one rises. The self-checking bench reports 708 failures with it, two at each step.

## Simulation in ngspice

`make cosim` compiles rtl/tgc_seq.sv into build/cosim/tgc_seq for d_cosim, and benches/tgc_seq_cosim.spice wraps it for the transient benches. The deck gives the model line, and the wrapper takes the supply level from the bench parameter vdd.

```
.include $ROOT/benches/tgc_seq_cosim.spice
.model tgc_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tgc_seq"] delay=0.3n
xseq vdd 0 clk rst_n trigger hold coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 tgc_seq_cosim code_stop=35 step_cycles=20 delay_cycles=0
+ code_start=35 code_start_2=0 time_2=2.9u code_start_3=26 time_3=3.5u
```

| Pin or parameter | Default | Description |
|---|---|---|
| vdd, vss | | supply; the inputs switch at half of v(vdd) − v(vss), the enables are driven from vss |
| clk, rst_n, trigger, hold | | analog inputs through adc_bridge, 0.1 ns delay |
| coarse0 to coarse5, fine0 to fine5 | | enables through dac_bridge, 0 to vdd with 0.3 ns edges |
| code_stop, step_cycles, delay_cycles | 35, 74, 0 | constants for the run |
| code_start | 0 | code loaded by triggers before time_2 |
| code_start_2, time_2 | 0, 1 s | code_start from 1 ns after time_2 |
| code_start_3, time_3 | 0, 2 s | code_start from 1 ns after time_3 |

A trigger must come at least one clock after the time at which its code_start is set. The logic's outputs code and ramping stay inside the wrapper as digital nodes. The only event traffic in a run is the clock (two input events per cycle) and the enables at each step.

The logic's processes start after ngspice hands over its first input values, so a reset held low from time 0 makes no edge there, and the logic would leave every enable at 0 V until its first clock edge. The wrapper therefore holds the logic's reset input high for the first nanosecond and lets the bench's rst_n through after it.

A run of the wrapper alone (20 MHz clock from a pulse source through 200 Ω into 0.5 pF, rst_n low until 200 ns, triggers with code_start 35, 0 and 26 at 0.4, 1.2 and 3.2 µs, code_stop 35, step_cycles 20, delay_cycles 2, 13 µs in 2.5 s at a 1 ns step) gave these times:

| Event | Time |
|---|---|
| first enables (coarse5, fine0) with the reset held from time 0 | 1.6 ns |
| enables after an asynchronous reset at 30.5 ns | 0.6 ns after rst_n crosses vdd/2 |
| enable edge after the clock crossing vdd/2 | 0.59 to 0.62 ns |
| jumps 0 to 35, 35 to 0 and 1 to 26 | all four enables on one edge |
| new enable to old enable falling at each step | 50 ns |
| first step after the trigger with delay_cycles 2 and step_cycles 20 | 22 clocks |

Every rising clock edge in the run had one or two enables on in each group.

A shorter deck of the same kind run through `signoff sim` at tt, with the model line above, gave its first enables at 1.62 ns, no gap between the edges of a jump, and 50.0 ns between the new enable rising and the old one falling at a step.

## History

### Reset from time 0 under d_cosim

The first wrapper passed rst_n straight to the logic. With rst_n low from time 0, the logic saw no falling edge, and coarse5 and fine0 rose only with the first clock edge, at 26 ns, so for 26 ns no leg and no tap was on. The cause is that Icarus's shim in ngspice sets every input to 0 before the logic's processes wait on their edges. The wrapper now holds the logic's reset input high for 1 ns, and the enables come up at 1.6 ns.

### Unknown outputs in the self-checking bench

Icarus 12 and 13 can return 1 from $isunknown on a concatenation whose every bit is known (a four-line module shows it). The first bench used it on all outputs together and reported unknown outputs after its first failure, which inflated the count with the fault applied. The bench now tests the reduction XOR of the outputs against x, and the reset test compares each bit with 0 and 1.
