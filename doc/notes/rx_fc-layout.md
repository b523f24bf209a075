# rx_fc layout

rx_fc is drawn by layout/rx_fc.py with klayout.db into build/gds/rx_fc.gds (`make layout`). Every device is drawn in rows of 25 µm fingers (24.4 µm for the cmfb sinks) between two tap stripes, and neighbouring rows share a stripe. Each row has its own met2 tracks for its drain and source nets, running the full width of the cell, with via1 on every strip of the track's net. Vertical met3 trunks join the rows, and the two nets of a pair (op and on, fp and fn, lp and ln, dcp and dcn, inp and inn) take trunks at mirrored positions, −x for the p side and +x for the n side. Every port and the inner nets cs, fp, fn, lp, ln, dcp and dcn are labelled on their met3 trunk.

The cell has three groups, from top to bottom:

| Group | Well and tap | Rows |
|---|---|---|
| supply | n-well on vdd, n-taps on vdd | tail (two rows), tail cascode, pfet loads, pfet cascodes |
| pair | n-well on pw, n-taps on pw | input pair, two rows |
| sinks | substrate, p-taps on vss | nfet cascodes, cmfb and fixed sinks |

The four degeneration resistors (res_high_po, 5.73 µm wide) sit below the sinks in the order dcp, dcn, dcn, dcp. vss is the only substrate tie.

## Matching

A and B stand for the p side (inp, fp, lp, op, dcp) and the n side. Every pattern below either is its own mirror image with A and B exchanged, or is a common centroid, so that both halves see the same surroundings.

| Devices | Fingers per side | Arrangement |
|---|---|---|
| xm1, xm2 (pair) | 192 | two rows of ABBABAAB × 12 with a dummy at each end, the lower row the complement of the upper one |
| xmlp, xmln (loads) | 48 | one chain, ABBABAAB × 6 |
| xmpcp, xmpcn (pfet cascodes) | 12 | ABABBBAAABAB, one island per unit |
| xmncp, xmncn (nfet cascodes) | 48 | ABBABAAB × 6, one island per unit |
| xmcp, xmcn (cmfb sinks) | 25 | ten islands of five, alternating p and n, mirrored about the centre |
| xmsp, xmsn (fixed sinks) | 4 | two islands, AB and BA, in the centre of the cmfb sinks |

The pair's well is its own net, pw, which rx_bias holds about 0.2 V below the common source (the design note "Common-mode loop"). The end dummies have cs on both diffusions and take pw on their gates through li from the nearest tap stripe, so the schematic carries them as one device, xmdummy, with four fingers. The pw tap stripes lie above, between and below the two pair rows, symmetric about the centroid axis. Both inp gate bars are on the outer side of their rows and both inn bars on the inner side.

The first release's 100 µm fingers are split into 25 µm fingers, and the centre of each tap stripe lies 1.145 µm from the diffusion edge. No diffusion is then more than about 13.6 µm from a tap contact, which meets the 15 µm of LU.2 and LU.3. The schematic's nf follows the layout (192 per pair side, 160 for the tail, 48 for the loads), with W and L as designed.

## Asymmetries found and mended

Two asymmetries were found by summing the junction areas and the wiring capacitance of the extracted netlist (`signoff extract signoff/rx_fc.toml rx_fc`) per device group and per net.

The fixed sinks were one ABBA chain. Both of its end source strips belonged to xmsp, which so had two fingers at island ends and xmsn none, and extraction gave xmsp 23.25 µm² of source diffusion against 15.5 µm² for xmsn. The schematic carried the same difference (as 23.25 and 15.5, ps 51.86 and 1.24). The sinks are now two islands, AB and BA, so that each side has one end strip per island, and both sinks have as = 23.25 µm² and ps = 51.86 µm in the layout and in the schematic. Their sources sit on vss like their body, so the change is to the edge fingers' surroundings, not to any simulated capacitance.

The met2 tracks of the cascode rows were ordered lp ln op on on op ln lp (and fp fn op on on op fn fp below), which put op beside ln and fn while on had no such neighbours. The sink row had the same fault for fp, fn, dcp and dcn. The tracks now run in an order that maps onto itself when it is reversed and p and n are exchanged (lp op on ln lp op on ln, fp op on fn fp op on fn, and fp dcp dcn fn vss fp dcp dcn fn). Devices and trunks did not move, apart from the sink row, which grew by 0.61 µm for the split of the fixed sinks.

| Net | Before (fF) | After (fF) |
|---|---|---|
| op, on | 383.2, 376.1 | 385.1, 385.1 |
| fp, fn | 1594.1, 1595.1 | 1596.6, 1596.5 |
| dcp, dcn | 158.7, 158.3 | 160.0, 159.7 |
| lp, ln | 347.3, 347.3 | 348.0, 347.6 |
| inp, inn | 242.3, 239.1 | 242.3, 239.1 |

inp keeps 3 fF more than inn. Its outer bar in the lower row faces the vss taps of the sink group, while the outer bar of the upper row faces the supply well, so no order of the bars makes the two inputs equal. The difference is small against the pair's gate capacitance and the 915 pF on each input, and it was left as drawn.

## Checks

`signoff run signoff/rx_fc.toml` gives zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 19 devices and 14 ports, 8131 fF of extracted wiring, and an area of 24803 µm². The tail cascode takes one row of 80 fingers, 25 µm wide and 0.15 µm long, between the tail rows and the loads, on its own met2 tracks for tcd and cs, and tcd, pw and vbtc each take a met3 trunk. The layout below comes from `$PYTHON_EXE scripts/plot_layout.py build/gds/rx_fc.gds rx_fc doc/rx_fc_layout.png 800`.

![rx_fc layout](../rx_fc_layout.png)

The planted fault tests/faults/rx_fc_pair_finger.patch draws the first drain finger of the upper pair row, which serves two inp gates, on fn. The same run applies it to a copy, and LVS refuses the layout (pfet_01v8: 10 in the layout, 9 in the schematic).

## Transconductance

The gm bench (benches/rx_fc_gm.sp) holds rx_fc alone, biased by the rx_bias schematic from 50 µA. op and on are held at vdd − 0.65 V and the inputs at 0.7 V. A coarse and then a fine DC sweep of cmfb find the value at which the held outputs take no net DC current, as with rx_out's gates. The figure is (i_op − i_on)/(v_inp − v_inn) at 1 MHz, with the port currents taken into rx_fc. The net DC current left in the held outputs is under 2.5 nA at every corner.

| Corner | gm (mS) | rx_fc supply (mA) | cs (V) | cmfb (V) |
|---|---|---|---|---|
| tt | 5.86 | 1.468 | 1.202 | 0.889 |
| ss_cold | 6.29 | 1.406 | 1.332 | 0.933 |
| ss_hot | 5.29 | 1.488 | 1.121 | 0.921 |
| ff_cold | 6.08 | 1.476 | 1.195 | 0.854 |
| ss_cold_rc_low | 6.32 | 1.398 | 1.344 | 0.871 |

The figures come from `signoff run signoff/rx_fc.toml` of 2026-12-25, extracted by the merged extraction, with the tail cascode and the pair's well forward-biased from rx_bias. Before the cascode the same bench gave 6.49 mS at tt and 5.68 mS at ss_hot. The worst, 5.29 mS at ss_hot, is 8% above the row's minimum of 4.9 mS. The rest of this section and the next describe the stage before the cascode.

A textbook weak-inversion pair at 0.5 mA per side, with a slope factor of 1.3 to 1.5, would give 13 to 15 mS. The kit's pfet_01v8 at L = 0.15 µm has a much weaker slope. A DC sweep of one 4800/0.15 µm device at tt, with 0.9 V across it and its well on the source, gives gm/Id of 14 to 15.5 V⁻¹ from 7 µA to 1 mA, while the same sweep at L = 0.5 µm reaches 27 V⁻¹ near 1 µA. The schematic's operating point at tt (device probes of a copy of the bench) gives 0.488 mA per pair side out of a 0.976 mA tail, and 7.30 mS for each pair device. The folding node passes the share (gm + gmbs)/(gm + gmbs + gds) of the signal current to the nfet cascode, which is 7.63/(7.63 + 0.93) = 0.89 at tt because the short pair has 0.93 mS of output conductance. That gives 6.51 mS against the bench's 6.49 mS.

## Limit

The paper relation GBP = gm/(2π·Cc), with rx_out's 3.9 pF Miller capacitor per side, would give 265 MHz at tt from 6.49 mS. The ac bench reads 78 MHz in range B. op also carries the gate of the output pfet and the floating pair, and the output stage's gain is only 3 to 4, so the capacitor is barely multiplied (see the note on the differential phase margin in range A). The channel's own ratio GBP/gm, 11.3 to 12.8 MHz per mS over the corners, is used below instead.

Every figure of the channel in this section comes from `signoff sim signoff/sahel_echo.toml BENCH --corner X` (ac, noise and loop benches), with rx_fc and rx_out extracted from the present layouts. The loop gain T, read at the pair gates, is proportional to gm. The margin for another gm is therefore read from the recorded T scaled by the ratio of that gm to the corner's own, with the crossover and margin taken as the loop bench takes them.

| Corner | gm (mS) | GBP, range B (MHz) | bw_b (MHz) | in_b (pA/√Hz) | gm for 50°, range A (mS) | gm for 50°, range B (mS) |
|---|---|---|---|---|---|---|
| tt | 6.49 | 77.7 | 6.52 | 91.1 | below 1.3 to 14.1 | 1.8 to 22.7 |
| ss_cold | 6.74 | 76.1 | 5.41 | 86.5 | below 1.3 to 9.9 | 1.7 to 15.5 |
| ss_hot | 5.68 | 65.7 | 5.08 | 107.5 | below 1.1 to 9.6 | 1.6 to 15.1 |
| ff_cold | 6.85 | 83.6 | 8.00 | 87.4 | 2.4 to 23.7 | 3.3 to 39.9 |
| ss_cold_rc_low | 6.71 | 85.7 | 8.79 | 85.4 | 4.9 to 13.9 | 4.9 to 23.8 |

"Below" means that the margin was still above 50° at a fifth of the corner's gm, where the scan stopped. Three rows of the specification bound gm:
- Bandwidth. The formula bandwidth √(GBP/(2π·400 Ω·915 pF)) reaches 4 MHz at a GBP of 36.8 MHz. With the lowest GBP/gm (11.3 MHz per mS at ss_cold) that needs 3.3 mS.
- Noise. Nearly all of range B's input noise at 3 MHz is the amplifier's voltage noise acting on the element capacitance, and every source of it is referred to the input through gm. Scaled as 1/gm from 107.5 pA/√Hz at ss_hot, the noise reaches 150 pA/√Hz at 4.1 mS. The Rf and element noise, which does not scale, is left in, so the bound is slightly high.
- Margin. At ss_cold_rc_low the differential margin (53.9° in range A, 55.3° in range B) falls as gm falls, because the crossover moves down into the phase lag of the feedback factor between the Rf·(Cp + Cr) pole and the Rf·Cr zero. It reaches 50° at 4.9 mS in both ranges. At ss_hot and ss_cold the range A margin falls as gm rises, and it reaches 50° at 9.6 mS (ss_hot).

The row gm_fc is therefore held between 4.9 and 9.6 mS at every corner. The margin sets both ends, the minimum at ss_cold_rc_low and the maximum at ss_hot. These bounds were set before the tail cascode. With it the lowest figure, 5.29 mS at ss_hot, is 8% above the minimum, and the highest, 6.32 mS at ss_cold_rc_low, is 34% below the maximum.
