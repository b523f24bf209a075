* rx_bias: cascode bias distribution from the bench current
.subckt rx_bias vdd vss ibias vbp vbpc vbnc vbn vbtc cs pw

* reference diode, 5 n_units at 10 uA each
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5 ad=14.5 as=14.5 pd=53 ps=53
cwref ibias vss 50f

* rc filter on vbn, about 33 k and 1.8 pF, to keep bench-source noise off the sinks
xrbn ibias vbn vss sky130_fd_pr__res_high_po w=1 l=100
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pmos reference, 2 p_units fed by 2 n_units
xmnp pref vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=23.2 as=23.2 pd=81.2 ps=81.2
xrbp pref vbp vss sky130_fd_pr__res_high_po w=1 l=100
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* nmos cascode gate: an l=0.5 diode at 2 uA/um over 25 k, 0.25 V above its source
* each block's cascode density then sets its own sink headroom (0.36 V in rx_fc at ss_cold)
* the resistor tracks the sinks poorly across res corners, so the drop is kept at 0.25 V to leave margin
xmpcn vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=40.6 ps=40.6
xmcn vbnc vbnc ncs vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=5.6 ps=5.6
xrcn ncs vss vss sky130_fd_pr__res_high_po w=1 l=76
xcbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pmos cascode gate: an l=0.15 diode at 1 uA/um under 25 k from vdd
xmncp vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.6 ps=10.6
xmcp vbpc vbpc pcs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=10.6 ps=10.6
xrcp vdd pcs vss sky130_fd_pr__res_high_po w=1 l=76
xcbpc vdd vbpc sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tail cascode gate: an l=0.15 diode at 14 uA/um, 2 n_units
* its density against the cascode's 0.45 uA/um leaves about 0.14 V on the rx_fc tail at ss_cold
xmntc vbtc vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2
xmtc vbtc vbtc vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
xcbtc vdd vbtc sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pair well: 20 k under the rx_fc common source, one n_unit, so the well sits about 0.2 V below it
* the resistor's spread moves the forward bias from about 0.17 V (res low) to 0.23 V (res high, ss_hot)
xrpw cs pw vss sky130_fd_pr__res_high_po w=0.69 l=41.3
xmpw pw vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.6 ps=10.6

* mim bottom plates on vbp, vbpc and vbtc, met3 over field; the other two sit on vss
cbottom_bp vbp vss 16f
cbottom_bpc vbpc vss 8f
cbottom_btc vbtc vss 8f

cwbp vbp vss 50f
cwbpc vbpc vss 50f
cwbnc vbnc vss 50f
cwbn vbn vss 50f
cwbtc vbtc vss 50f
cwpw pw vss 20f
.ends rx_bias
