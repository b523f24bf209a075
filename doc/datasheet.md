# sahel-echo datasheet

sahel-echo is a fully differential transimpedance receiver for one element of a capacitive micromachined ultrasonic transducer (CMUT) array in SKY130. It takes the element current on inp, with an identical dummy element on inn, and gives a differential voltage of 200 Ω (range A) or 400 Ω (range B) times that current, at least 5 MHz wide with the element's full 915 pF on the summing node. The amplifier is a PMOS-input folded cascode (rx_fc) driving a class-AB output stage with floating-transistor quiescent control and Miller compensation with nulling resistors (rx_out). A continuous-time common-mode loop (rx_cmfb) holds both outputs at vcm, an input common-mode hold (rx_cmhold) takes the common-mode half of the element current at the summing nodes, the range network (rx_range) holds Rf ∥ Cr for each range and the range A switches, and rx_bias makes the cascode bias from one bench current.

Every transistor figure here comes from ngspice with rx_fc and rx_out extracted from their layouts by Magic (capacitance only) and rx_bias, rx_cmfb, rx_range and rx_cmhold as schematics with their junction areas, estimated wire loads and MIM bottom plates. The run is named beside each figure.

## Conditions and ports

| Condition | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | 0 to 85 °C |
| Bias current into ibias | 50 µA |
| vcm | 0.7 V, gate load only |
| Element | C0 831.88 pF, R0 207 Ω, L0 28.2 µH, C1 73.30 pF, 10 pF of wiring (series resonance 3.50 MHz) |
| Output load | 5 pF per side |

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 50 µA bias current sunk into rx_bias |
| vcm | input | 0.7 V output common-mode reference |
| inp, inn | analog | summing nodes, element on inp, dummy element on inn |
| outp, outn | analog | differential output, common mode at vcm |
| range | digital, static | low selects range A (200 Ω), high selects range B (400 Ω) |

The five corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C, res and cap high), ss_hot (1.62 V, 85 °C, high), ff_cold (1.98 V, 0 °C, low) and ss_cold_rc_low (1.62 V, 0 °C, low).

## Performance

The table is printed by `python3 scripts/datasheet_rows.py build/signoff/sahel_echo/spec/values.csv signoff/sahel_echo.limits.toml signoff/sahel_echo.toml` from the run `signoff run signoff/sahel_echo.toml` within `.ci/run` of 2026-12-25 on a clean clone of the project. "Extracted" means rx_fc and rx_out extracted and the other blocks schematic. The worst figure is the one nearest its limit over the five corners, or over the 30 mismatch samples at ss_cold, and the rows with a single corner hold only there.

| Row | Limit | tt | Worst (where) | Met | Source | Bench |
|---|---|---|---|---|---|---|
| bw_a | ≥ 5 MHz | 8.496 MHz | 6.638 MHz (ss_hot) | yes | extracted | ac |
| bw_b | ≥ 4 MHz | 6.512 MHz | 5.079 MHz (ss_hot) | yes | extracted | ac |
| bw_b_stretch | ≥ 5 MHz | 6.512 MHz | 5.079 MHz (ss_hot) | yes (stretch) | extracted | ac |
| noise_b | ≤ 150 pA/rtHz | 91.1 pA/rtHz | 107.5 pA/rtHz (ss_hot) | yes | extracted | noise |
| noise_b_stretch | ≤ 100 pA/rtHz | 91.1 pA/rtHz | 107.5 pA/rtHz (ss_hot) | no (stretch) | extracted | noise |
| pm_dm_a | ≥ 50 deg | 72.94 deg | 53.94 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_dm_b | ≥ 50 deg | 71.16 deg | 55.26 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_cm_a | ≥ 50 deg | 68.27 deg | 51.24 deg (ss_cold_rc_low) | yes | extracted | loop |
| pm_cm_b | ≥ 50 deg | 73.11 deg | 62.86 deg (ss_cold_rc_low) | yes | extracted | loop |
| thd_a | ≤ -45 dBc | -46.58 dBc | -45.83 dBc (ss_cold_rc_low) | yes | extracted | thd |
| mc_vocm | -50 to 50 mV |  | -31.57 mV (ss_cold sample 14) | yes | extracted | mismatch |
| mc_vod | -10 to 10 mV |  | 1.574 mV (ss_cold sample 26) | yes | extracted | mismatch |
| power | ≤ 28 mW | 16.36 mW | 16.36 mW (tt) | yes | extracted | power |
| echo_tt | -1.5 to 1.5 dB | 0.3267 dB | 0.3267 dB (tt) | yes | extracted | echo |
| echo | -3 to 3 dB | 0.3267 dB | 1.162 dB (ss_hot) | yes | extracted | echo |
| startup | ≤ 10 us | 2.58 us | 5.992 us (ff_cold) | yes | extracted | startup |
| model_zt_b | -1 to 1 dB | -0.000199 dB | 0.295 dB (ss_hot) | yes | model against extracted | model |
| op_settle_ac | ≤ 1 mV | 1.98e-05 mV | 6.05e-05 mV (ff_cold) | yes | extracted | ac |
| op_settle_noise | ≤ 1 mV | 2e-05 mV | 6.05e-05 mV (ff_cold) | yes | extracted | noise |
| op_settle_loop | ≤ 1 mV | 2.01e-05 mV | 6.02e-05 mV (ff_cold) | yes | extracted | loop |
| range_ron | ≤ 10 ohm |  | 1.321 ohm (ss_cold) | yes | schematic, switch alone | range_ron |
| model_range_ratio | 5.72 to 6.32 dB | 6.026 dB | 6.026 dB (tt) | yes | model against extracted | model |

The rows model_err_a_db, model_err_b_db, model_err_a_deg and model_err_b_deg were added after that run, so they are not in the table. Their figures on the schematic are in the section on the real-number model.

The startup bench's ramp and preset cases settle in 2.58 and 3.97 µs at tt, 5.94 and 4.97 µs at ss_cold, 3.65 and 4.73 µs at ss_hot, 2.34 and 5.99 µs at ff_cold, and 3.48 and 3.78 µs at ss_cold_rc_low. Before the sense bypass in rx_cmfb, the ramp case at ss_cold ended in a rail-to-rail common-mode limit cycle and read the whole 18 µs after the start (the design note "Common-mode loop on the extracted core"). The other figures of the same run at tt are a low-frequency transimpedance of 199.7 Ω and 399.6 Ω, an amplifier GBP of 73.7 and 77.7 MHz at 1 MHz (ac) in ranges A and B, and differential loop crossovers of 13.2 and 8.5 MHz and common-mode crossovers of 3.5 and 3.9 MHz (loop).

## Idle power

From the startup bench of the same run: the supply current after the preset start, with the 50 µA reference, times the supply.

| Corner | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low |
|---|---|---|---|---|---|
| Idle current | 9.09 mA | 6.17 mA | 7.86 mA | 18.87 mA | 6.22 mA |
| Idle power | 16.4 mW | 10.0 mW | 12.7 mW | 37.4 mW | 10.1 mW |

The specification sets power at typical only. The idle current follows the pfet corner through the wide floating pfets of the class-AB control, so ff_cold draws more than twice the typical power.

## Area

| Block | Area | Source | MIM plates |
|---|---|---|---|
| rx_fc | 22254 µm² | lvs of the drawn layout | none |
| rx_out | 48920 µm² | lvs of the drawn layout | 9792 µm² |
| rx_range | 140549 µm², estimate | schematic | 109478 µm² |
| rx_cmfb | 38335 µm², estimate | schematic | 34225 µm² |
| rx_bias | 4542 µm², estimate | schematic | 2600 µm² |
| Channel | 254600 µm² (0.255 mm²), 183426 µm² of it estimated | | 156095 µm² |

The drawn areas are from `signoff run signoff/rx_fc.toml` and `signoff run signoff/rx_out.toml`. The estimates are printed by `python3 scripts/area_estimate.py rx_bias rx_cmfb rx_range`. Each MIM plate takes 1 µm of margin on every side, each resistor 2.5 µm at each end and 0.5 µm at each side, and each transistor finger its width plus 0.6 µm by its length plus 0.35 µm, and the resistors and transistors then take a routing factor of 1.57. That factor is the one that the same footprints need to meet the lvs areas of the drawn rx_fc (1.55) and rx_out (1.58). The MIM plates are 0.156 mm², and 0.146 mm² of them lie in the three blocks that are not drawn, so the drawn area covers less than a third of the channel.

## The real-number model

model/rx_channel.sv is the channel for chip-level simulation in Icarus (`iverilog -g2012`, real ports). Its ports are i_in (element current into inp, A), v_drive (voltage at the foot of the motional branch, V), range_b, outp and outn (V). Its parameters are written by the model bench at each corner from block simulations, never from the closed-loop transimpedance (the design note "Real-number model of the channel"):

The amplifier is A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) with p1 = 2π·GBP/A0. A0, GBP, p2 and z come from the amplifier opened at the pair gates with the channel's loads (benches/model_channel.sp): the pair gates are driven 1 V apart through the 0 V sources that join them to the summing nodes, both summing nodes are held at ac ground by 1 F, and the outputs drive the range network, the rx_cmfb sense and the 5 pF loads with the common-mode loop closed. The gain vod / (v(gp) − v(gn)) is fitted from 1 kHz to 30 MHz by least squares in log magnitude and phase.

The table below is from `signoff sim signoff/sahel_echo.toml model`, with rx_fc and rx_out extracted, before the amplifier had its zero. Its GBP and second pole are a two-pole fit of the same loaded gain from 1 kHz to 100 MHz, which the model no longer uses, and the worst error of that fit is given. The current fit's parameters on the schematic follow the table. k2 and k3 are the output stage's at 3 MHz and 1 Vpp in range A. The range change is the settling of the network current to 1% after a step of the range pin, divided by ln 100.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low |
|---|---|---|---|---|---|
| A0, range A / B | 673 / 806 | 829 / 1087 | 945 / 1211 | 874 / 943 | 671 / 919 |
| GBP, range A / B (MHz) | 90.6 / 96.7 | 85.4 / 93.6 | 75.2 / 81.5 | 99.2 / 101.5 | 88.5 / 98.6 |
| Second pole, range A / B (MHz) | 69.6 / 87.8 | 44.6 / 55.2 | 47.1 / 58.4 | 156.9 / 203.4 | 51.2 / 61.3 |
| Worst fit error, range B (dB, °) | 4.8, 42 | 4.6, 40 | 5.0, 44 | 5.1, 38 | 3.3, 38 |
| Rf, range A / B (Ω) | 200.0 / 400.1 | 224.8 / 449.5 | 233.5 / 467.0 | 169.5 / 339.1 | 169.4 / 338.8 |
| Cr, range A / B (pF) | 109.6 / 69.6 | 122.3 / 77.7 | 122.3 / 77.7 | 97.5 / 61.9 | 97.3 / 61.9 |
| Summing-node shunt, range A / B (pF) | 41.2 / 15.3 | 41.0 / 16.0 | 41.2 / 16.0 | 39.6 / 14.5 | 41.0 / 16.0 |
| k2 (1/V), k3 (1/V²), at 3 MHz | -0.047, 0.150 | 0.115, 0.005 | 0.014, 0.074 | -0.127, -0.056 | 0.201, 0.076 |
| Output limits (V) | 0.001 to 1.749 | 0.001 to 1.604 | 0.001 to 1.588 | 0.001 to 1.827 | 0.002 to 1.600 |
| Range change, A to B / B to A (ns) | 3.7 / 10.3 | 4.0 / 11.7 | 4.7 / 11.5 | 3.0 / 45.3 | 3.9 / 11.3 |
| en (nV/√Hz), in (pA/√Hz) | 4.16, 17.9 | 3.89, 16.5 | 4.97, 17.5 | 3.96, 20.0 | 3.86, 19.2 |
| zt_b_delta_db (dB) | -0.00 | +0.18 | +0.29 | -0.10 | -0.07 |
| zt_ratio_db (dB) | 6.026 | 6.022 | 6.023 | 6.025 | 6.022 |
| Transistors, range B at 3 MHz (Ω) | 418.3 | 435.6 | 452.3 | 371.6 | 373.9 |

The amplifier with its zero, from `signoff sim signoff/sahel_echo.toml model --corner CORNER --schematic`, every block schematic, and the model against the transistors of the same run:

| Parameter | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low |
|---|---|---|---|---|---|
| A0, range A / B | 680 / 814 | 840 / 1101 | 957 / 1226 | 881 / 951 | 677 / 927 |
| GBP, range A / B (MHz) | 79.3 / 83.3 | 75.9 / 81.3 | 66.0 / 70.0 | 87.7 / 89.7 | 84.8 / 93.3 |
| Second pole, range A / B (MHz) | 9.15 / 11.97 | 5.11 / 7.32 | 5.86 / 8.09 | 18.78 / 21.49 | 3.75 / 6.11 |
| Zero, range A / B (MHz) | 6.21 / 7.42 | 3.68 / 4.70 | 3.98 / 4.92 | 11.65 / 12.63 | 3.35 / 5.14 |
| zt_b_delta_db (dB) | −0.14 | −0.24 | −0.27 | −0.04 | −0.12 |
| bw_a / bw_b, transistors (MHz) | 8.47 / 6.53 | 7.00 / 5.39 | 6.58 / 5.07 | 10.44 / 8.07 | 12.17 / 8.87 |
| model_err_a_db / model_err_b_db (dB) | 0.30 / 0.28 | 0.38 / 0.26 | 0.22 / 0.28 | 0.19 / 0.18 | 2.82 / 0.67 |
| model_err_a_deg / model_err_b_deg (°) | 2.1 / 3.1 | 1.8 / 3.4 | 2.3 / 3.8 | 1.5 / 1.8 | 2.6 / 2.5 |

model_err_a_db and the like are the worst errors of the model's transimpedance against the transistors' from 100 kHz to 1.5 times each range's bandwidth, at 16 tones a range run in Icarus. The project rows hold them within 1 dB and 10°. Range A at ss_cold_rc_low misses the magnitude row (−2.82 dB at 18.3 MHz, the top of its band), and the other corners are within 0.4 dB and 4°. With the two-pole fit the model had been up to 2.1 dB above the transistors near the bandwidth. At tt with rx_fc and rx_out extracted the bench gives 0.44 dB and 2.1° in range A and 0.30 dB and 3.5° in range B, with zt_b_delta_db −0.17 dB. The other corners were not run extracted with the zero. A copy of the tt parameters with GBP × 0.7 fails all four rows (2.08 dB and 13.5° in range A, on the schematic). The model's transimpedance meets the transistors' at 3 MHz within 0.3 dB at every corner (row model_zt_b), and its ratio of range B to range A at 100 kHz is 6.02 to 6.03 dB (row model_range_ratio).

The model is the differential mode alone and has no common-mode path. It has no rx_cmfb, no input common mode and no input pair, so it cannot show the common-mode loop's behaviour under large signals (the rows tone_cm and tone_cm_1mhz), and its response above about 20 MHz, where the output stage's poles lie, departs from the transistors'.

The long records run on the model with `make model-thd` and `make model-noise`, and are kept in doc/records/ with their command. Each prints its anchor beside the transistors first:

| Record | Anchor, model | Anchor, transistors | Result |
|---|---|---|---|
| Distortion against output amplitude, range A, 3 MHz (doc/records/model_thd_tt.md) | −53.7 dBc at 1.0 Vpp | thd_a −46.6 dBc | −77.5 dBc at 0.25 Vpp to −46.0 dBc at 1.6 Vpp; 7 dB better than the transistors at 1.0 Vpp |
| Noise spectrum, range B, 100 kHz to 20 MHz (doc/records/model_noise_tt.md) | 20.5, 88.7 and 483 pA/√Hz at 0.1, 3 and 20 MHz | .noise 25.0, 91.1 and 480 pA/√Hz | within 0.3 dB of .noise from 3 to 20 MHz, 1.7 dB low at 100 kHz where the transistors' flicker noise shows |

Both records are at tt, from the model bench's parameters of the run above; the transistors' thd_a is from `signoff sim signoff/sahel_echo.toml thd --corner tt`, run before the sense bypass. The model holds the output stage's distortion and not the input pair's, so its THD record is a lower bound on the transistors' (the design note "Real-number model of the channel").

## Curves

![Transimpedance against frequency](zt_frequency.png)

The closed-loop transimpedance from inp to the differential output, from the ac bench at tt (`signoff sim signoff/sahel_echo.toml ac --corner tt`, rx_fc and rx_out extracted) as solid lines, and the model's frequency-domain transimpedance with the parameters of the model bench at tt as dashed lines. The dashed lines are from the two-pole fit that the model had before its zero, and the plot has not been made again since. The element's series resonance at 3.5 MHz shows in both.

![Input-referred noise of range B](noise_spectrum.png)

The input-referred current noise of range B, from .noise of the noise bench at tt (`signoff sim signoff/sahel_echo.toml noise --corner tt`, rx_fc and rx_out extracted), the model's fitted density, and the points of the model's time-domain record (`make model-noise`).

![Pulse-echo burst at tt](echo_tt.png)

The pulse-echo burst, an eight-cycle 3.5 MHz burst of about 0.5 mA in the motional branch, from the echo bench at tt. The grey trace is the motional current times the range's transimpedance.

![rx_fc layout](rx_fc_layout.png) ![rx_out layout](rx_out_layout.png)

The drawn rx_fc and rx_out, from `make layout-plots`.

The plots are made by `make datasheet-plots` (scripts/plot_datasheet.py), `make echo` (scripts/plot_echo.py, `signoff sim signoff/sahel_echo.toml echo --corner tt`, echo_tt +0.33 and +0.32 dB) and `make layout-plots` (scripts/plot_layout.py).

## What was not simulated

- The kit's MIM model has no bottom plate. Its substrate capacitance is estimated at 12.4 aF/µm² and 41 aF/µm of perimeter and added to the schematic blocks. The drawn blocks have it from extraction.
- The kit's res_high_po model has its voltage coefficients commented out, so the THD figures treat Rf as linear.
- ngspice devices are silent in a transient, so every noise figure comes from .noise at the operating point. The model's noise is fitted to it.
- rx_bias, rx_cmfb, rx_range and rx_cmhold are not drawn. Their figures use the schematic with estimated wire loads, and their area is an estimate.
- Extraction is of capacitance only, with no resistance and no inductance.
- Crossings of supply, temperature and passives outside the five corners were run once outside CI (the design note "Crossings of process, supply, temperature and passives").
- The overload run was made at tt, ss_cold and ff_cold only (the design note "Overload recovery in range B"). It recovers to 10 mV in 1.66, 2.09 and 0.56 µs after the burst.

## Open items

These stand in signoff/pending with their figures:

- noise_b_stretch: 107.5 pA/√Hz at ss_hot against the stretch limit of 100.
- thd_a at the crossing ss, 1.62 V, 85 °C with low passives: −44.9 dBc against −45 on the extracted core, outside the locked corners.
- The res_high_po voltage coefficient, which the kit leaves out.
