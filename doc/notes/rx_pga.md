# Programmable-gain amplifier

rx_pga is a two-stage, fully differential Miller amplifier closed around two tapped feedback strings. The ladder's current enters the summing nodes sump and sumn, the tap switch of the selected tap joins the string to its summing node, and the string runs from tgc_outn to sump and from tgc_outp to sumn. The transresistance from an output to tap j is 2R·10^((13 + 1.042 j)/20), built from res_high_po strips at w = 1.41 µm, the ladder's width: nine strips of l = 3.962 µm to tap 0 (8.93 R) and one strip per further tap, each length counting its head term.

The first stage is a PMOS pair (2 × 440/0.15 µm, 0.25 mA per side from a tail of 50 p_units) on its own forward-biased well, with PMOS cascodes in the same well. Its loads are l = 2 nfets in strong inversion whose gates sit on the 10 kΩ midpoint of the two first-stage outputs, so they are current sources for the differential signal and diodes for the common mode. The second stage is an nfet sink that copies the load (1.25 times its width) against a PMOS source that takes its whole current from the common-mode mirror. Each side has a 2.3 pF Miller capacitor with a 1.66 kΩ zero resistor.

The pair well (pw) sits about 0.2 V below the common source through 20 kΩ, and 15 kΩ more with a diode at the cascodes' density sets the cascode gate, so the pair keeps 0.25 to 0.34 V across it at every corner. One n_unit carries this chain.

The common-mode loop senses tgc_outp and tgc_outn through 40 kΩ each, passes the midpoint through a pole-zero lag (5.2 kΩ and 7.2 pF, about 0.9 and 4.3 MHz) and compares it with vcm in an nfet pair on 8 n_units. The vcm side drains into a PMOS diode that the two output sources mirror. The block mirrors vbp and vbn of rx_bias once each into local lines on their own diodes (pref and nref, each with a MIM to its rail), and every other device of the block takes its bias from those. Its tail's drain follows the input common mode and couples into its gate line through the overlap capacitance, so on the shared vbp the common-mode signal reached rx_fc's tail (see History).

Each tap has one nfet switch per side (50/0.15 µm, about 160 Ω at ss_cold with 0.7 V on its channel), and each tap's two switch gates are driven by two inverters from fine_j.

A MIM of about 0.26 pF from each output to its summing node advances the feedback's phase. The ladder's switches put about 2 pF on each summing node, which with the source resistance and the string makes a pole near the loop's crossover. The taps step by 1.042 dB at dc rather than 1.00 dB, because the loop's finite gain and that capacitor shorten each step at 3 MHz, most at tap 5 and on leg 0, and with exact taps the range from code 0 to 35 fell short of 35 dB.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| sump, sumn | analog | summing nodes, where the ladder's current and the tap switches meet |
| gp, gn | input | pair gates; gp = sump and gn = sumn in the channel |
| drvp, drvn | output | output devices' drains; drvp = tgc_outp and drvn = tgc_outn in the channel |
| tgc_outp, tgc_outn | analog | string ends, common-mode sense and the 2 pF loads |
| vcm | input | 0.7 V reference, gate load only |
| fine0 to fine5 | digital | tap j on while fine_j is high |
| vbp, vbn | bias | rx_bias lines, 10 µA per p_unit and n_unit |

## Pair, tail and the common-mode path

An nfet pair at 0.7 V of input common mode needs about 0.57 V of Vgs at 0.1 µA/µm at ss_cold and leaves its tail under 0.13 V, and at the density that keeps its gate capacitance small it leaves under 0.1 V. A PMOS pair at minimum length on a well 0.2 V below its source keeps its tail 0.12 V at ss_cold (0.10 V at ss_cold_rc_low) with the cascodes in place, and the pfet's lower flicker noise suits the 3 MHz band.

The input common mode follows the output common mode through the strings, and a rising input common mode squeezes the tail. The path through the pair is cut at the first-stage loads rather than at the tail: the loads are diodes for the common mode, so a change of pair current moves the output stage only through 1/gm of the loads. With the common-mode mirror's gate held at ac ground, this path alone reads −22.8 dB at tt and −11.2 dB at ss_cold at 1 kHz (the block's own scratch loop bench, not kept, tap 0 with 2.7 R, schematic). The full return ratio starts at 24 to 28 dB with a phase near 0°, so it has no ±180° crossing below crossover at any corner, and the gain-margin figure stays at the reader's ceiling. No tail cascode is needed for the path, and the tail cascode of rx_fc would not fit under the pair cascodes at 1.62 V.

## Figures

The figures below come from `signoff run signoff/sahel_echo.toml` of 2026-12-26 (the time-gain benches), with rx_fc and rx_out extracted and rx_atten and rx_pga as schematics in the channel.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low | Bench |
|---|---|---|---|---|---|---|---|
| Differential margin, least of codes 0, 6, 12, 18, 24, 30 and 35 by double injection (at code 0), ° | ≥ 50 | 60.6 | 67.3 | 64.7 | 56.1 | 50.6 | tgc_loop |
| Crossover at code 0, MHz | | 26.2 | 24.9 | 21.4 | 30.3 | 28.2 | tgc_loop |
| Common-mode margin, codes 24 and 35, ° | ≥ 50 | 78.9 | 79.9 | 82.4 | 75.8 | 71.7 | tgc_loop |
| Common-mode ±180° crossing below crossover | ≥ 20 dB | none | none | none | none | none | tgc_loop |
| Worst step against its design step at 3 MHz, dB | ≤ 0.25 tt, ≤ 0.4 | 0.197 | 0.166 | 0.177 | 0.199 | 0.181 | tgc_gain |
| Range, code 0 to 35 at 3 MHz, dB | ≥ 35 | 35.05 | 34.92 | 34.90 | 35.07 | 34.91 | tgc_gain |
| Gain at code 17 after the stage, dB | | +0.02 | +0.09 | +0.05 | −0.07 | +0.08 | tgc_gain |
| Chain bandwidth, range A / B, MHz | ≥ 5 / ≥ 4 | 8.03 / 6.19 | 6.50 / 5.07 | 6.09 / 4.72 | 10.16 / 7.74 | 11.50 / 8.44 | tgc_gain |
| Chain noise over the stage's, range A / B, dB | ≤ 1.2 / ≤ 0.5 | 0.90 / 0.28 | 0.91 / 0.31 | 0.78 / 0.26 | 1.05 / 0.32 | 1.11 / 0.34 | tgc_noise |
| THD at code 17 / 30 / 35, dBc | ≤ −45 | −52.7 / −64.8 / −69.3 | −46.9 / −61.2 / −67.5 | −51.9 / −62.7 / −66.5 | −47.5 / −68.0 / −72.3 | −45.2 / −57.2 / −62.9 | tgc_thd |

The input offset at codes 29 and 30 lies between −2.48 and +2.25 mV over the 30 samples at ss_cold (mismatch bench, limit 3 mV), and the largest pedestal across codes 28 to 31 on 10 samples there is 3.57 mV (tgc_glitch, limit 10 mV). rx_pga draws 1.15 mA at tt, 2.08 mW with rx_atten (power bench, limit 2.5 mW). THD at code 17 is the stage's own range A distortion at full scale, which the chain passes at unity gain.

The block was first designed alone in scratch decks that are not kept (2 R or 2.7 R bench sources with 100 fF on each summing node). There it gave a GBP of 171 MHz at tt and 138 MHz at ss_hot, 47.5 to 53.1 dB of open-loop gain at tap 5, and an amplifier input noise of 5.3 to 6.5 nV/√Hz at 3 MHz. Its tail kept 0.12 V at ss_cold and 0.10 V at ss_cold_rc_low.

## Open items

- The range from code 0 to 35 at 3 MHz is 34.90 to 34.92 dB at ss_hot, ss_cold and ss_cold_rc_low against 35 dB, which needs more loop gain at 3 MHz (see History).
- The tail keeps 0.12 V at ss_cold and 0.10 V at ss_cold_rc_low in the block bench, and the error pair's tail 0.08 V. The inherent common-mode path rises to −11 dB at ss_cold because of it, which is still far below one.
- Start-up of the block from a supply ramp was not run on its own. The startup bench of the channel runs it with the rest, and only the stage's outputs are read there.

## History

The first five entries come from the block's scratch decks (pga_gain, pga_noise, pga_thd and a block tgc_loop), which are not kept. The later ones come from the channel's benches.

The first cut ran the pair at 0.17 mA per side without cascodes, with l = 0.5 loads in moderate inversion and 40 kΩ on the midpoint. Its differential margins were 90° and over, but the amplifier's own input noise was about 10 nV/√Hz and the chain 14.8 nV/√Hz (pga_noise, tt). The loads' flicker and thermal noise were each larger than the pair's, because an nfet at l = 0.5 and 2 µA/µm has more gm than the 0.15 µm pfet pair it loads. Loads at l = 2 in strong inversion (gm 1.9 mS against the pair's 3.4 mS) and 0.23 mA per side brought the input noise to 5.8 nV/√Hz and the chain to 11.4 nV/√Hz. The output sink keeps the load's length so that its current stays 1.25 times the load's at every corner.

With the l = 2 loads the common-mode margin fell to 36° at ss_cold_rc_low (tgc_loop). The 40 kΩ midpoint and 1.4 pF of load gates put a pole near 6 MHz, and above it the loads stopped acting as diodes for the common mode inside the loop's crossover. A 10 kΩ midpoint moved that pole to about 22 MHz and the margin above 70° at tt.

After the noise change the amplifier had only 39 dB of open-loop gain (tgc_loop, tt), because the 0.15 µm pair has about 2.3 kΩ of output resistance. The 3 MHz gain was 0.52 dB low at tap 0 and 0.74 dB low at tap 5 (pga_gain, tt), which would read a coarse step about 0.2 dB large. PMOS cascodes in the pair's well raised the gain to 49 to 53 dB and the error to −0.18 and −0.28 dB. The first cascode bias left 0.2 V across the pair, where the short pair's drain-induced threshold shift raised Vsg by about 55 mV and left the tail 0.11 V at ss_cold. With 0.35 V set for the pair, the tail keeps 0.12 V.

Tap switches at w = 20 µm measured 401 Ω at ss_cold (3.7% of 8.93 R), and the steps at 3 MHz were 0.957 dB there (pga_gain). At w = 100 µm (79 Ω) the off switches' capacitance along the string and on the summing node took the differential margin to 43° at tap 5 with 2.7 R at ss_cold_rc_low. The switches are now 50 µm wide, and the Miller branch is 2.3 pF with 1.66 kΩ (first 2.0 pF with 1.2 kΩ, which gave 52° at tap 0 with 2.7 R at ss_cold_rc_low with these switches). Its zero, at about 55 MHz, gives back the margin that the string capacitance takes.

A 40 by 40 µm lag capacitor left 49° of common-mode margin at ss_cold_rc_low; 60 by 60 µm gives 70°.

In the channel the differential margin read 48.2° at leg 1 (codes 24 to 29, tgc_loop, tt) against 79.8° in the block bench, which had put 100 fF on each summing node for the ladder. The ladder's six leg switches of 360 µm, the tap switches and the pair's gates put about 2 pF there, and with the 2 R to 3 R source and the string that made a pole near the 25 MHz crossover. Three ways of advancing the feedback's phase were tried at tt (tgc_loop and tgc_gain, scratch copies of the cell). The margins of that time, the table's too, were read at leg 1 with the series voltage probe alone, which reads about 5° high here; with both injections the cell without the capacitor reads 43.1° at code 24 and 40.3° at code 0 (tgc_loop at tt, a scratch copy).

| Feedback capacitor | Worst margin | Range, code 0 to 35 at 3 MHz |
|---|---|---|
| none | 48.2° | 34.94 dB |
| 0.26 pF from each output to its summing node | 69.5° | 34.85 dB |
| 0.39 pF from each output to its summing node | 80.2° | 34.77 dB |
| 0.8 pF across the string's first 8.93 R | 63.7° at 0.58 pF, 69.1° at 0.8 pF | 34.94 dB, with a coarse step 0.1 dB smaller on leg 0 |
| 0.26 pF with a 1.6 pF Miller capacitor | 58.9° | 34.90 dB |

The 0.26 pF capacitor is kept, with 60.6° at tt and 50.6° at ss_cold_rc_low, its worst corner, both at code 0 by double injection (tgc_loop). Every such capacitor shortens the gain at tap 5 more than at tap 0, and the loop's finite gain costs leg 0 more than the others because its source resistance is the lowest (2 R against up to 3 R), so with exact 1 dB taps the range from code 0 to 35 read 34.85 dB at tt against at least 35. The taps now step by 1.042 dB at dc, which gives 35.05 dB at tt and leaves the coarse step from code 29 to 30 at 0.82 dB, 0.20 dB under its design step (tgc_step_tt allows 0.25). At ss_hot, ss_cold and ss_cold_rc_low the range is 34.90 to 34.92 dB, which signoff/pending lists. A larger tap step would take the coarse step past its limit at tt, so the range at the slow corners needs more loop gain at 3 MHz, not another string.

With rx_pga on rx_bias's vbp and vbn, the stage's own common-mode loop lost its margin: cm_gain_margin_a read 6.3 dB at 1.19 MHz at ss_cold_rc_low and under 20 dB at every corner, and pm_cm_a 46.3° (loop bench, the whole run of signoff/sahel_echo.toml). A scratch copy that fed rx_pga from a second rx_bias gave 43.7 dB back, so the path ran through the shared bias lines. The 2000 µm tail's drain follows the pga's input common mode, its overlap capacitance put that signal on vbp, and rx_fc's tail took it up. rx_pga now mirrors vbp and vbn once each into its own lines on diodes with a MIM to their rails, for 30 µA more, and the stage's margin is 43.7 dB again.

