# Crossings of process, supply, temperature and passives

The five corners pair slow transistors with a low supply and fast ones with a high supply. The crossings below take the other pairings, and the cases where the passives move against the transistors. Each was run on the schematic with `signoff sim signoff/sahel_echo.toml BENCH --schematic` and the corner options given, for the ac, noise, loop and thd benches, outside CI.

| Case | Options |
|---|---|
| ss, 1.62 V, 85 °C, res and cap low | `--corner ss_cold_rc_low --at temp=85` |
| ff, 1.62 V, 85 °C, res and cap low | `--corner ff_cold --at temp=85 --at vdd=1.62` |
| ss, 1.98 V, 0 °C, res and cap high | `--corner ss_cold --at vdd=1.98` |
| ss, 1.98 V, 85 °C, res and cap high | `--corner ss_hot --at vdd=1.98` |

## Schematic

The figures below are from the design with the 3.3 k cmfb lag leg (the design note "Common-mode loop on the extracted core"); an earlier run with the 3.0 k leg gave common-mode margins 1° to 7° lower (pm_cm_a 57.5° and pm_cm_b 64.8° in the first case) and the other figures within 0.5° and 0.4 dB.

| Row (limit) | ss 1.62 V 85 °C low | ff 1.62 V 85 °C low | ss 1.98 V 0 °C high | ss 1.98 V 85 °C high |
|---|---|---|---|---|
| bw_a (≥ 5 MHz) | 11.1 MHz | 9.76 MHz | 6.69 MHz | 6.36 MHz |
| bw_b (≥ 4 MHz) | 8.19 MHz | 7.38 MHz | 5.27 MHz | 5.00 MHz |
| noise_b (≤ 150 pA/√Hz) | 106.1 | 115.5 | 80.4 | 101.9 |
| pm_dm_a (≥ 50°) | 57.0° | 61.7° | 67.6° | 78.7° |
| pm_dm_b (≥ 50°) | 56.6° | 57.4° | 88.9° | 86.9° |
| pm_cm_a (≥ 50°) | 61.6° | 68.6° | 70.9° | 71.5° |
| pm_cm_b (≥ 50°) | 66.5° | 72.2° | 75.3° | 75.4° |
| thd_a (≤ −45 dBc) | −46.2 dBc | −48.3 dBc | −51.9 dBc | −53.5 dBc |
| op_settle, largest (≤ 1 mV) | 0.043 mV | 0.006 mV | 0.0002 mV | 0.065 mV |

Every binding row holds at the four crossings. The tightest are the differential margins and THD with low passives, as at ss_cold_rc_low itself, and range B bandwidth with high passives at 85 °C, where Rf·C rises. Two stretch rows miss: noise_b_stretch (100 pA/√Hz) at three of the four crossings, worst 115.5 pA/√Hz at ff, 1.62 V, 85 °C, and bw_b_stretch (5 MHz) at ss, 1.98 V, 85 °C with 4.996 MHz.

## Extracted

The two crossings with low passives at 85 °C were run again with rx_fc and rx_out extracted (`signoff sim signoff/sahel_echo.toml BENCH` with the same options, no `--schematic`), on the final design.

| Row (limit) | ss 1.62 V 85 °C low | ff 1.62 V 85 °C low |
|---|---|---|
| bw_a, bw_b (≥ 5, ≥ 4 MHz) | 11.0, 8.09 MHz | 9.69, 7.28 MHz |
| noise_b (≤ 150 pA/√Hz) | 106.0 | 115.2 |
| pm_dm_a (≥ 50°) | 54.6° | 59.2° |
| pm_dm_b (≥ 50°) | 54.4° | 55.4° |
| pm_cm_a (≥ 50°) | 54.4° | 65.8° |
| pm_cm_b (≥ 50°) | 64.6° | 70.4° |
| thd_a (≤ −45 dBc) | −44.9 dBc | −45.6 dBc |

thd_a misses by 0.08 dB at ss, 1.62 V, 85 °C with low passives. The cause is the one found at ss_cold_rc_low: low Rf and Cr let the summing nodes' common mode swing most, and the common-mode loop carries that swing onto op and on, where the output stage mixes it into a second harmonic. The 3.0 k lag leg would give about 1.3 dB more there (as at ss_cold_rc_low, −47.1 against −45.8 dBc) but leaves pm_cm_a at 43.8° at ss_cold_rc_low, so the two rows cannot both be met by the lag leg alone (the design note "Common-mode loop on the extracted core"). The miss stands in signoff/pending as crossing_thd_hot_rc_low. The crossings at 1.98 V were not run extracted.

## Fast transistors below 1.98 V

The crossings above ran fast transistors below 1.98 V only at 85 °C. At 0 and 27 °C range A THD missed −45 dBc with the l = 0.16 um loop pfets of rx_out (−42.93 dBc at 1.62 V and 0 °C, extracted), which the design note "Range A distortion with fast transistors below 1.98 V" describes. The row thd_a_ff_low_supply now runs the thd bench in CI at ff_cold's process and passives with 1.62, 1.7 and 1.8 V and 0, 27 and 85 °C. The other benches were not run at those crossings.
