# sahel-echo datasheet

sahel-echo is a fully differential transimpedance receiver for one element of a capacitive micromachined ultrasonic transducer (CMUT) array in SKY130. It takes the element current on inp, with an identical dummy element on inn, and gives a differential voltage of 200 Ω (range A) or 400 Ω (range B) times that current, at least 5 MHz wide with the element's full 915 pF on the summing node. The amplifier is a PMOS-input folded cascode (rx_fc) driving a class-AB output stage with floating-transistor quiescent control and Miller compensation with nulling resistors (rx_out). A continuous-time common-mode loop (rx_cmfb) holds both outputs at vcm, an input common-mode hold (rx_cmhold) takes the common-mode half of the element current at the summing nodes, the range network (rx_range) holds Rf ∥ Cr for each range and the range A switches, and rx_bias makes the cascode bias from one bench current. Time-gain compensation follows: an R-2R ladder in current mode (rx_atten) feeds an inverting fully differential amplifier with tapped feedback strings (rx_pga), whose gain after the stage runs from −17.1 dB at code 0 to +18.0 dB at code 35, and the sequencer tgc_seq (SystemVerilog) steps the code from the transmit trigger.

Every transistor figure here comes from ngspice with rx_fc and rx_out extracted from their layouts by Magic (capacitance only) and rx_bias, rx_cmfb, rx_range, rx_cmhold, rx_atten and rx_pga as schematics with their junction areas, estimated wire loads and MIM bottom plates, and with the sequencer running in Icarus through d_cosim in the ramp and glitch benches. The run is named beside each figure.

## Conditions and ports

| Condition | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | 0 to 85 °C |
| Bias current into ibias | 50 µA |
| vcm | 0.7 V, gate load only |
| Element | C0 831.88 pF, R0 207 Ω, L0 28.2 µH, C1 73.30 pF, 10 pF of wiring (series resonance 3.50 MHz) |
| Output load | 5 pF per side at outp and outn, 2 pF per side at tgc_outp and tgc_outn |
| Sequencer clock | 20 MHz |

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 50 µA bias current sunk into rx_bias |
| vcm | input | 0.7 V output common-mode reference |
| inp, inn | analog | summing nodes, element on inp, dummy element on inn |
| outp, outn | analog | differential output, common mode at vcm |
| range | digital, static | low selects range A (200 Ω), high selects range B (400 Ω) |
| tgc_outp, tgc_outn | analog | time-gain output, common mode at vcm |
| coarse0 to coarse5, fine0 to fine5 | digital | leg and tap enables from the sequencer; code c selects leg 5 − ⌊c/6⌋ and tap c mod 6 |
| clk, rst_n, trigger, hold, code_start, code_stop, step_cycles, delay_cycles | digital | the sequencer's inputs (the design note "Gain sequencer") |

The five corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C, res and cap high), ss_hot (1.62 V, 85 °C, high), ff_cold (1.98 V, 0 °C, low) and ss_cold_rc_low (1.62 V, 0 °C, low).

## Performance

The table is printed by `python3 scripts/datasheet_rows.py build/signoff/sahel_echo/spec/values.csv signoff/sahel_echo.limits.toml signoff/sahel_echo.toml` from the run `signoff run signoff/sahel_echo.toml` of 2026-12-26 on the project as it is here. "Extracted" means rx_fc and rx_out extracted by the merged extraction and the other blocks schematic. The worst figure is the one nearest its limit over the five corners, or over the 30 mismatch samples at ss_cold, and the rows with a single corner hold only there. The rows that miss stand in signoff/pending with their reasons.

| Row | Limit | tt | Worst (where) | Met | Source | Bench |
|---|---|---|---|---|---|---|
| bw_a | ≥ 5 MHz | 8.517 MHz | 6.616 MHz (ss_hot) | yes | extracted | ac |
| bw_b | ≥ 4 MHz | 6.381 MHz | 4.962 MHz (ss_hot) | yes | extracted | ac |
| bw_b_stretch | ≥ 5 MHz | 6.381 MHz | 4.962 MHz (ss_hot) | no (stretch) | extracted | ac |
| noise_b | ≤ 150 pA/rtHz | 105.1 pA/rtHz | 119 pA/rtHz (ss_hot) | yes | extracted | noise |
| noise_b_stretch | ≤ 100 pA/rtHz | 105.1 pA/rtHz | 119 pA/rtHz (ss_hot) | no (stretch) | extracted | noise |
| pm_dm_a | ≥ 50 deg | 68.2 deg | 52.84 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_dm_b | ≥ 50 deg | 68.27 deg | 54.83 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_cm_a | ≥ 50 deg | 71.64 deg | 67.23 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_cm_b | ≥ 50 deg | 71.97 deg | 66.67 deg (ss_cold_rc_low) | yes | extracted | loop |
| tone_cm | ≤ 100 mV | 15.55 mV | 34.43 mV (ss_cold_rc_low) | yes | extracted | tone |
| tone_cm_1mhz | ≤ 300 mV | 14.59 mV | 32.8 mV (ss_cold_rc_low) | yes | extracted | tone |
| thd_a | ≤ -45 dBc | -52.5 dBc | -47.56 dBc (ff_cold) | yes | extracted | thd |
| mc_vocm | -50 to 50 mV |  | -31.99 mV (ss_cold sample 4) | yes | extracted | mismatch |
| mc_vod | -10 to 10 mV |  | -4.071 mV (ss_cold sample 30) | yes | extracted | mismatch |
| power | ≤ 28 mW | 19.61 mW | 19.61 mW (tt) | yes | extracted | power |
| echo_tt | -1.5 to 1.5 dB | 0.6984 dB | 0.6984 dB (tt) | yes | extracted | echo |
| echo | -3 to 3 dB | 0.6984 dB | 1.563 dB (ss_hot) | yes | extracted | echo |
| startup | ≤ 10 us | 3.171 us | 6.253 us (ss_hot) | yes | extracted | startup |
| model_zt_b | -1 to 1 dB | -0.06354 dB | -0.1535 dB (ss_hot) | yes | model against extracted | model |
| tgc_ramp_tt | ≤ 0.3 dB | 0.1979 dB | 0.1979 dB (tt) | yes | extracted, sequencer in Icarus | tgc_ramp |
| tgc_ramp | ≤ 0.5 dB | 0.1979 dB | 0.1999 dB (ff_cold) | yes | extracted, sequencer in Icarus | tgc_ramp |
| pga_pm_dm | ≥ 50 deg | 60.61 deg | 50.64 deg (ss_cold_rc_low) | yes | extracted | tgc_loop |
| pga_pm_cm | ≥ 50 deg | 78.89 deg | 71.69 deg (ss_cold_rc_low) | yes | extracted | tgc_loop |
| tgc_seq_failures | ≤ 0  | 0  | 0  (tt) | yes | logic in Icarus | tgc_seq |
| tgc_seq_reset | ≤ 0  | 0  | 0  (tt) | yes | logic in Icarus | tgc_seq |
| op_settle_ac | ≤ 1 mV | 7e-08 mV | 0.02575 mV (ff_cold) | yes | extracted | ac |
| op_settle_noise | ≤ 1 mV | 1e-07 mV | 0.01223 mV (ff_cold) | yes | extracted | noise |
| op_settle_loop | ≤ 1 mV | 3e-08 mV | 0.02574 mV (ff_cold) | yes | extracted | loop |
| cm_gain_margin_a | ≥ 20 dB | 46.86 dB | 43.62 dB (ss_cold_rc_low) | yes | extracted | loop |
| cm_gain_margin_b | ≥ 20 dB | 46.86 dB | 43.62 dB (ss_cold_rc_low) | yes | extracted | loop |
| pm_hold_a | ≥ 50 deg | 99.79 deg | 95.8 deg (ss_hot) | yes | extracted | loop |
| pm_hold_b | ≥ 50 deg | 90.26 deg | 85.27 deg (ss_cold) | yes | extracted | loop |
| range_ron | ≤ 10 ohm |  | 1.321 ohm (ss_cold) | yes | schematic, switch alone | range_ron |
| thd_a_ff_low_supply | ≤ -45 dBc |  | -47.12 dBc (ff_cold temp=85 vdd=1.62) | yes | extracted | thd |
| model_range_ratio | 5.72 to 6.32 dB | 6.027 dB | 6.028 dB (ff_cold) | yes | model against extracted | model |
| model_err_a_db | ≤ 1 dB | 0.8295 dB | 3.308 dB (ss_cold_rc_low) | no | model against extracted | model |
| model_err_b_db | ≤ 1 dB | 0.1666 dB | 0.8659 dB (ss_cold_rc_low) | yes | model against extracted | model |
| model_err_a_deg | ≤ 10 deg | 2.418 deg | 6.678 deg (ss_cold_rc_low) | yes | model against extracted | model |
| model_err_b_deg | ≤ 10 deg | 3.269 deg | 3.945 deg (ss_hot) | yes | model against extracted | model |
| tgc_step_tt | ≤ 0.25 dB | 0.1969 dB | 0.1969 dB (tt) | yes | extracted | tgc_gain |
| tgc_step | ≤ 0.4 dB | 0.1969 dB | 0.1994 dB (ff_cold) | yes | extracted | tgc_gain |
| tgc_monotonic | ≥ 0.5 dB | 0.8237 dB | 0.8212 dB (ff_cold) | yes | extracted | tgc_gain |
| tgc_range_tt | ≥ 35 dB | 35.05 dB | 35.05 dB (tt) | yes | extracted | tgc_gain |
| tgc_range | ≥ 35 dB | 35.05 dB | 34.9 dB (ss_hot) | no | extracted | tgc_gain |
| tgc_bw_a | ≥ 5 MHz | 8.029 MHz | 6.09 MHz (ss_hot) | yes | extracted | tgc_gain |
| tgc_bw_b | ≥ 4 MHz | 6.195 MHz | 4.715 MHz (ss_hot) | yes | extracted | tgc_gain |
| pga_cm_gain_margin | ≥ 20 dB | 100 dB | 100 dB (tt) | yes | extracted | tgc_loop |
| tgc_noise_a | ≤ 1.2 dB | 0.9003 dB | 1.108 dB (ss_cold_rc_low) | yes | extracted | tgc_noise |
| tgc_noise_b | ≤ 0.5 dB | 0.2832 dB | 0.3417 dB (ss_cold_rc_low) | yes | extracted | tgc_noise |
| tgc_thd | ≤ -45 dBc | -52.68 dBc | -45.25 dBc (ss_cold_rc_low) | yes | extracted | tgc_thd |
| tgc_tone_cm | ≤ 100 mV | 2.227 mV | 12.91 mV (ss_cold_rc_low) | yes | extracted | tone |
| tgc_tone_cm_1mhz | ≤ 300 mV | 2.092 mV | 8.384 mV (ss_cold) | yes | extracted | tone |
| mc_pga_offset | -3 to 3 mV |  | -2.48 mV (ss_cold sample 7) | yes | extracted | mismatch |
| tgc_jump | ≤ 50 mV | 9.598 mV | 10.48 mV (ss_hot) | yes | extracted, sequencer in Icarus | tgc_ramp |
| tgc_settle | ≤ 0.3 us | 0.06037 us | 0.06934 us (ss_hot) | yes | extracted, sequencer in Icarus | tgc_ramp |
| tgc_glitch | ≤ 10 mV |  | 3.567 mV (ss_cold sample 6) | yes | extracted, sequencer in Icarus | tgc_glitch |
| tgc_power | ≤ 2.5 mW | 2.075 mW | 2.075 mW (tt) | yes | extracted | power |

The startup bench's ramp and preset cases settle in 3.17 and 5.30 µs at tt, 3.57 and 6.24 µs at ss_cold, 3.96 and 6.25 µs at ss_hot, 1.64 and 4.43 µs at ff_cold, and 2.07 and 4.38 µs at ss_cold_rc_low, with no sense bypass. The tone bench sets each drive in two passes, so every tone gives 1.00 Vpp within 0.4% at every corner. The 1 MHz tone in range A at ss_cold, which drove the first design into a rail-to-rail common-mode limit cycle, now moves the output common mode by 23.8 mV (the design note "Common-mode loop"). The other figures of the same run at tt are a low-frequency transimpedance of 199.6 Ω and 399.3 Ω, an amplifier GBP of 66.1 and 70.8 MHz at 1 MHz (ac) in ranges A and B, differential loop crossovers of 11.6 and 7.8 MHz, common-mode crossovers of 5.9 and 6.3 MHz, and input common-mode hold crossovers of 3.0 and 4.1 MHz (loop).

## Time-gain compensation

The gain after the stage is set by a 6-bit code from 0 to 35: leg 5 − ⌊c/6⌋ of the ladder, 6.02 dB apart, and tap c mod 6 of the PGA's strings, 1.042 dB apart at dc, so that the steps at 3 MHz come to 1 dB after the loop's finite gain. Code 17 passes the stage's full scale as 1.0 Vpp at tgc_out. The sequencer loads code_start at a trigger, waits delay_cycles and steps once every step_cycles clocks of 20 MHz up to code_stop. At each single step the new leg or tap comes on one clock before the old one goes off, and a trigger or reset switches on one edge.

| Figure (bench) | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low |
|---|---|---|---|---|---|
| Gain at code 0 / 17 / 35 after the stage, range A, 3 MHz (tgc_gain) | −17.15 / +0.02 / +17.90 dB | −17.00 / +0.09 / +17.92 dB | −17.05 / +0.05 / +17.85 dB | −17.24 / −0.07 / +17.83 dB | −16.99 / +0.08 / +17.92 dB |
| Worst step against its design step, 3 MHz (tgc_gain) | 0.197 dB | 0.166 dB | 0.177 dB | 0.199 dB | 0.181 dB |
| Chain bandwidth, range A / B (tgc_gain) | 8.03 / 6.19 MHz | 6.50 / 5.07 MHz | 6.09 / 4.72 MHz | 10.16 / 7.74 MHz | 11.50 / 8.44 MHz |
| PGA differential margin, least of codes 0, 6, 12, 18, 24, 30 and 35 (at code 0) / common-mode margin, codes 24 and 35, both by double injection (tgc_loop) | 60.6° / 78.9° | 67.3° / 79.9° | 64.7° / 82.4° | 56.1° / 75.8° | 50.6° / 71.7° |
| Chain noise at code 35 over the stage's, range A / B (tgc_noise) | 0.90 / 0.28 dB | 0.91 / 0.31 dB | 0.78 / 0.26 dB | 1.05 / 0.32 dB | 1.11 / 0.34 dB |
| THD at code 17 / 30 / 35, 1.0 Vpp at tgc_out (tgc_thd) | −52.7 / −64.8 / −69.3 dBc | −46.9 / −61.2 / −67.5 dBc | −51.9 / −62.7 / −66.5 dBc | −47.5 / −68.0 / −72.3 dBc | −45.2 / −57.2 / −62.9 dBc |
| Ramp step error / settling / jump excursion (tgc_ramp) | 0.198 dB / 60 ns / 9.6 mV | 0.168 dB / 65 ns / 10.1 mV | 0.179 dB / 69 ns / 10.5 mV | 0.200 dB / 50 ns / 7.7 mV | 0.182 dB / 64 ns / 8.4 mV |

These come from the run named above, with the sequencer in Icarus through d_cosim in tgc_ramp. The ramp's silent pass moves tgc_out by under 0.02 mV at a step on nominal devices, and the 10 samples of tgc_glitch at ss_cold give pedestals up to 3.57 mV. The PGA's input offset at codes 29 and 30 lies between −2.48 and +2.25 mV over the 30 samples at ss_cold. THD at code 17 is the stage's own range A distortion, which the chain passes at unity gain.

## Idle power

From the startup bench of the same run: the supply current after the preset start, with the 50 µA reference, times the supply.

| Corner | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low |
|---|---|---|---|---|---|
| Idle current | 10.90 mA | 8.63 mA | 10.30 mA | 12.94 mA | 8.69 mA |
| Idle power | 19.6 mW | 14.0 mW | 16.7 mW | 25.6 mW | 14.1 mW |

The specification sets power at typical only. The power bench at tt gives 19.61 mW, of which rx_out takes 6.02 mA, rx_cmhold 1.83 mA, rx_fc 1.47 mA and rx_pga 1.15 mA, and rx_atten only its drivers' leakage. rx_out's quiescent current spreads from 2.15 to 3.86 mA per side over the corners (iq bench of `signoff run signoff/rx_out.toml`). ff_cold is 0.6 mW above the 25 mW goal set for the rx_out repair, which signoff/pending lists.

## Area

| Block | Area | Source | MIM plates |
|---|---|---|---|
| rx_fc | 24803 µm² | lvs of the drawn layout | none |
| rx_out | 55118 µm² | lvs of the drawn layout | 10776 µm² |
| rx_range | 140549 µm², estimate | schematic | 112116 µm² |
| rx_cmfb | 38294 µm², estimate | schematic | 34969 µm² |
| rx_bias | 5218 µm², estimate | schematic | 3500 µm² |
| rx_cmhold | 23732 µm², estimate | schematic | 10404 µm² |
| rx_atten | 9265 µm², estimate | schematic | none |
| rx_pga | 15494 µm², estimate | schematic | 6774 µm² |
| Channel | 312473 µm² (0.312 mm²), 232552 µm² of it estimated | | 178539 µm² |

The drawn areas are from `signoff run signoff/rx_fc.toml` and `signoff run signoff/rx_out.toml`. The estimates and the MIM plates are printed by `python3 scripts/area_estimate.py rx_bias rx_cmfb rx_range rx_cmhold rx_atten rx_pga` (and rx_fc rx_out for the drawn blocks' plates). Each MIM plate takes 1 µm of margin on every side, each resistor 2.5 µm at each end and 0.5 µm at each side, and each transistor finger its width plus 0.6 µm by its length plus 0.35 µm, and the resistors and transistors then take a routing factor of 1.57. That factor met the lvs areas of the first drawn rx_fc and rx_out (1.55 and 1.58). The present layouts need 1.61 (rx_fc, with its tail cascode row) and 1.79 (rx_out, with its cascode replicas), so the estimates of the blocks not drawn may be low by up to 14%. The MIM plates are 0.179 mm², and 0.168 mm² of them lie in the six blocks that are not drawn, so the drawn area covers about a quarter of the channel. The sequencer is not through the OpenROAD flow yet, so its area is not known.

## The real-number model

model/rx_channel.sv is the channel for chip-level simulation in Icarus (`iverilog -g2012`, real ports). Its ports are i_in (element current into inp, A), v_drive (voltage at the foot of the motional branch, V), range_b, outp and outn (V). Its parameters are written by the model bench at each corner from block simulations, never from the closed-loop transimpedance (the design note "Real-number model of the channel"):

The amplifier is A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) with p1 = 2π·GBP/A0. A0, GBP, p2 and z come from the amplifier opened at the pair gates with the channel's loads (benches/model_channel.sp): the pair gates are driven 1 V apart through the 0 V sources that join them to the summing nodes, both summing nodes are held at ac ground by sources at their own operating point, and the outputs drive the range network, the rx_cmfb sense and the 5 pF loads with the common-mode loop closed. The gain vod / (v(gp) − v(gn)) is fitted from 1 kHz to 30 MHz by least squares in log magnitude and phase.

The table below is from the model bench of the run above (`signoff run signoff/sahel_echo.toml`), with rx_fc and rx_out extracted, and the model against the transistors of the same run. k2 and k3 are the output stage's at 3 MHz and 1 Vpp in range A. The range change is the settling of the network current to 1% after a step of the range pin, divided by ln 100.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low |
|---|---|---|---|---|---|
| A0, range A / B | 630 / 804 | 860 / 1159 | 907 / 1203 | 468 / 565 | 706 / 987 |
| GBP, range A / B (MHz) | 66.9 / 71.4 | 66.4 / 71.6 | 57.1 / 61.1 | 74.0 / 78.3 | 73.4 / 81.4 |
| Second pole, range A / B (MHz) | 5.60 / 7.81 | 3.83 / 5.61 | 4.13 / 5.89 | 8.18 / 10.93 | 2.36 / 4.13 |
| Zero, range A / B (MHz) | 4.31 / 5.52 | 2.94 / 3.89 | 3.07 / 3.97 | 6.46 / 8.07 | 2.18 / 3.63 |
| Rf, range A / B (Ω) | 200.0 / 400.1 | 224.8 / 449.5 | 233.5 / 467.0 | 169.5 / 339.1 | 169.4 / 338.8 |
| Cr, range A / B (pF) | 109.6 / 69.6 | 122.3 / 77.7 | 122.3 / 77.7 | 97.5 / 61.9 | 97.3 / 61.9 |
| Summing-node shunt, range A / B (pF) | 41.2 / 15.3 | 41.1 / 16.1 | 41.3 / 16.1 | 39.6 / 14.5 | 41.0 / 16.0 |
| k2 (1/V), k3 (1/V²), at 3 MHz | 0.101, 0.015 | 0.162, -0.106 | 0.083, -0.023 | 0.032, 0.147 | 0.260, -0.076 |
| Output limits (V) | 0.001 to 1.768 | 0.002 to 1.609 | 0.001 to 1.594 | 0.001 to 1.928 | 0.002 to 1.606 |
| Range change, A to B / B to A (ns) | 3.7 / 10.3 | 4.0 / 11.7 | 4.7 / 11.5 | 3.0 / 45.3 | 3.9 / 11.3 |
| en (nV/√Hz), in (pA/√Hz) | 4.61, 42.2 | 4.17, 36.7 | 5.34, 38.6 | 4.30, 48.9 | 4.11, 44.4 |
| zt_b_delta_db (dB) | -0.06 | -0.14 | -0.15 | +0.03 | -0.06 |
| zt_ratio_db (dB) | 6.027 | 6.023 | 6.024 | 6.028 | 6.022 |
| Transistors, range B at 3 MHz (Ω) | 419.8 | 434.1 | 450.2 | 371.0 | 375.0 |
| bw_a / bw_b, transistors (MHz) | 8.52 / 6.38 | 7.05 / 5.30 | 6.62 / 4.96 | 10.60 / 7.89 | 11.87 / 8.54 |
| model_err_a_db / model_err_b_db (dB) | 0.83 / 0.17 | 0.71 / 0.21 | 0.52 / 0.29 | 0.87 / 0.20 | 3.31 / 0.87 |
| model_err_a_deg / model_err_b_deg (°) | 2.4 / 3.3 | 2.9 / 3.5 | 2.6 / 3.9 | 2.1 / 2.2 | 6.7 / 2.6 |

model_err_a_db and the like are the worst errors of the model's transimpedance against the transistors' from 100 kHz to 1.5 times each range's bandwidth, at 16 tones a range run in Icarus. The project rows hold them within 1 dB and 10°. Range A at ss_cold_rc_low misses the magnitude row (−3.31 dB at 17.8 MHz, the top of its band), which signoff/pending lists, and the other corners are within 0.9 dB and 4°. With the two-pole fit that the model had before its zero, it was up to 2.1 dB above the transistors near the bandwidth, and a copy of the tt parameters with GBP × 0.7 failed all four rows (2.08 dB and 13.5° in range A, schematic). The model's transimpedance meets the transistors' at 3 MHz within 0.2 dB at every corner (row model_zt_b), and its ratio of range B to range A at 100 kHz is 6.02 to 6.03 dB (row model_range_ratio).

The fitted white input current, in, rose from about 18 to 37 to 49 pA/√Hz with the input common-mode hold, because the noise below 1 MHz rose (60 pA/√Hz at 100 kHz at tt against 25 before). That rise is taken to be the flicker noise of the hold's short injectors, which was not checked, and no row covers 100 kHz.

The model is the differential mode alone and has no common-mode path. It has no rx_cmfb, no rx_cmhold, no input common mode and no input pair, so it cannot show the common-mode loop's behaviour under large signals (the rows tone_cm and tone_cm_1mhz), and its response above about 20 MHz, where the output stage's poles lie, departs from the transistors'.

The long records run on the model with `make model-thd` and `make model-noise`, and are kept in doc/records/ with their command. Each prints its anchor beside the transistors first:

| Record | Anchor, model | Anchor, transistors | Result |
|---|---|---|---|
| Distortion against output amplitude, range A, 3 MHz (doc/records/model_thd_tt.md) | −74.2 dBc at 1.0 Vpp | thd_a −52.5 dBc | −98.3 dBc at 0.25 Vpp to −66.1 dBc at 1.6 Vpp; 22 dB better than the transistors at 1.0 Vpp |
| Noise spectrum, range B, 100 kHz to 20 MHz (doc/records/model_noise_tt.md) | 43.3, 105.0 and 538 pA/√Hz at 0.1, 3 and 20 MHz | .noise 60.4, 105.1 and 532 pA/√Hz | within 0.1 dB of .noise from 3 to 20 MHz, 2.9 dB low at 100 kHz where the transistors' flicker noise shows |

Both records are at tt, from the model bench's parameters of the run above, with `make model-thd model-noise MODEL_RUN=build/signoff/sahel_echo/spec/model/tt THD_RUN=build/signoff/sahel_echo/spec/thd/tt`; the transistors' thd_a is from the thd bench of the same run. The model holds the output stage's distortion and not the input pair's, so its THD record is a lower bound on the transistors' (the design note "Real-number model of the channel").

## Curves

![Transimpedance against frequency](zt_frequency.png)

The closed-loop transimpedance from inp to the differential output, from the ac bench at tt (`signoff sim signoff/sahel_echo.toml ac --corner tt`, rx_fc and rx_out extracted) as solid lines, and the model's frequency-domain transimpedance with the parameters of the model bench at tt as dashed lines. The element's series resonance at 3.5 MHz shows in both.

![Input-referred noise of range B](noise_spectrum.png)

The input-referred current noise of range B, from .noise of the noise bench at tt (`signoff sim signoff/sahel_echo.toml noise --corner tt`, rx_fc and rx_out extracted), the model's fitted density, and the points of the model's time-domain record (`make model-noise`).

![Pulse-echo burst at tt](echo_tt.png)

The pulse-echo burst, an eight-cycle 3.5 MHz burst of about 0.5 mA in the motional branch, from the echo bench at tt. The grey trace is the motional current times the range's transimpedance.

![rx_fc layout](rx_fc_layout.png) ![rx_out layout](rx_out_layout.png)

The drawn rx_fc and rx_out, from `make layout-plots`.

![Time-gain chain at tt](tgc_tt.png)

The time-gain chain's gain after the stage at every code at 3 MHz in both ranges, against the code map of 1 dB taps and 6.02 dB legs (tgc_gain at tt), and tgc_out through the sequencer-driven ramp: a jump from code 35 to 0, a retrigger to code 26 and a ramp to 35 at 1 µs a step with the tone set for 1.0 Vpp at code 35, then the same ramp silent (tgc_ramp at tt).

The plots are made from the runs at tt of the run above by `make datasheet-plots AC_RUN=build/signoff/sahel_echo/spec/ac/tt NOISE_RUN=build/signoff/sahel_echo/spec/noise/tt MODEL_RUN=build/signoff/sahel_echo/spec/model/tt` (scripts/plot_datasheet.py) and scripts/plot_echo.py on build/signoff/sahel_echo/spec/echo/tt (the plot of `make echo`, echo_tt +0.70 and +0.66 dB), by `make tgc-plots` with TGC_GAIN_RUN and TGC_RAMP_RUN set to the same run's tgc_gain and tgc_ramp folders at tt (scripts/plot_tgc.py), and from the GDS by `make layout-plots` (scripts/plot_layout.py).

## What was not simulated

- The kit's MIM model has no bottom plate. Its substrate capacitance is estimated at 12.4 aF/µm² and 41 aF/µm of perimeter and added to the schematic blocks. The drawn blocks have it from extraction.
- The kit's res_high_po model has its voltage coefficients commented out, so the THD figures treat Rf as linear.
- ngspice devices are silent in a transient, so every noise figure comes from .noise at the operating point. The model's noise is fitted to it.
- rx_bias, rx_cmfb, rx_range, rx_cmhold, rx_atten and rx_pga are not drawn. Their figures use the schematic with estimated wire loads, and their area is an estimate.
- The sequencer runs as its SystemVerilog source in Icarus, not as gates, and its enables reach the drivers through ideal bridges with 0.3 ns edges. No timing of a synthesised sequencer was checked.
- The time-gain chain was not run at the crossings outside the five corners, nor from a supply ramp on its own, and the real-number model does not hold it.
- Extraction is of capacitance only, with no resistance and no inductance.
- Crossings of supply, temperature and passives outside the five corners were run once outside CI (the design note "Crossings of process, supply, temperature and passives"), on the design before the tail cascode. With the present design only the tone bench was run at ss, 1.62 V, 85 °C and ff, 1.62 V, 85 °C, both with low passives (tone_cm 20.9 and 16.0 mV, tone_cm_1mhz 18.2 and 13.5 mV), and the thd bench at the first of them (thd_a −48.3 dBc), with `--at`. Range A THD with fast transistors and low passives at 1.62, 1.7 and 1.8 V and 0, 27 and 85 °C is a row of CI (thd_a_ff_low_supply), and no other bench runs at those crossings.
- The overload run was made at tt, ss_cold and ff_cold only (the design note "Overload recovery in range B"). With the input common-mode hold it recovers to 10 mV in 0.11, 0.04 and 0.02 µs after the burst, against 1.66, 2.09 and 0.56 µs before (the design note "Range A distortion").

## Open items

These stand in signoff/pending with their figures:

- model_err_a_db: 3.31 dB at ss_cold_rc_low, at the top of range A's band, against 1 dB.
- tgc_range: 34.90 to 34.92 dB at ss_hot, ss_cold and ss_cold_rc_low against 35 dB (35.05 dB at tt, row tgc_range_tt met).
- noise_b_stretch: 119.0 pA/√Hz at ss_hot against the stretch limit of 100.
- bw_b_stretch: 4.96 MHz at ss_hot against the stretch limit of 5.
- Idle power at ff_cold: 25.6 mW against the 25 mW goal.
- The res_high_po voltage coefficient, which the kit leaves out.
- rx_range, rx_cmfb, rx_bias, rx_cmhold, rx_atten and rx_pga, which are not drawn yet.
- The sequencer's OpenROAD flow with its slack at the slow and fast corners.
