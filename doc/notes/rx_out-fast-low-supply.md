# Range A distortion with fast transistors below 1.98 V

With the four pfets of the rx_out bias loop at l = 0.16 um, range A THD met −45 dBc at the five corners (worst −47.19 dBc at ff_cold) but missed it with fast transistors at a lower supply. The thd bench gave −42.93 dBc at ff, 1.62 V, 0 °C with low passives (rx_fc and rx_out extracted), and −43.74 dBc with every block as its schematic. The third harmonic set the figure (about −43.4 dBc against −51.0 dBc for the second, read from the bench's record by a scratch script). The five corners pair fast transistors with 1.98 V alone, so no row saw the case. Row thd_a_ff_low_supply now holds it at 1.62, 1.7 and 1.8 V and at 0, 27 and 85 °C with fast transistors and low passives.

## Cause

The fast corner's threshold falls steeply with the drain voltage of a short pfet. One finger of the output pfet (27.4 um) at ff, 0 °C and a fixed source-gate voltage of 0.675 V, with its drain moved over the THD swing from 0.45 to 0.95 V at a 1.62 V supply, carries the following (a plain ngspice sweep of the kit's model, scaled to the 292 fingers):

| Length | Current at 0.45 V | Current at 0.95 V | Ratio |
|---|---|---|---|
| 0.15 um | 18.2 mA | 4.39 mA | 4.2 |
| 0.16 um | 4.57 mA | 1.50 mA | 3.0 |
| 0.17 um | 1.52 mA | 0.69 mA | 2.2 |
| 0.18 um | 0.69 mA | 0.39 mA | 1.8 |

The output pfet's current therefore follows the output voltage itself, which gives odd-order distortion that the loop gain left at 3 MHz does not remove. The same shift makes the quiescent current follow vdd, because the output and floating pfets work at drain voltages that follow vdd while their diode replicas do not. At ff the quiescent current per side was 2.83 mA at 1.62 V against 4.81 mA at 1.98 V (iq bench, schematic), so the stage ran further towards class B at the low supply, where the drain dependence hurt most.

## Fix

The four pfets of the loop (the output pfets, the floating pfets and their two replicas) are now l = 0.17 um, with the same widths and finger counts. A longer output pfet alone fixed the fast case, and moving the floating pfet and its replica with it won back most of the distortion that the longer output pfet cost at ss_cold_rc_low.

## Attempts

Schematic runs with `signoff sim` on scratch copies of the cells (the wider rows keep the junction areas of the narrower devices): iq per side from the rx_out configuration's iq bench, THD from the thd bench at ff, 1.62 V, 0 °C (low passives) and at ss_cold_rc_low, and pm_dm_a from the loop bench at ss_cold_rc_low.

| Change | iq at ss_cold, ff 1.62 V, ff 1.98 V | THD, ff 1.62 V 0 °C | THD, ss_cold_rc_low | pm_dm_a, ss_cold_rc_low |
|---|---|---|---|---|
| none (l = 0.16 um) | 2.19, 2.83, 4.81 mA | −43.74 dBc | −48.67 dBc | 55.7° |
| nrep_out 28 um in place of 34 um | 2.54, 3.24, 5.27 mA | −47.93 dBc | not run | not run |
| output pfet and its replica at l = 0.18 um | 2.11, 2.65, 3.74 mA | −47.92 dBc | −45.82 dBc | 53.7° |
| the same, 9000 and 180 um wide | 2.12, 2.66, 3.76 mA | −48.04 dBc | −46.05 dBc | 52.2° |
| the same at 8000 and 160 um, nrep_out 31 um | 2.26, 2.84, 3.97 mA | −46.53 dBc | −43.92 dBc | 54.9° |
| all four loop pfets at l = 0.18 um | 2.12, 2.66, 3.60 mA | −48.70 dBc | −47.00 dBc | 53.6° |
| output pfet and its replica at l = 0.175 um | 2.13, 2.66, 3.78 mA | −48.64 dBc | −46.88 dBc | not run |
| output pfet and its replica at l = 0.17 um | 2.15, 2.70, 3.99 mA | −48.99 dBc | −47.83 dBc | 54.9° |
| the same, 8800 and 176 um wide | 2.15, 2.70, 4.01 mA | −48.47 dBc | −48.01 dBc | not run |
| all four loop pfets at l = 0.17 um (kept) | 2.16, 2.71, 3.85 mA | −48.86 dBc | −48.51 dBc | 54.9° |

A narrower nrep_out raises the quiescent current at every corner. It mends the fast case but takes ff_cold to 5.27 mA against the 5.3 mA limit of iq_out, and the extra current lowers op at ss_cold, which costs distortion there (the row with nrep_out 31 um). Lengthening the output pfet raises its source-gate voltage at ss_cold and squeezes the floating pair there, so ss_cold_rc_low loses distortion as the length grows. At l = 0.18 um for all four pfets vbabp was 0.10 V at ss_cold, at the knee of the replica sink. At l = 0.17 um it is 0.146 V against the sink's 87 mV saturation voltage, and the floating pair keeps 0.159 V (0.193 and 0.186 V at l = 0.16 um).

The kept design on the schematic gives −48.0 to −48.9 dBc at ff for 1.62, 1.7 and 1.8 V at 0 °C, for 1.62 V at 27 °C and for 1.62 and 1.7 V at 85 °C, and −48.46 dBc at ff_cold. The floating pfet carries 11 % of the control current at ss_cold, 19 % at tt and 32 % at ff_cold, against 12, 24 and 50 % before.

## Extracted

The left column comes from a scratch copy of the project with the l = 0.16 um cell and its own layout (`signoff sim` of the thd bench, rx_fc and rx_out extracted) for the THD rows, and from `signoff run signoff/sahel_echo.toml` of 2026-12-25 for the rest. The right column comes from `signoff run signoff/sahel_echo.toml` of 2026-12-26 on the kept design, whose rx_out passes DRC and LVS in `signoff run signoff/rx_out.toml` with an unchanged area of 55118 um2.

| Row | l = 0.16 um | l = 0.17 um |
|---|---|---|
| thd_a_ff_low_supply, worst of the nine crossings | −42.86 dBc (1.7 V, 0 °C) | −47.12 dBc (1.62 V, 85 °C) |
| thd_a_ff_low_supply at 1.62 V, 0 °C | −42.93 dBc | −48.03 dBc |
| thd_a_ff_low_supply crossings missed | 6 of 9 | none |
| thd_a at ff_cold | −47.19 dBc | −47.56 dBc |
| thd_a at ss_cold_rc_low | −48.04 dBc | −48.16 dBc |
| tgc_thd at ss_cold_rc_low (code 17) | −45.68 dBc | −45.25 dBc |
| pm_dm_a, pm_dm_b at ss_cold_rc_low | 53.6°, 55.2° | 52.8°, 54.8° |
| noise_b at ss_hot | 119.0 pA/√Hz | 119.0 pA/√Hz |
| power at tt | 20.25 mW | 19.61 mW |
| idle power at ff_cold (startup bench) | 29.4 mW | 25.6 mW |
| iq_out over the five corners | 2.18 to 4.82 mA | 2.15 to 3.86 mA |
| model_err_a_db at ss_cold_rc_low (listed miss) | 3.07 dB | 3.31 dB |

tgc_thd keeps 0.25 dB at ss_cold_rc_low, the least margin of the rows that this change moved. model_err_a_db at ss_cold_rc_low was already a listed miss and moved 0.24 dB further from its limit.

## Model agreement at ff_cold

The first full run of the kept design gave model_err_a_deg 10.76° at ff_cold against 10°, where the l = 0.16 um design had 5.3°.

Before the cause was found, the error was taken for a property of the design, and these schematic variants were run with the old bench (model bench at ff_cold, tgc_thd at ss_cold_rc_low, thd at ff, 1.62 V, 0 °C). None of the others was kept.

| Variant | model_err_a_deg, ff_cold | tgc_thd, ss_cold_rc_low | THD, ff 1.62 V 0 °C |
|---|---|---|---|
| l = 0.16 um (as before) | 5.1° | not run | −43.74 dBc |
| all four at l = 0.17 um (the design kept) | 10.2° | −45.62 dBc | −48.86 dBc |
| output pfet and replica at 0.17 um, floating pfet and replica at 0.16 um | 1.9° | −45.00 dBc | −48.99 dBc |
| the same with the floating pfet and replica at 4400 and 1222 um, 0.16 um | 9.7° | −44.80 dBc | not run |
| output pfet and replica at 0.165 um, the others at 0.16 um | 7.7° | −45.77 dBc | not run |
| output pfet and replica at 0.17 um, floating pfet and replica at 0.165 um | 10.0° | not run | −48.92 dBc |
| all at 0.17 um, floating pfet and replica at 4000 and 1111 um | 10.4° | −45.54 dBc | −48.74 dBc |
| all at 0.17 um, floating pfet and replica at 4400 and 1222 um | 10.6° | −45.46 dBc | −48.64 dBc |
| all at 0.17 um, prep_float 800 um | 9.1° | −46.72 dBc | −47.84 dBc |
| all at 0.17 um, prep_float 700 um | 8.3° | −46.85 dBc | −47.06 dBc |
| all at 0.17 um, prep_float 600 um | 7.7° | −46.67 dBc | −46.29 dBc |
| output pfet and replica at 0.165 um, prep_float 800 um | 7.2° | −46.62 dBc | −45.26 dBc |
| output pfet and replica at 0.165 um, prep_float 700 um | 6.6° | −46.45 dBc | −44.68 dBc |
| all at 0.17 um, nrep_out 32 um | 10.0° | not run | −49.64 dBc |
| all at 0.17 um, nrep_out 35 um | 10.5° | not run | −48.27 dBc |

The error followed no size smoothly (1.9° and 10.0° for floating pfets 5 nm apart), as a wrong operating point would.

The model bench measured the amplifier's loaded gain with 1 F from each summing node to ground. At ff_cold, and only there, gmin and source stepping failed, and ngspice's transient fallback, which cannot charge 1 F, left inp at 0.02 V instead of 0.71 V, so the gain and its fit came from the wrong operating point (an `op` of benches/model_channel.sp with and without the 1 F, ff_cold, schematic). Putting the measured gain, the amplifier's output impedance, the pair's gate admittance or the measured feedback network into the model's equations did not remove the error, so it lay in the gain measurement itself.

Each summing node is now held by a source set from an `op` of the closed channel, behind 1 mΩ for the gain run and 1 PΩ for the closed loop, so the hold carries no dc current. The operating point then converges without the fallback at all five corners, and model_err_a_deg at ff_cold is 2.10° (model_err_a_db 0.87 dB there). The other corners' figures are unchanged to the last digit printed.
