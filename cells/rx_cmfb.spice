* rx_cmfb: continuous-time common-mode feedback amplifier
.subckt rx_cmfb vdd vss outp outn vcm cmfb vbn vbp

* common-mode sense, 41 k per side
* with 30 k the loop was strong enough at 3 MHz to drive op and on with the input common mode, and
* range A THD at the slow corner with low passives was -41 dBc
xrsp outp mid vss sky130_fd_pr__res_high_po w=0.69 l=86
xrsn outn mid vss sky130_fd_pr__res_high_po w=0.69 l=86

* pole-zero lag on the sense midpoint, about 1/7 above 0.7 MHz
* the cm loop has no feedback factor, so it would cross over at twice the dm loop, where the output
* pole and the mirror poles sit; the lag brings it down to about the dm crossover
* 4.9 k: the leg sets the loop gain above the lag zero, and so how far below crossover the return
* ratio comes back through 180 degrees
xrlag mid lag vss sky130_fd_pr__res_high_po w=1 l=14
xclag lag vss sky130_fd_pr__cap_mim_m3_1 w=185 l=185

* offset pairs
* two pairs at 1 to 9 widths, offset in opposite directions, set the gain to about 2 mS per side.
* source degeneration would need headroom that the tails do not have at ss_cold.
xm1a sense_load mid tail_a vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=1 ad=26.1 as=26.1 pd=90.6 ps=90.6
xm2a mirror vcm tail_a vss sky130_fd_pr__nfet_01v8 w=810 l=0.15 nf=9 ad=234.9 as=234.9 pd=815.2 ps=815.2
xm1b sense_load mid tail_b vss sky130_fd_pr__nfet_01v8 w=810 l=0.15 nf=9 ad=234.9 as=234.9 pd=815.2 ps=815.2
xm2b mirror vcm tail_b vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=1 ad=26.1 as=26.1 pd=90.6 ps=90.6

* tails, 5 n_units per pair
xmta tail_a vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5 ad=14.5 as=14.5 pd=52.9 ps=52.9
xmtb tail_b vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5 ad=14.5 as=14.5 pd=52.9 ps=52.9

* loads and mirror
* the ratio is 4.8 rather than 4.0 to make up for the tails and the rx_fc sinks running at low drain voltage.
* l=0.3 because an l=0.15 mirror is off by a factor of two with this drain mismatch.
xmp1 sense_load sense_load vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.3 nf=1 ad=4.4 as=4.4 pd=15.6 ps=15.6
xmp2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.3 nf=1 ad=4.4 as=4.4 pd=15.6 ps=15.6
xmp3 cmfb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.3 nf=1 ad=20.9 as=20.9 pd=72.6 ps=72.6

* floor current, one p_unit
* holds a few percent of the balance current in each sink when the pairs steer fully off, so cmfb never collapses
xmfloor cmfb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=40.6 ps=40.6

* output diode, 21 n_units
xmd cmfb cmfb dd vss sky130_fd_pr__nfet_01v8 w=210 l=1 nf=3 ad=60.9 as=60.9 pd=211.7 ps=211.7
* degeneration matched to the rx_fc cmfb sinks, 300 ohm times 61/21
xrdd dd vss vss sky130_fd_pr__res_high_po w=10 l=25.5
cwdd dd vss 10f

* wire estimates
* the lag capacitor's bottom plate is on vss, so it needs no estimate
cwmid mid vss 20f
cwmirror mirror vss 20f
cwcmfb cmfb vss 30f
.ends rx_cmfb
