* rx_fc: folded-cascode first stage, pmos input
.subckt rx_fc vdd vss inp inn op on cmfb vbp vbpc vbnc vbn

* tail, 100 p_units for 1 mA
* at ss_cold the tail keeps 0.23 V with the inputs at 0.70 V and 0.12 V at 0.81 V, so it runs in weak inversion
xmtail cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4000 l=0.5 nf=40 ad=1160 as=1160 pd=4023 ps=4023

* input pair, 0.5 mA per side in weak inversion
* minimum length and 4.8 mm per side, because Vsg plus the tail must stay under 0.86 V at ss_cold
* the extra width over 2.4 mm keeps the tail out of triode on the 3 MHz common-mode swing
* n-well tied to the common source to drop the body effect
xm1 fp inp cs cs sky130_fd_pr__pfet_01v8 w=4800 l=0.15 nf=48 ad=1392 as=1392 pd=4828 ps=4828
xm2 fn inn cs cs sky130_fd_pr__pfet_01v8 w=4800 l=0.15 nf=48 ad=1392 as=1392 pd=4828 ps=4828

* folding sinks, long for matching and low noise
* fixed part 0.1 mA from vbn, cmfb part 0.61 mA at balance, which is what the loads and the output stage leave
* the fixed part stays well under the 0.3 mA load, so with the pair cut off by a high common mode
* the cmfb part alone decides, and the loop cannot latch with the outputs at vdd
xmsp fp vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=100.6 ps=100.6
xmsn fn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=1 ad=29 as=29 pd=100.6 ps=100.6
xmcp fp cmfb dcp vss sky130_fd_pr__nfet_01v8 w=610 l=1 nf=7 ad=177 as=177 pd=614 ps=614
xmcn fn cmfb dcn vss sky130_fd_pr__nfet_01v8 w=610 l=1 nf=7 ad=177 as=177 pd=614 ps=614

* 300 ohm degeneration, matched by the cmfb output diode, so these sinks stop dominating the input noise
xrdcp dcp vss vss sky130_fd_pr__res_high_po w=10 l=7.94
xrdcn dcn vss vss sky130_fd_pr__res_high_po w=10 l=7.94

* nmos cascodes, short and wide in weak inversion
* the low vgs lifts the folding nodes to about 0.36 V at ss_cold, which the degenerated sinks need
xmncp op vbnc fp vss sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=12 ad=348 as=348 pd=1207 ps=1207
xmncn on vbnc fn vss sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=12 ad=348 as=348 pd=1207 ps=1207

* pmos loads, 30 p_units, and cascodes at 1 uA/um like the bias replica
xmlp lp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.5 nf=12 ad=348 as=348 pd=1207 ps=1207
xmln ln vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.5 nf=12 ad=348 as=348 pd=1207 ps=1207
xmpcp op vbpc lp vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=3 ad=87 as=87 pd=302 ps=302
xmpcn on vbpc ln vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=3 ad=87 as=87 pd=302 ps=302

* wire estimates
cwcs cs vss 100f
cwfp fp vss 80f
cwfn fn vss 80f
cwdcp dcp vss 20f
cwdcn dcn vss 20f
cwop op vss 60f
cwon on vss 60f
cwlp lp vss 40f
cwln ln vss 40f
.ends rx_fc
