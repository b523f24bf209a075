# Common-mode loop

The output common mode is held at vcm (0.7 V) by one loop. rx_cmfb senses the outputs through two 41 kΩ resistors, passes the midpoint through a pole-zero lag (4.9 kΩ and 68 pF to vss), and compares it with vcm in two offset pairs. Its output diode mirrors the error into the cmfb sinks of rx_fc (xmcp and xmcn), which set the current left for the folded nodes and so the common mode of op and on, and through rx_out the common mode of the outputs.

The input common mode has a loop of its own. rx_cmhold senses the midpoint of inp and inn, compares it with the output common mode low-passed at about 70 kHz, and injects equal currents into both summing nodes, about 24 mS per side at 3 MHz (the design note "Range A distortion"). It takes the common-mode half of the element current that would otherwise flow through Rf, and it also holds the input common mode still for the pair's own path described below.

## The pair's common-mode path

The element sits on inp alone, so half of its current reaches the summing nodes as common mode, and the input common mode follows the output common mode through Rf. The input pair turns a rise of the input common mode into a rise of the common source. Without a tail cascode the tail's output conductance then gives less current, the folded nodes rise, and the output common mode moves the same way as the input: a positive path A from the outputs back to themselves that does not pass through rx_cmfb. The return ratio read at cmfb is therefore

T = L1 / (1 − A),

with L1 the path through rx_cmfb. When A is above one at low frequency, T starts at 180° (the loop broken at cmfb has one right-half-plane pole), and the closed loop is stable only while |T| stays above one wherever its phase passes ±180° below crossover. The lag in rx_cmfb takes L1's advantage over A away near 0.6 MHz, and the first design crossed ±180° there with 5 to 6 dB of gain left. A full-scale 1 MHz tone moves the input common mode by about ±170 mV, and at ss_cold that was enough to drive the loop into a rail-to-rail limit cycle (tone bench, schematic: output common mode 692 mV from 0.7 V, 2.19 Vpp differential against the set 1.0 Vpp).

## Tail cascode and forward-biased pair well

The means chosen cut A at its cause. rx_fc's tail (xmtail) has a cascode (xmtc, 80 fingers of 25 by 0.15 µm in weak inversion), which lowers the tail's output conductance and so A by about 16 dB at ss_cold (scratch copy of the loop bench with the rx_cmfb path and the pair path read apart, schematic). A tail cascode alone lacks about 10 mV of headroom at 1.62 V and 0 °C. The pair's n-well is therefore its own net (pw), which rx_bias holds about 0.2 V below the common source through 20 kΩ (res_high_po) and one n_unit sink. The forward-biased source junction lowers the pair's threshold, Vsg falls by about 60 mV, and the tail and its cascode share about 0.29 V at ss_cold with the inputs at 0.7 V. The forward bias moves from about 0.17 V (res low) to 0.23 V (res high, ss_hot) with the resistor's spread. The cascode's gate (vbtc) comes from an l = 0.15 diode at 14 µA/µm in rx_bias, filtered by a 20 by 20 µm MIM to vdd.

The lag leg is 4.9 kΩ (l = 14 µm). It sets L1 above the lag zero, and so how far below crossover the return ratio comes back through 180°: with 3.3 kΩ the least crossing gain at ss_cold_rc_low was 21.5 dB in range A, with 4.9 kΩ 25.0 dB (schematic, loop bench).

The loop bench reads each common-mode loop where its feedback starts, with the other loops closed, by double injection. The rx_cmfb loop is opened at cmfb, between the rx_cmfb output and the rx_fc cmfb gates (cmdrive and cmgate of rx_channel_open). The hold is opened at its sense, between the resistor midpoint and the error-pair gates (holdmid and holdgate). The pair's path A is not a separate feedback path and stays closed in both readings, which is what the crossing-gain figure is for. The hold's reference, the output common mode through 70 kHz of low-pass, is a second path from the outputs back to themselves, and the cmfb reading includes it. The bench prints the phase of T at 1 kHz, the least |T| at any ±180° crossing below the last crossover (cm_gm_a_db and cm_gm_b_db, rows cm_gain_margin_a and cm_gain_margin_b, at least 20 dB), the hold's phase margin and crossover (rows pm_hold_a and pm_hold_b, at least 50°), and the supply current with every loop closed.

## Figures

Every figure here is from the run `signoff run signoff/sahel_echo.toml` of 2026-12-26 (loop and tone benches), with rx_fc and rx_out extracted by the merged extraction and the other blocks schematic.

| Corner | cm_gm_a / cm_gm_b (dB) | Phase at 1 kHz, A / B (°) | pm_cm_a / pm_cm_b (°) | pm_hold_a / pm_hold_b (°) | tone_cm (mV) | tone_cm_1mhz (mV) | Supply (mA) |
|---|---|---|---|---|---|---|---|
| tt | 46.9 / 46.9 | −178.2 / −178.2 | 71.6 / 72.0 | 99.8 / 90.3 | 15.6 | 14.6 | 10.90 |
| ss_cold | 43.9 / 43.9 | −176.7 / −176.7 | 72.1 / 72.5 | 96.5 / 85.3 | 31.2 | 23.8 | 8.63 |
| ss_hot | 48.6 / 48.6 | −176.9 / −176.9 | 74.0 / 74.4 | 95.8 / 91.1 | 19.6 | 16.6 | 10.30 |
| ff_cold | 46.1 / 46.1 | −179.1 / −179.1 | 71.0 / 71.3 | 103.1 / 98.9 | 18.2 | 16.7 | 12.96 |
| ss_cold_rc_low | 43.6 / 43.6 | −177.7 / −177.7 | 67.2 / 66.7 | 102.1 / 88.9 | 34.4 | 32.8 | 8.69 |

The return ratio starts near 180° at every corner, so the pair's path is still above one at low frequency, and the only crossing below crossover is the one at 1 kHz, where |T| is the rx_cmfb path's advantage over A. That advantage is the same in both ranges. Before the hold, with the tail cascode alone, the least crossing gain was 21.0 dB (range A, ss_cold_rc_low) and 24.5 dB (range B, ss_cold), at crossings between 0.28 and 0.51 MHz, and tone_cm_1mhz was 51.5 mV at its worst (same benches, extracted).

The tone bench was also run once at two crossings outside the five corners, with `--at` (outside CI):

| Crossing | tone_cm (mV) | tone_cm_1mhz (mV) |
|---|---|---|
| ss, 1.62 V, 85 °C, res and cap low (`--corner ss_cold_rc_low --at temp=85`) | 20.9 | 18.2 |
| ff, 1.62 V, 85 °C, res and cap low (`--corner ff_cold --at temp=85 --at vdd=1.62`) | 16.0 | 13.5 |

At both the 1 MHz tone in range A gives 0.90 Vpp against the set 1.0 Vpp, because Rf is 15% low there, and no cycle shows (span equal to amplitude).

## Means weighed

| Means | Result |
|---|---|
| lag reshaping alone, old tail (3.3 kΩ with 33 pF, 22 pF, 10 kΩ with 22 or 10 pF, 1.5 kΩ with 68 pF) | least crossing gain about 15 dB at best (schematic, ss_cold_rc_low) |
| input common-mode loop injecting equal currents into inp and inn | not built: a fast loop on the 915 pF summing node, and its noise counts in noise_b |
| tail cascode with the pair's well forward-biased (kept) | every crossing gain at least 20 dB and the tone rows met, but range A THD at ss_cold_rc_low −40.6 dBc extracted |
| input common-mode hold (rx_cmhold) beside the tail cascode (kept) | crossing gains above 40 dB, range A THD met, see "Range A distortion" |

A catch device on the common source and folding sinks that track the tail cannot cut A below one, as the plan's review showed (the design review, findings 33 and 34), so they were not tried.

## Costs

Range A distortion. With the old tail the output common mode followed the input common mode at 3 MHz (voc/vic = 0.84 at −3°), so little common-mode current flowed through Rf. With the cascode alone voc/vic is 0.22 at 42°, the common-mode current (vic − voc)/Zf flows into the class-AB output stage, and thd_a at ss_cold_rc_low fell from −46.1 dBc to −40.6 dBc extracted. rx_cmhold takes that current at the summing nodes instead, and thd_a is met again (the design note "Range A distortion").

Noise. The forward bias alone raised range B's input noise at 3 MHz at tt from 91.3 to 94.6 pA/√Hz and the cascode to 100.7 (schematic, noise bench). A capacitor on pw or on vbtc changes nothing, and the cause is not found. The hold adds about 4 pA/√Hz more at 3 MHz.

Power. rx_cmhold draws 1.8 mA at tt and 2.1 mA at ff_cold, most of it in the injectors.

The hold was added after the tail cascode. Whether the cascode and the forward-biased well are still needed beside it was not tried.

## History

The first design read the loop at cmfb with the pair's path near 300 in gain, compensated it with a 3.0 kΩ and 53 pF lag, and sized the cmfb sinks for 0.61 mA after a 35 mV systematic error at tt. Extracted, the slow corners started into a common-mode limit cycle, which a sense bypass of lvt nfet diodes across each sense resistor ended (design note "Common-mode loop on the extracted core"). The bypass used a device outside the four that the specification allows and treated only the start-up symptom; it was removed with the tail cascode, and startup is met without it.
