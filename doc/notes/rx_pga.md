# Programmable-gain amplifier

rx_pga is a two-stage, fully differential Miller amplifier closed around two tapped feedback strings. The ladder's current enters the summing nodes sump and sumn, the tap switch of the selected tap joins the string to its summing node, and the string runs from tgc_outn to sump and from tgc_outp to sumn. The transresistance from an output to tap j is 2R·10^((13 + 1.042 j)/20), built from res_high_po strips at w = 1.41 µm, the ladder's width: nine strips of l = 3.962 µm to tap 0 (8.93 R) and one strip per further tap, each length counting its head term.

The first stage is a PMOS pair (2 × 440/0.15 µm, 0.23 mA per side) on its own forward-biased well, with PMOS cascodes in the same well. Its loads are l = 2 nfets in strong inversion whose gates sit on the 10 kΩ midpoint of the two first-stage outputs, so they are current sources for the differential signal and diodes for the common mode. The second stage is an nfet sink that copies the load (1.25 times its width) against a PMOS source that takes its whole current from the common-mode mirror. Each side has a 2.3 pF Miller capacitor with a 1.66 kΩ zero resistor.

The pair well (pw) sits about 0.2 V below the common source through 20 kΩ, and 15 kΩ more with a diode at the cascodes' density sets the cascode gate, so the pair keeps 0.25 to 0.34 V across it at every corner. One n_unit carries this chain.

The common-mode loop senses tgc_outp and tgc_outn through 40 kΩ each, passes the midpoint through a pole-zero lag (5.2 kΩ and 7.2 pF, about 0.9 and 4.3 MHz) and compares it with vcm in an nfet pair on 8 n_units. The vcm side drains into a PMOS diode that the two output sources mirror. The block mirrors vbp and vbn of rx_bias once each into local lines on their own diodes (pref and nref, each with a MIM to its rail), and every other device of the block takes its bias from those. Its tail's drain follows the input common mode and couples into its gate line through the overlap capacitance, so on the shared vbp the common-mode signal reached rx_fc's tail (see History).

Each tap has one nfet switch per side (50/0.15 µm, about 160 Ω at ss_cold with 0.7 V on its channel), and each tap's two switch gates are driven by two inverters from fine_j.

A MIM of about 0.26 pF from each output to its summing node leads the feedback. The ladder's switches put about 2 pF on each summing node, which with the source resistance and the string makes a pole near the loop's crossover. The taps step by 1.042 dB at dc rather than 1.00 dB, because the loop's finite gain and the lead shorten each step at 3 MHz, most at tap 5 and on leg 0, and with exact taps the range from code 0 to 35 fell short of 35 dB.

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

The input common mode follows the output common mode through the strings, and a rising input common mode squeezes the tail. The path through the pair is cut at the first-stage loads rather than at the tail: the loads are diodes for the common mode, so a change of pair current moves the output stage only through 1/gm of the loads. With the common-mode mirror's gate held at ac ground, this path alone reads −22.8 dB at tt and −11.2 dB at ss_cold at 1 kHz (loop bench, tap 0 with 2.7 R, schematic). The full return ratio starts at 24 to 28 dB with a phase near 0°, so it has no ±180° crossing below crossover at any corner, and the gain-margin figure stays at the reader's ceiling. No tail cascode is needed for the path, and the tail cascode of rx_fc would not fit under the pair cascodes at 1.62 V.

## Figures

All figures are from the scratch configuration build/work/pga/pga.toml (schematic), with the bias from rx_bias on a 50 µA bench current, the ladder replaced by a 0.7 V source behind 2 R (2399.4 Ω) or 2.7 R (3239.2 Ω) per side with 100 fF at each summing node, 2 pF per output and fine_j driven through 1 kΩ. The loop bench breaks the differential loop at gp and gn with a series probe, and the common-mode loop between drv and tgc_out by double injection on both sides.

| Figure | Target | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low | Bench |
|---|---|---|---|---|---|---|---|
| GBP, MHz | ≥ 150 tt, ≥ 120 ss_hot | 171 | 163 | 138 | 195 | 189 | tgc_loop |
| Differential PM, tap 0, 2 R / 2.7 R, ° | ≥ 50 | 85.7 / 79.8 | 92.1 / 87.0 | 90.7 / 86.3 | 79.4 / 72.3 | 73.6 / 65.7 | tgc_loop |
| Differential PM, tap 5, 2 R / 2.7 R, ° | ≥ 50 | 84.9 / 79.8 | 88.8 / 85.0 | 88.4 / 84.7 | 80.6 / 74.3 | 75.9 / 68.4 | tgc_loop |
| Crossover at tap 0 with 2.7 R, MHz | | 35.3 | 32.9 | 26.5 | 42.2 | 40.1 | tgc_loop |
| Open-loop gain, tap 5, dB | | 50.3 | 53.1 | 51.0 | 47.5 | 49.9 | tgc_loop |
| Common-mode PM, worst case, ° | ≥ 50 | 80.1 | 81.3 | 83.8 | 76.6 | 69.7 | tgc_loop |
| Common-mode crossover, MHz | | 11.7 | 8.1 | 9.1 | 13.8 | 9.2 | tgc_loop |
| Common-mode ±180° crossing below crossover | ≥ 20 dB | none | none | none | none | none | tgc_loop |
| Gain at 100 kHz, tap 0 / tap 5, dB | 13.0 / 18.0 with ideal 2 R | 12.84 / 17.77 | 13.91 / 18.81 | 14.16 / 19.07 | 11.41 / 16.33 | 11.46 / 16.35 | pga_gain |
| Step at 3 MHz, least / most, dB | 1.00 ± 0.25 tt, ± 0.4 | 0.975 / 0.984 | 0.966 / 0.973 | 0.958 / 0.970 | 0.977 / 0.988 | 0.973 / 0.976 | pga_gain |
| Bandwidth at tap 5, MHz | | 30.0 | 22.3 | 17.3 | 46.6 | 47.5 | pga_gain |
| THD, tap 0 with 2 R, dBc | ≤ −45 | −78.1 | −79.1 | −72.1 | −79.6 | −76.7 | pga_thd |
| THD, tap 5 with 2 R / 2.7 R, dBc | ≤ −45 | −75.8 / −77.6 | −78.3 / −79.9 | −70.1 / −71.6 | −77.4 / −79.4 | −77.3 / −78.8 | pga_thd |
| Amplifier input noise at 3 MHz, nV/√Hz | ≤ 6 | 5.77 | 5.32 | 6.48 | 5.63 | 5.56 | pga_noise |
| Chain noise at code 35, referred to the stage, nV/√Hz | | 11.42 | 10.73 | 12.53 | 11.03 | 10.98 | pga_noise |
| Chain over the stage alone, range A / B, dB | ≤ 1.2 / ≤ 0.5 | 1.12 / 0.31 | 1.01 / 0.27 | 1.32 / 0.37 | 1.06 / 0.29 | 1.05 / 0.29 | pga_noise |
| Output common mode, mV from vcm | | −1.1 | −4.9 | −2.0 | −0.2 | −2.9 | op |
| Supply current, mA | ≤ 1.3 at tt | 1.12 | 1.00 | 1.11 | 1.15 | 0.98 | op |
| Tail Vsd, V | | 0.41 | 0.12 | 0.33 | 0.56 | 0.10 | op |
| Pair Vsg, V | | 0.69 | 0.80 | 0.59 | 0.72 | 0.82 | op |

The 3 MHz gain departs from the ideal ratio at the resistor corners because the bench source is an ideal resistor while the strings move with the res corner; with the ladder in the same poly the ratio holds. The chain noise uses the bench's two 2 R resistors (8.9 nV/√Hz) for the legs, and the stage's own output noise is taken as 21 nV/√Hz (range A) and 42 nV/√Hz (range B) at every corner. The supply current is 2.0 mW at tt.

The input offset over 30 fixed-seed samples at ss_cold (pga_mc, tap 0 with 2 R, output offset over the noise gain of 5.47) lies between −2.38 and +1.74 mV, σ 0.98 mV, against 3 mV. The output common mode of the same samples lies between −14.0 and +1.8 mV.

Only taps 0 and 5 were read in the loop bench. Start-up, a step of the enables with its charge injection, the tone bench through the chain and the three crossings outside the five corners were not run.

## Open items

- At ss_hot the amplifier's input noise is 6.48 nV/√Hz and the chain sits 1.32 dB over range A's stage noise, if that budget holds at every corner and not at tt alone.
- The tail keeps 0.12 V at ss_cold and 0.10 V at ss_cold_rc_low, and the error pair's tail 0.08 V. The inherent common-mode path rises to −11 dB at ss_cold because of it, which is still far below one.
- The summing-node load of rx_atten is an estimate of 100 fF per side. The differential margin at tap 0 with 2.7 R is the figure it moves most.

## History

The first cut ran the pair at 0.17 mA per side without cascodes, with l = 0.5 loads in moderate inversion and 40 kΩ on the midpoint. Its differential margins were 90° and over, but the amplifier's own input noise was about 10 nV/√Hz and the chain 14.8 nV/√Hz (pga_noise, tt). The loads' flicker and thermal noise were each larger than the pair's, because an nfet at l = 0.5 and 2 µA/µm has more gm than the 0.15 µm pfet pair it loads. Loads at l = 2 in strong inversion (gm 1.9 mS against the pair's 3.4 mS) and 0.23 mA per side brought the input noise to 5.8 nV/√Hz and the chain to 11.4 nV/√Hz. The output sink keeps the load's length so that its current stays 1.25 times the load's at every corner.

With the l = 2 loads the common-mode margin fell to 36° at ss_cold_rc_low (tgc_loop). The 40 kΩ midpoint and 1.4 pF of load gates put a pole near 6 MHz, and above it the loads stopped acting as diodes for the common mode inside the loop's crossover. A 10 kΩ midpoint moved that pole to about 22 MHz and the margin above 70° at tt.

After the noise change the amplifier had only 39 dB of open-loop gain (tgc_loop, tt), because the 0.15 µm pair has about 2.3 kΩ of output resistance. The 3 MHz gain was 0.52 dB low at tap 0 and 0.74 dB low at tap 5 (pga_gain, tt), which would read a coarse step about 0.2 dB large. PMOS cascodes in the pair's well raised the gain to 49 to 53 dB and the error to −0.18 and −0.28 dB. The first cascode bias left 0.2 V across the pair, where the short pair's drain-induced threshold shift raised Vsg by about 55 mV and left the tail 0.11 V at ss_cold. With 0.35 V set for the pair, the tail keeps 0.12 V.

Tap switches at w = 20 µm measured 401 Ω at ss_cold (3.7% of 8.93 R), and the steps at 3 MHz were 0.957 dB there (pga_gain). At w = 100 µm (79 Ω) the off switches' capacitance along the string and on the summing node took the differential margin to 43° at tap 5 with 2.7 R at ss_cold_rc_low. The switches are now 50 µm wide, and the Miller branch is 2.3 pF with 1.66 kΩ (first 2.0 pF with 1.2 kΩ, which gave 52° at tap 0 with 2.7 R at ss_cold_rc_low with these switches). Its zero, at about 55 MHz, gives back the margin that the string capacitance takes.

A 40 by 40 µm lag capacitor left 49° of common-mode margin at ss_cold_rc_low; 60 by 60 µm gives 70°.

In the channel the differential margin read 48.2° at leg 1 (codes 24 to 29, tgc_loop, tt) against 79.8° in the block bench, which had put 100 fF on each summing node for the ladder. The ladder's six leg switches of 360 µm, the tap switches and the pair's gates put about 2 pF there, and with the 2 R to 3 R source and the string that made a pole near the 25 MHz crossover. Three ways of leading the feedback were tried at tt (tgc_loop and tgc_gain, scratch copies of the cell):

| Lead | Worst margin | Range, code 0 to 35 at 3 MHz |
|---|---|---|
| none | 48.2° | 34.94 dB |
| 0.26 pF from each output to its summing node | 69.5° | 34.85 dB |
| 0.39 pF from each output to its summing node | 80.2° | 34.77 dB |
| 0.8 pF across the string's first 8.93 R | 63.7° at 0.58 pF, 69.1° at 0.8 pF | 34.94 dB, with a coarse step 0.1 dB smaller on leg 0 |
| 0.26 pF lead with a 1.6 pF Miller capacitor | 58.9° | 34.90 dB |

The 0.26 pF lead is kept, with 58.6° at ss_cold_rc_low, its worst corner. Every lead shortens the gain at tap 5 more than at tap 0, and the loop's finite gain costs leg 0 more than the others because its source resistance is the lowest (2 R against up to 3 R), so with exact 1 dB taps the range from code 0 to 35 read 34.85 dB at tt against at least 35. The taps now step by 1.042 dB at dc, which gives 35.05 dB at tt and leaves the coarse step from code 29 to 30 at 0.82 dB, 0.20 dB under its design step (tgc_step_tt allows 0.25). At ss_hot, ss_cold and ss_cold_rc_low the range is 34.90 to 34.92 dB, which signoff/pending lists. A larger tap step would take the coarse step past its limit at tt, so the range at the slow corners needs more loop gain at 3 MHz, not another string.

With rx_pga on rx_bias's vbp and vbn, the stage's own common-mode loop lost its margin: cm_gain_margin_a read 6.3 dB at 1.19 MHz at ss_cold_rc_low and under 20 dB at every corner, and pm_cm_a 46.3° (loop bench, the whole run of signoff/sahel_echo.toml). A scratch copy that fed rx_pga from a second rx_bias gave 43.7 dB back, so the path ran through the shared bias lines. The 2000 µm tail's drain follows the pga's input common mode, its overlap capacitance put that signal on vbp, and rx_fc's tail took it up. rx_pga now mirrors vbp and vbn once each into its own lines on diodes with a MIM to their rails, for 30 µA more, and the stage's margin is 43.7 dB again.

