# rx_atten, the R-2R ladder of the time-gain chain

## Design

rx_atten is a differential R-2R ladder used in current mode between the transimpedance stage and rx_pga. Each side is a ladder from its output (outp or outn as node 0), with one unit R in series between nodes 0 to 5, a 2R leg at every node and a 2R termination at node 5. Every leg ends in two nfet switches. One goes to the summing node of its side (sump or sumn) when coarse_k is high, and the other goes to a node shared with the same leg of the other side (common0 to common5) when coarse_k is low. The shared nodes sit at the common mode, so every leg end is at the same potential and node k stays at 2^−k of the output whatever the code. The termination goes through the same switch, with its gate on vdd, to a shared node of its own (common_t). The selected leg pair feeds rx_pga with outp/(2R·2^k), so the coarse steps are 6.02 dB from matched units. The netlist repeats one leg 14 times, so cells/rx_atten.py types it out, and a test holds the committed cell to the script's output.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; vss is also the body of every switch |
| outp, outn | input | transimpedance outputs, common mode 0.7 V; each sees R to the common mode |
| sump, sumn | output | rx_pga summing nodes, held at about 0.7 V by its loop |
| coarse0 to coarse5 | input, logic | leg enables at vdd levels, 0.2 to 0.5 ns edges; high selects leg k; about 0.1 pF each |

| Device | Size | Reason |
|---|---|---|
| unit R | res_high_po w=1.41 l=4.0, 1199.7 Ω with its head term | noise of the selected 2R leg, 1.2 kΩ of load per output, the width of the rx_pga string so that ratios track |
| 2R leg | two units in series plus one switch | |
| leg and termination switch | nfet 360/0.15 µm, 6 fingers | on-resistance within 2% of 2R at ss_cold with margin for the summing-node common mode; charge per step |
| gate driver, each of two stages | nfet 16/0.15, pfet 40/0.15 µm, 2 fingers each | edges under 0.3 ns at ss_cold into about 1 pF of switch gates |

A pfet with 0.7 V on its channel is nearly off at 1.62 V, so every switch is an nfet alone with its body on vss. Its resistance rises steeply with the channel voltage at ss_cold. At 360 µm it is 21.9 Ω (0.91% of 2R) at 0.70 V and 44.6 Ω (1.86%) at 0.75 V, so the summing nodes may sit up to about 50 mV above 0.7 V before the 2% budget is spent. A share ε of 2R in every leg makes each section divide by 2(1 − ε/3), which shrinks the coarse step by at most 0.03 dB here and shifts every gain alike.

Each leg pair has its own driver, two inverters in a row. The first drives the gates to the common nodes (enable_n) and the second the gates to the summing nodes (enable), about 1 pF each. At a jump the sequencer changes two enables on one clock edge. The old leg's and the new leg's gates cross the switch threshold within 0.09 ns of each other at every corner, and the summing nodes hold their charge over that gap.

The source resistance that rx_pga sees at its summing node is 2R at leg 0 (code 30 and above), 2.67R at leg 1 and 2.91R to 3.0R at legs 2 to 5. It sets the PGA's feedback factor, which at tap 0 on legs 2 to 5 is 3R/(3R + 8.94R) = 0.25.

## Figures of the ladder alone

The benches below are scratch decks (ladder, ron, inject) run by `signoff sim` through a scratch configuration, on the schematic, one corner at a time. In the ladder bench outp and outn sit at 0.7 V ± 50 mV and sump and sumn on ideal sources at 0.7 V, each coarse_k through 1 kΩ. R is the corner's unit, read as the input resistance of each output. The source resistance is read by moving the two summing nodes 1 mV apart.

| Figure | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low |
|---|---|---|---|---|---|
| leg 0 current, outp 50 mV above 0.7 V (µA) | 20.799 | 18.538 | 17.887 | 24.382 | 24.520 |
| leg 5 current (µA) | 0.651 | 0.586 | 0.562 | 0.761 | 0.780 |
| leg 0 current over outp/(2R) | 0.9991 | 0.9971 | 0.9977 | 0.9995 | 0.9963 |
| leg 5 current over outp/(2R·32) | 1.0002 | 1.0088 | 1.0034 | 0.9987 | 1.0138 |
| coarse step, least (dB) | 6.015 | 5.998 | 6.005 | 6.019 | 5.986 |
| coarse step, greatest (dB) | 6.024 | 6.003 | 6.019 | 6.028 | 5.992 |
| input resistance per output (Ω) | 1201 | 1345 | 1394 | 1025 | 1016 |
| source resistance, leg 0 (R) | 2.00 | 2.00 | 2.00 | 2.00 | 1.99 |
| source resistance, leg 1 (R) | 2.67 | 2.66 | 2.67 | 2.67 | 2.66 |
| source resistance, legs 2 to 5 (R) | 2.91 to 3.00 | 2.91 to 3.00 | 2.91 to 3.00 | 2.91 to 3.00 | 2.91 to 3.01 |
| switch on-resistance at 0.70 V (Ω) | 5.6 | 21.9 | 17.4 | 2.2 | 21.9 |
| share of nominal 2R at 0.70 V | 0.23% | 0.91% | 0.73% | 0.09% | 0.91% |
| switch on-resistance at 0.75 V (Ω) | 6.9 | 44.6 | 28.2 | 2.5 | 44.6 |
| current drawn from each summing node with silent inputs (nA) | 0.79 | 0.79 | 1.56 | 0.79 | 0.79 |

The charge is read in the inject bench. The inputs sit at 0.7 V and each summing node is an ideal 0.7 V source through 10 Ω whose current is integrated. Leg 1 stays selected while leg 0 is switched in and out, then legs 0 and 1 swap on one edge as at a jump. Positive charge flows into the summing node.

| Figure | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low |
|---|---|---|---|---|---|
| leg switched in (pC per side) | 0.232 | 0.192 | 0.196 | 0.268 | 0.199 |
| leg switched out (pC per side) | −0.168 | −0.091 | −0.101 | −0.245 | −0.091 |
| jump, one leg in and one out (pC per side) | 0.063 | 0.096 | 0.086 | 0.050 | 0.103 |
| enable rise, 10 to 90% (ns) | 0.16 | 0.27 | 0.26 | 0.12 | 0.27 |
| gap between old and new leg at a jump (ns) | 0.030 | 0.066 | 0.089 | −0.001 | 0.065 |

On nominal devices the two sides take the same charge, so it is common mode and reaches rx_pga's common-mode loop. The differential part comes from mismatch. Over 10 fixed-seed samples at ss_cold (`--samples 10`) it was at most 0.96 fC for a leg switched in, 0.22 fC for a leg switched out and 0.82 fC for a jump. Through a PGA loop of 15 MHz with a 19 kΩ string (code 35) a differential impulse of Q gives a peak of about Q·19 kΩ·2π·15 MHz, 1.7 mV for 1 fC, against the 10 mV step-glitch budget.

## The transimpedance stage with the ladder on its outputs

Scratch copies of the thd, loop, ac, tone and power benches add rx_atten on outp and outn at code 35 (coarse0 high), with sump and sumn on 0.7 V sources in place of rx_pga and each coarse_k from a source through 1 kΩ. They include the committed rx_channel and bench fixture unchanged and keep the committed post-processing. The figures with the ladder come from `signoff sim` of that scratch configuration, one bench and corner at a time, and those without it from the whole run of the channel's configuration on the same cells. Both simulate rx_fc and rx_out from their merged extraction and the other blocks as schematics.

| Row (unit), with (without) the ladder | tt | ss_cold | ss_hot | ff_cold | ss_cold_rc_low |
|---|---|---|---|---|---|
| thd_a (dBc) | -49.39 (-50.92) | -49.89 (-49.32) | -51.89 (-52.46) | -47.19 (-48.80) | -48.38 (-48.90) |
| pm_dm_a (deg) | 69.70 (69.99) | 68.89 (67.77) | 72.50 (72.25) | 65.56 (65.92) | 53.55 (53.67) |
| pm_dm_b (deg) | 68.92 (69.45) | 76.64 (77.24) | 75.40 (76.04) | 62.28 (62.64) | 55.20 (55.70) |
| pm_cm_a (deg) | 72.82 (72.69) | 72.86 (72.72) | 74.89 (74.82) | 71.97 (71.92) | 68.27 (67.98) |
| pm_cm_b (deg) | 73.23 (73.13) | 73.43 (73.27) | 75.35 (75.28) | 72.44 (72.37) | 67.84 (67.53) |
| cm_gain_margin_a (dB) | 47.02 (46.96) | 43.99 (43.94) | 48.74 (48.67) | 46.15 (46.11) | 43.77 (43.70) |
| bw_a (MHz) | 8.390 (8.426) | 6.990 (7.006) | 6.554 (6.572) | 10.364 (10.401) | 11.723 (11.925) |
| bw_b (MHz) | 6.320 (6.348) | 5.266 (5.281) | 4.930 (4.947) | 7.798 (7.828) | 8.463 (8.582) |
| tone_cm (mV) | 13.56 (14.25) | 29.83 (32.95) | 18.64 (21.44) | 17.70 (16.29) | 32.65 (32.10) |
| tone_cm_1mhz (mV) | 13.37 (13.41) | 24.08 (26.61) | 17.20 (19.40) | 14.86 (13.62) | 32.34 (27.57) |
| power (mW), tt only | 18.174 (18.174) | | | | |

Every row holds at every corner with the ladder on. Range A THD loses 1.5 dB at tt and 1.6 dB at ff_cold, where it is worst at −47.19 dBc, and gains 0.6 dB at ss_cold. The phase margins move by less than 1.2°, the bandwidths by at most 0.2 MHz, and the tone rows stay within a third of their limits (the 1 MHz tone at ss_cold_rc_low rises from 27.6 to 32.3 mV). The ladder draws no supply current at rest (37 nA at tt), so the power row is unchanged at 18.174 mW.

## History

The leg switch was first drawn 480 µm wide, which gave 16.4 Ω (0.68% of 2R) at ss_cold and 0.70 V (ron bench). A 240 µm switch gave 32.8 Ω there, inside the budget, but 66.9 Ω (2.8%) at 0.75 V, so a summing-node common mode 50 mV above the outputs' would have broken the 2% budget. The switch was set to 360 µm, between the two, for 1.86% at 0.75 V and 0.19 to 0.27 pC of charge per step and side (inject bench, every corner).

The first source-resistance reading moved sump alone with sumn held. The shared common nodes then floated between the two sides, each unselected leg looked like 4R to the other output, and leg 1 read 3.16R at ss_cold instead of 2.67R. The bench now moves the two summing nodes apart by 1 mV, which keeps the shared nodes still, as a differential PGA does.

With the ladder on the outputs range A THD at ff_cold fell from −48.80 to −47.19 dBc (thd bench, extracted rx_fc and rx_out). The same bench with one unit resistor from each output to 0.7 V in place of the ladder gave −47.20 dBc, so the loss comes from the output stage driving R to the common mode (about ±0.25 mA at full scale), not from the switches. The row keeps 2.2 dB. If it is needed, a unit R of 1.5 kΩ (the top of its budget) takes a fifth of that load away at the cost of about 0.7 nV/√Hz more from the selected 2R leg, and more quiescent current in rx_out's output stage would serve as well.
