* tgc_seq_cosim: the gain sequencer in Icarus through d_cosim, with its bridges
* the deck defines the logic's model, for example
* .model tgc_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tgc_seq"] delay=0.3n
* code_start takes its second and third values 1 ns after time_2 and time_3
.subckt tgc_seq_cosim vdd vss clk rst_n trigger hold
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5
+ code_stop=35 step_cycles=74 delay_cycles=0
+ code_start=0 code_start_2=0 time_2=1 code_start_3=0 time_3=2

.func tgc_bit(value, n) {floor(value / pow(2, n)) - 2 * floor(value / pow(2, n + 1))}

* inputs against half the supply
emid mid vss vdd vss 0.5
ainputs [%vd(clk mid) %vd(rst_n mid) %vd(trigger mid) %vd(hold mid)]
+ [clk_d reset_d trigger_d hold_d] tgc_seq_input
.model tgc_seq_input adc_bridge(in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n)

* the logic's processes start after ngspice hands over the first input values, so a reset held
* low from time 0 makes no edge there and would wait for the first clock. the logic's reset input
* is therefore held high for the first nanosecond, and such a reset takes effect at once.
vpower power vss pwl(0 {vdd} 1n {vdd} 1.1n 0)
apower [%vd(power mid)] [power_d] tgc_seq_input
areset [reset_d power_d] rst_n_d tgc_seq_or
.model tgc_seq_or d_or(rise_delay=1p fall_delay=1p)

* code_start
vstart5 start5 vss pwl(0 {vdd * tgc_bit(code_start, 5)} {time_2} {vdd * tgc_bit(code_start, 5)}
+ {time_2 + 1n} {vdd * tgc_bit(code_start_2, 5)} {time_3} {vdd * tgc_bit(code_start_2, 5)}
+ {time_3 + 1n} {vdd * tgc_bit(code_start_3, 5)})
vstart4 start4 vss pwl(0 {vdd * tgc_bit(code_start, 4)} {time_2} {vdd * tgc_bit(code_start, 4)}
+ {time_2 + 1n} {vdd * tgc_bit(code_start_2, 4)} {time_3} {vdd * tgc_bit(code_start_2, 4)}
+ {time_3 + 1n} {vdd * tgc_bit(code_start_3, 4)})
vstart3 start3 vss pwl(0 {vdd * tgc_bit(code_start, 3)} {time_2} {vdd * tgc_bit(code_start, 3)}
+ {time_2 + 1n} {vdd * tgc_bit(code_start_2, 3)} {time_3} {vdd * tgc_bit(code_start_2, 3)}
+ {time_3 + 1n} {vdd * tgc_bit(code_start_3, 3)})
vstart2 start2 vss pwl(0 {vdd * tgc_bit(code_start, 2)} {time_2} {vdd * tgc_bit(code_start, 2)}
+ {time_2 + 1n} {vdd * tgc_bit(code_start_2, 2)} {time_3} {vdd * tgc_bit(code_start_2, 2)}
+ {time_3 + 1n} {vdd * tgc_bit(code_start_3, 2)})
vstart1 start1 vss pwl(0 {vdd * tgc_bit(code_start, 1)} {time_2} {vdd * tgc_bit(code_start, 1)}
+ {time_2 + 1n} {vdd * tgc_bit(code_start_2, 1)} {time_3} {vdd * tgc_bit(code_start_2, 1)}
+ {time_3 + 1n} {vdd * tgc_bit(code_start_3, 1)})
vstart0 start0 vss pwl(0 {vdd * tgc_bit(code_start, 0)} {time_2} {vdd * tgc_bit(code_start, 0)}
+ {time_2 + 1n} {vdd * tgc_bit(code_start_2, 0)} {time_3} {vdd * tgc_bit(code_start_2, 0)}
+ {time_3 + 1n} {vdd * tgc_bit(code_start_3, 0)})

* constants
vstop5 stop5 vss {vdd * tgc_bit(code_stop, 5)}
vstop4 stop4 vss {vdd * tgc_bit(code_stop, 4)}
vstop3 stop3 vss {vdd * tgc_bit(code_stop, 3)}
vstop2 stop2 vss {vdd * tgc_bit(code_stop, 2)}
vstop1 stop1 vss {vdd * tgc_bit(code_stop, 1)}
vstop0 stop0 vss {vdd * tgc_bit(code_stop, 0)}
vstep11 step11 vss {vdd * tgc_bit(step_cycles, 11)}
vstep10 step10 vss {vdd * tgc_bit(step_cycles, 10)}
vstep9 step9 vss {vdd * tgc_bit(step_cycles, 9)}
vstep8 step8 vss {vdd * tgc_bit(step_cycles, 8)}
vstep7 step7 vss {vdd * tgc_bit(step_cycles, 7)}
vstep6 step6 vss {vdd * tgc_bit(step_cycles, 6)}
vstep5 step5 vss {vdd * tgc_bit(step_cycles, 5)}
vstep4 step4 vss {vdd * tgc_bit(step_cycles, 4)}
vstep3 step3 vss {vdd * tgc_bit(step_cycles, 3)}
vstep2 step2 vss {vdd * tgc_bit(step_cycles, 2)}
vstep1 step1 vss {vdd * tgc_bit(step_cycles, 1)}
vstep0 step0 vss {vdd * tgc_bit(step_cycles, 0)}
vdelay11 delay11 vss {vdd * tgc_bit(delay_cycles, 11)}
vdelay10 delay10 vss {vdd * tgc_bit(delay_cycles, 10)}
vdelay9 delay9 vss {vdd * tgc_bit(delay_cycles, 9)}
vdelay8 delay8 vss {vdd * tgc_bit(delay_cycles, 8)}
vdelay7 delay7 vss {vdd * tgc_bit(delay_cycles, 7)}
vdelay6 delay6 vss {vdd * tgc_bit(delay_cycles, 6)}
vdelay5 delay5 vss {vdd * tgc_bit(delay_cycles, 5)}
vdelay4 delay4 vss {vdd * tgc_bit(delay_cycles, 4)}
vdelay3 delay3 vss {vdd * tgc_bit(delay_cycles, 3)}
vdelay2 delay2 vss {vdd * tgc_bit(delay_cycles, 2)}
vdelay1 delay1 vss {vdd * tgc_bit(delay_cycles, 1)}
vdelay0 delay0 vss {vdd * tgc_bit(delay_cycles, 0)}
asettings [%vd(start5 mid) %vd(start4 mid) %vd(start3 mid) %vd(start2 mid) %vd(start1 mid)
+ %vd(start0 mid) %vd(stop5 mid) %vd(stop4 mid) %vd(stop3 mid) %vd(stop2 mid) %vd(stop1 mid)
+ %vd(stop0 mid) %vd(step11 mid) %vd(step10 mid) %vd(step9 mid) %vd(step8 mid) %vd(step7 mid)
+ %vd(step6 mid) %vd(step5 mid) %vd(step4 mid) %vd(step3 mid) %vd(step2 mid) %vd(step1 mid)
+ %vd(step0 mid) %vd(delay11 mid) %vd(delay10 mid) %vd(delay9 mid) %vd(delay8 mid) %vd(delay7 mid)
+ %vd(delay6 mid) %vd(delay5 mid) %vd(delay4 mid) %vd(delay3 mid) %vd(delay2 mid) %vd(delay1 mid)
+ %vd(delay0 mid)] [start5_d start4_d start3_d start2_d start1_d start0_d stop5_d stop4_d stop3_d
+ stop2_d stop1_d stop0_d step11_d step10_d step9_d step8_d step7_d step6_d step5_d step4_d step3_d
+ step2_d step1_d step0_d delay11_d delay10_d delay9_d delay8_d delay7_d delay6_d delay5_d delay4_d
+ delay3_d delay2_d delay1_d delay0_d] tgc_seq_input

* vectors enter and leave most significant bit first
alogic [clk_d rst_n_d trigger_d hold_d start5_d start4_d start3_d start2_d start1_d start0_d stop5_d
+ stop4_d stop3_d stop2_d stop1_d stop0_d step11_d step10_d step9_d step8_d step7_d step6_d step5_d
+ step4_d step3_d step2_d step1_d step0_d delay11_d delay10_d delay9_d delay8_d delay7_d delay6_d
+ delay5_d delay4_d delay3_d delay2_d delay1_d delay0_d] [coarse5_d coarse4_d coarse3_d coarse2_d
+ coarse1_d coarse0_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d code5_d code4_d code3_d
+ code2_d code1_d code0_d ramping_d] tgc_seq_logic

* enables, 0 to vdd
aoutputs [coarse0_d coarse1_d coarse2_d coarse3_d coarse4_d coarse5_d fine0_d fine1_d fine2_d
+ fine3_d fine4_d fine5_d] [%vd(coarse0 vss) %vd(coarse1 vss) %vd(coarse2 vss) %vd(coarse3 vss)
+ %vd(coarse4 vss) %vd(coarse5 vss) %vd(fine0 vss) %vd(fine1 vss) %vd(fine2 vss) %vd(fine3 vss)
+ %vd(fine4 vss) %vd(fine5 vss)] tgc_seq_output
.model tgc_seq_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.3n t_fall=0.3n)
.ends tgc_seq_cosim
