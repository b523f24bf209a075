* rx_fc: folded-cascode first stage, pmos input
.subckt rx_fc vdd vss inp inn op on cmfb vbp vbpc vbnc vbn vbtc cs pw

* tail, 100 p_units for 1 mA
xmtail tcd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4000 l=0.5 nf=160 ad=620 as=635.5 pd=49.6 ps=150.84

* tail cascode, short and wide in weak inversion
* the bare tail's output conductance made the input common mode a positive common-mode path with a gain
* near 80 at ss_cold; the cascode cuts it by about 16 dB. with the pair's well forward-biased the tail and
* cascode share about 0.29 V at ss_cold with the inputs at 0.7 V (about 0.14 V each)
xmtc cs vbtc tcd vdd sky130_fd_pr__pfet_01v8 w=2000 l=0.15 nf=80 ad=310 as=317.75 pd=24.8 ps=75.42

* input pair, 0.5 mA per side in weak inversion
* minimum length and 4.8 mm per side, because Vsg plus the tail must stay under 0.86 V at ss_cold
* n-well on pw, which rx_bias holds about 0.2 V below the common source (forward bias), so that Vsg
* drops by about 60 mV and the tail cascode fits
xm1 fp inp cs pw sky130_fd_pr__pfet_01v8 w=4800 l=0.15 nf=192 ad=744 as=744 pd=59.52 ps=59.52
xm2 fn inn cs pw sky130_fd_pr__pfet_01v8 w=4800 l=0.15 nf=192 ad=744 as=744 pd=59.52 ps=59.52

* end dummies of the two pair rows, gates on the well ties
xmdummy cs pw cs pw sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=4 ad=15.5 as=15.5 pd=2.48 ps=2.48

* folding sinks, long for matching and low noise
* fixed part 0.1 mA from vbn, cmfb part 0.61 mA at balance, which is what the loads and the output stage leave
* the fixed part stays well under the 0.3 mA load, so with the pair cut off by a high common mode
* the cmfb part alone decides, and the loop cannot latch with the outputs at vdd
xmsp fp vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=4 ad=15.5 as=23.25 pd=1.24 ps=51.86
xmsn fn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=4 ad=15.5 as=23.25 pd=1.24 ps=51.86
xmcp fp cmfb dcp vss sky130_fd_pr__nfet_01v8 w=610 l=1 nf=25 ad=113.46 as=113.46 pd=131.3 ps=131.3
xmcn fn cmfb dcn vss sky130_fd_pr__nfet_01v8 w=610 l=1 nf=25 ad=113.46 as=113.46 pd=131.3 ps=131.3

* 300 ohm degeneration, matched by the cmfb output diode, so these sinks stop dominating the input noise
xrdcp1 dcp vss vss sky130_fd_pr__res_high_po w=5.73 l=9.295
xrdcp2 dcp vss vss sky130_fd_pr__res_high_po w=5.73 l=9.295
xrdcn1 dcn vss vss sky130_fd_pr__res_high_po w=5.73 l=9.295
xrdcn2 dcn vss vss sky130_fd_pr__res_high_po w=5.73 l=9.295

* nmos cascodes, short and wide in weak inversion
* the low vgs lifts the folding nodes to about 0.36 V at ss_cold, which the degenerated sinks need
xmncp op vbnc fp vss sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=48 ad=186 as=372 pd=14.88 ps=1229.76
xmncn on vbnc fn vss sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=48 ad=186 as=372 pd=14.88 ps=1229.76

* pmos loads, 30 p_units, and cascodes at 1 uA/um like the bias replica
xmlp lp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.5 nf=48 ad=186 as=189.875 pd=14.88 ps=40.19
xmln ln vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.5 nf=48 ad=186 as=189.875 pd=14.88 ps=40.19
xmpcp op vbpc lp vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=12 ad=46.5 as=93 pd=3.72 ps=307.44
xmpcn on vbpc ln vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=12 ad=46.5 as=93 pd=3.72 ps=307.44

.ends rx_fc
