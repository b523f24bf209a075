# Real-number model of the channel

model/rx_channel.sv is the channel for chip-level simulation in Icarus (`iverilog -g2012`). It is the differential mode of the channel drawn as one inverting transimpedance stage: the element current enters the summing node, on which sit the element (its Butterworth-van Dyke branches as in benches/cmut.spice) and a further shunt capacitance, and the amplifier output is fed back through Rf ∥ Cr. The amplifier is a two-pole gain with one zero, A(s) = A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) with p1 = 2π·GBP/A0. Its output is split into the two sides, each passed through g(u) = u + k2·u² + k3·u³ and limited to the output range, so k2 shows in the output common mode and k3 in the differential output. Noise is an input voltage en at the amplifier input, a white current in at the summing node (it holds 4kT/Rf), and the thermal noise of both elements' motional resistors, each from a seeded Gaussian generator. A range change moves the feedback network, the shunt capacitance and the amplifier's parameters from one range's values to the other's with the range-change time constant. scripts/model.py writes the parameters as an include file, runs Icarus and reads the record. The model's integration is a fourth-order Runge-Kutta step of 250 ps, whose |Zt| agrees with the frequency-domain expression within 0.001 dB at 3 MHz (tests/test_model.py).

The figures of the present design, with rx_cmhold, the tail cascode in rx_fc and the l = 0.17 um loop pfets in rx_out, come from the model bench of `signoff run signoff/sahel_echo.toml` of 2026-12-26 and are in the datasheet ("The real-number model"): range A at ss_cold_rc_low misses model_err_a_db by 3.31 dB against 1 dB, and the other corners are within 0.9 dB and 4°. The sections below were measured on the design before the hold and the cascode.

## Parameters from block simulations

The model bench (`signoff sim signoff/sahel_echo.toml model`, scripts/model_bench.py) runs three decks at each corner through the corner's header and netlist, so rx_fc and rx_out are extracted:

| Deck | What it gives |
|---|---|
| benches/model_range.sp | rx_range alone: Rf at 1 kHz and Cr at 1 MHz from the current through the network with outn driven, the shunt capacitance on inp from the drive at inp, and the range-change time constant from the settling of the network current after a step of the range pin |
| benches/model_output.sp | rx_out with rx_bias, op and on moved apart about the drive that leaves no output current at 0.7 V, into the range A network per side: the output limits from the ends of a dc sweep, then k2 and k3 from the harmonics of a 3 MHz current driven into op and on, as the folded cascode drives them |
| benches/model_channel.sp | the loaded gain of the amplifier opened at the pair gates, fitted by A0, GBP, p2 and z from 1 kHz to 30 MHz, and the pair's gate capacitance. The same deck then gives the transistors' closed-loop transimpedance with the current into inp from 1 kHz to 200 MHz at 40 points a decade, as the ac bench sweeps it, and the range B .noise spectrum |

en and in are solved from the .noise densities at 300 kHz and 10 MHz. The closed-loop transimpedance never enters the parameters.

## The amplifier's parameters

A0, GBP, p2 and z come from the loaded gain of benches/model_channel.sp alone. The deck instantiates rx_channel_open with the bench's element, dummy element, 5 pF output loads and bias sources, and joins each pair gate to its summing node through a 0 V source (vgp from inp to gp, vgn from inn to gn), so the operating point is the closed channel's. For the gain, the two sources carry +0.5 V and −0.5 V of ac, so the pair sees 1 V differential, while each summing node is held at ac ground by a source at its own operating point behind 1 mΩ. The deck reads that operating point from an `op` of the closed channel first, so the hold carries no dc current. The outputs then drive the range network Rf ∥ Cr into ac ground, the rx_cmfb sense, the 5 pF loads and the wire estimates, and the common-mode loop stays closed. The elements sit on the held summing nodes and load nothing. The gain is vod / (v(gp) − v(gn)) from 1 kHz to 1 GHz at 20 points a decade in each range, and the gate current i(vgn) − i(vgp) gives the pair's capacitance at 1 MHz, which is added to the summing-node shunt. For the closed-loop run the holds open to 1 PΩ and the ac drive moves to the current source at inp.

The loaded gain is not a two-pole response. Between 1 and 10 MHz its phase stays at −80° to −84° while |A|·f rises from 79 to 97 MHz at tt on the schematic, a lead whose likely source is the zero of the Miller branches' nulling resistors (not isolated by a run), and above 20 MHz it has the output stage's poles, whose phase passes −180° near 100 MHz. A two-pole fit cannot hold the lead, and a two-pole fit over 1 kHz to 100 MHz put 13° to 17° more lag than the transistors have near the loop's crossover at tt, so the model's closed loop peaked about 2 dB above the transistors' near the bandwidth. The fit therefore has a zero, and it stops at 30 MHz, about three times the differential loop's crossover, because the output stage's poles above it are not held by one pole and one zero. The fit's own worst error over that band is printed (fit_a_worst_db, fit_b_worst_db and their phases) and is 1.1 to 2.3 dB and 3° to 41° over the five corners on the schematic, each at 22 to 28 MHz, where the output poles start.

| Corner | A0, range A / B | GBP (MHz) | p2 (MHz) | z (MHz) |
|---|---|---|---|---|
| tt | 680 / 814 | 79.3 / 83.3 | 9.15 / 11.97 | 6.21 / 7.42 |
| ss_cold | 840 / 1101 | 75.9 / 81.3 | 5.11 / 7.32 | 3.68 / 4.70 |
| ss_hot | 957 / 1226 | 66.0 / 70.0 | 5.86 / 8.09 | 3.98 / 4.92 |
| ff_cold | 881 / 951 | 87.7 / 89.7 | 18.78 / 21.49 | 11.65 / 12.63 |
| ss_cold_rc_low | 677 / 927 | 84.8 / 93.3 | 3.75 / 6.11 | 3.35 / 5.14 |

These are from `signoff sim signoff/sahel_echo.toml model --corner CORNER --schematic`, every block schematic. p2 and z form a lead pair below the crossover, with z below p2, so GBP is the gain-bandwidth product near 1 MHz, and |A|·f rises towards GBP·p2/z above p2.

At ff_cold the stage's terms at 3 MHz are both negative (k2 = −0.13 /V, k3 = −0.056 /V²), and the stage's slope would reach zero at 1.80 V per side, beyond the 1.13 V that the outputs can swing. The model stops its linear states just short of that point, so that it cannot latch on the fold.

The summing-node shunt is 41 pF in range A and 15 pF in range B. Most of range A's is the gate of the 14.4 mm switch, whose gate is at ac ground, and its junctions, which range B leaves on inp alone.

## Against the transistors at 3 MHz

From `signoff sim signoff/sahel_echo.toml model`, rx_fc and rx_out extracted, with the sense bypass in rx_cmfb, before the amplifier had its zero (a two-pole fit over 1 kHz to 100 MHz):

| Corner | zt_b_delta_db | Transistors, range B at 3 MHz | zt_ratio_db | en | in |
|---|---|---|---|---|---|
| tt | −0.00 dB | 418.3 Ω | 6.026 dB | 4.16 nV/√Hz | 17.9 pA/√Hz |
| ss_cold | +0.18 dB | 435.6 Ω | 6.022 dB | 3.89 nV/√Hz | 16.5 pA/√Hz |
| ss_hot | +0.29 dB | 452.2 Ω | 6.023 dB | 4.97 nV/√Hz | 17.6 pA/√Hz |
| ff_cold | −0.10 dB | 371.6 Ω | 6.025 dB | 3.96 nV/√Hz | 20.0 pA/√Hz |
| ss_cold_rc_low | −0.07 dB | 373.9 Ω | 6.022 dB | 3.86 nV/√Hz | 19.2 pA/√Hz |

With the zero, zt_b_delta_db is −0.14, −0.24, −0.27, −0.04 and −0.12 dB at the five corners in the order of the table, on the schematic.

The fitted noise meets .noise within 0.5 dB at 3 and 20 MHz at every corner. At 100 kHz it is 1.2 to 1.9 dB low (20.8 against 25.0 pA/√Hz at tt), because the transistors' density turns up below 250 kHz with flicker noise that a white current does not hold. The model's time-domain record at tt (`make model-noise`, the record "Channel model input-referred noise") gives 20.5, 88.7 and 483 pA/√Hz at 0.1, 3 and 20 MHz against .noise 25.0, 91.1 and 480.

## Against the transistors over frequency

The model bench also compares the model with the transistors from 100 kHz to 1.5 times each range's closed-loop bandwidth. The transistors' side is the closed-loop run of benches/model_channel.sp, and its bandwidth is read as the ac bench reads it (the first fall 3 dB below the value at 10 kHz). The model's side is the model itself in Icarus, at 16 tones a range spaced evenly in log frequency, each a 100 µA sine into i_in read over whole periods after the model has settled. The transistors' response at each tone is interpolated from the sweep (cubic in log frequency through the four nearest points). The record's lines fall a quarter step after a model step, and i_in changes half a step before a step, so each signal is timed at its own update; the model's phase then meets its frequency-domain expression within 0.001° from 100 kHz to 13 MHz with the tt parameters, and tests/test_model.py holds it within 0.02°. The bench prints, for each range, the worst magnitude error (model_err_a_db, model_err_b_db), the worst phase error (model_err_a_deg, model_err_b_deg), each with its sign and frequency, and the worst of both ranges (model_err_db, model_err_deg).

From `signoff sim signoff/sahel_echo.toml model --corner CORNER --schematic`, every block schematic, model minus transistors:

| Corner | bw_a / bw_b (MHz) | Range A, dB | Range A, ° | Range B, dB | Range B, ° |
|---|---|---|---|---|---|
| tt | 8.47 / 6.53 | −0.30 at 12.7 MHz | +2.1 at 9.2 MHz | −0.28 at 5.3 MHz | +3.1 at 7.2 MHz |
| ss_cold | 7.00 / 5.39 | −0.38 at 10.5 MHz | +1.8 at 5.6 MHz | −0.26 at 4.5 MHz | +3.4 at 6.0 MHz |
| ss_hot | 6.58 / 5.07 | −0.22 at 5.4 MHz | +2.3 at 7.3 MHz | −0.28 at 3.2 MHz | +3.8 at 5.7 MHz |
| ff_cold | 10.44 / 8.07 | −0.19 at 8.0 MHz | +1.5 at 11.2 MHz | −0.18 at 6.4 MHz | +1.8 at 8.8 MHz |
| ss_cold_rc_low | 12.17 / 8.87 | −2.82 at 18.3 MHz | +2.6 at 18.3 MHz | −0.67 at 13.3 MHz | +2.5 at 6.9 MHz |

At tt with rx_fc and rx_out extracted (`signoff sim signoff/sahel_echo.toml model --corner tt`), the bench gives bw_a 8.50 and bw_b 6.51 MHz, as the ac bench does, and the model is within −0.44 dB at 12.7 MHz and +2.1° at 6.7 MHz in range A and −0.30 dB at 5.3 MHz and +3.5° at 7.2 MHz in range B, with A0 679 / 814, GBP 74.5 / 78.2 MHz, p2 7.94 / 10.34 MHz and z 5.57 / 6.68 MHz, and zt_b_delta_db −0.17 dB. The other corners were not run extracted with the zero.

The two-pole fit over 1 kHz to 100 MHz that the model had before gave +1.80 dB and −14.0° in range A and +2.05 dB and −9.6° in range B at tt, and up to 2.1 dB and 17.9° at the other corners, from the same transistor sweeps (tt, ss_cold and ss_hot from the bench itself, ff_cold and ss_cold_rc_low from the same Icarus sweep on a scratch copy of the parameters with the two-pole fit).

Project rows hold each range's worst error within 1 dB and 10° at every corner (model_err_a_db, model_err_b_db, model_err_a_deg, model_err_b_deg). A model for the chip's simulations should place the bandwidth and the peaking within those figures, and at four corners the model is within 0.4 dB and 4°. Range A at ss_cold_rc_low misses the magnitude row. There the band reaches 18.3 MHz, where the closed loop is already falling steeply, and the error grows from −0.9 dB at the bandwidth to −2.8 dB at the top. The loaded gain's phase there falls from −87° at 3 MHz to −98° at 18 MHz, a lag from the output stage's poles that the fit's lead pair cannot follow. Even the measured loaded gain itself, put in the model's equations in place of the fit, is 0.75 dB off at 18.3 MHz, so part of the miss lies outside the amplifier, in what the model leaves out.

The rows have teeth. A scratch copy of the tt parameters with GBP × 0.7 in both ranges, run through the same Icarus sweep against the same transistor sweep, gives 2.08 dB and 13.5° in range A and 1.92 dB and 11.7° in range B, so it fails all four rows. GBP × 1.3 gives 0.53 dB and 10.9° (A) and 1.03 dB and 12.6° (B), p2 × 0.5 gives 1.93 dB and 33.5° (A), and p2 × 2 gives 1.24 dB and 17.9° (A). At 3 MHz alone the same changes of GBP move range B's transimpedance by only +0.44 and −0.27 dB (the model's frequency-domain expression).

With the comparison the model bench takes 26 s at tt on the schematic, against 13 s before, on a machine shared with other runs. Icarus runs two tones at a time. The extracted run at tt took 278 s, most of it in signoff's extraction of rx_fc and rx_out and the transient of the extracted rx_out.

## What the model leaves out

The model is the differential mode alone. It has no common-mode path: its outputs are vcm ± u with the stage's terms, the element's current on inp alone enters only as a differential current, and there is no rx_cmfb, no input common mode and no input pair. It therefore cannot show the common-mode loop's behaviour under large signals, such as the rail-to-rail common-mode limit cycle that a full-scale 1 MHz tone drives at ss_cold (the rows tone_cm and tone_cm_1mhz), nor the distortion of the input pair. The output stage's poles above 30 MHz are not held either, so the model's response above about 20 MHz departs from the transistors'.

## Distortion

The output stage's terms are taken at 3 MHz, with the stage driven by currents into op and on through 100 kΩ feeds whose dc current is carried by sources, so that the Miller branches close the stage's own loop as they do in the channel. A dc sweep of the same stage gives k3 = 1.93 /V² and k2 = −0.62 /V at tt, because at dc the Miller branches are open. At 3 MHz the stage gives k3 = 0.15 /V² and k2 = −0.05 /V at 0.98 Vpp. The sine is raised over its first microsecond, because a sine that starts at full amplitude leaves a charge on op and on that the feeds take microseconds to remove, and an offset of 0.1 to 0.3 V in the differential output then spoils the harmonics.

With the dc terms the model gave −34.3 dBc at 1.0 Vpp and 3 MHz in range A, 12 dB worse than thd_a. With the 3 MHz terms it gives −53.7 dBc against thd_a −46.6 dBc at tt (`make model-thd`, the record "Channel model distortion against output amplitude"), 7 dB better than the transistors. The model leaves out the input pair and the input common mode. With the element on inp alone the input common mode moves by ±60 to 70 mV at 3 MHz, and the error voltage at the pair is tens of millivolts, so the rest of the distortion is expected there, but that was not run. The model's THD record is therefore a lower bound on the transistors' distortion, not an estimate of it.
