* rx_out: class-ab output stage with floating-transistor quiescent control
.subckt rx_out vdd vss op on outp outn vbp vbpc vbnc vbn

* miller branch values, shared by all four branches (3.9 pF, 3.0 kohm)
* the zero sits near 14 MHz, below the output pole, so the slow corner with low passives keeps 54 degrees
.param cc_w=44 cc_l=44 rz_w=5 rz_l=46

* floating pfet gate bias
* the pfet replicas run below the density of the devices they copy, which offsets the drain-induced
* threshold shift of the output pfet at tt. both pfets sit in their own wells tied to source to
* keep vbabp above the sink knee at ss_cold.
xprep_out replica_p replica_p vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=2 ad=46.4 as=46.4 pd=161.16 ps=161.16
xprep_float vbabp vbabp replica_p replica_p sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=10 ad=290 as=290 pd=1005.8 ps=1005.8
xnrep_sink vbabp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16
xcrep_p vdd vbabp sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* floating nfet gate bias
xprep_source vbabn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=23.2 as=23.2 pd=81.16 ps=81.16
xnrep_float vbabn vbabn replica_n vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=40.58 ps=40.58
xnrep_out replica_n replica_n vss vss sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=1 ad=9.86 as=9.86 pd=34.58 ps=34.58
xcrep_n vbabn vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* outp output devices
xpout_p outp op vdd vdd sky130_fd_pr__pfet_01v8 w=8000 l=0.15 nf=80 ad=2320 as=2320 pd=8046.4 ps=8046.4
xnout_p outp gn_p vss vss sky130_fd_pr__nfet_01v8 w=4000 l=0.15 nf=40 ad=1160 as=1160 pd=4023.2 ps=4023.2

* outp floating pair
* the l=1 nfet sets the quiescent current. the floating pfet is wide so that gn_p follows op and the
* output nfet takes its share of the sinking, at the cost of a wider quiescent spread over corners.
xpfloat_p gn_p vbabp op op sky130_fd_pr__pfet_01v8 w=3600 l=0.15 nf=36 ad=1044.0 as=1044.0 pd=3620.88 ps=3620.88
xnfloat_p op vbabn gn_p vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=4 ad=104.4 as=104.4 pd=362.32 ps=362.32

* outp control source and sink, 20 units each
* the source cascode is two unit widths per unit and the sink cascode a quarter, which leaves about
* 0.23 V and 0.14 V on the units and matches source and sink within about 2 %.
xpsource_p source_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=20 ad=232 as=232 pd=811.6 ps=811.6
xpcasc_p op vbpc source_p vdd sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=16 ad=464 as=464 pd=1609.28 ps=1609.28
xncasc_p gn_p vbnc sink_p vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=20 ad=14.5 as=14.5 pd=61.6 ps=61.6
xnsink_p sink_p vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=58 as=58 pd=211.6 ps=211.6

* outp miller compensation
xrzero_p1 op comp_p1 vss sky130_fd_pr__res_high_po w={rz_w} l={rz_l}
xcmiller_p1 comp_p1 outp sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l}
xrzero_p2 gn_p comp_p2 vss sky130_fd_pr__res_high_po w={rz_w} l={rz_l}
xcmiller_p2 comp_p2 outp sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l}

* outp wire estimate
cwire_p1 op vss 30f
cwire_p2 gn_p vss 30f
cwire_p3 outp vss 60f

* outn output devices
xpout_n outn on vdd vdd sky130_fd_pr__pfet_01v8 w=8000 l=0.15 nf=80 ad=2320 as=2320 pd=8046.4 ps=8046.4
xnout_n outn gn_n vss vss sky130_fd_pr__nfet_01v8 w=4000 l=0.15 nf=40 ad=1160 as=1160 pd=4023.2 ps=4023.2

* outn floating pair
xpfloat_n gn_n vbabp on on sky130_fd_pr__pfet_01v8 w=3600 l=0.15 nf=36 ad=1044.0 as=1044.0 pd=3620.88 ps=3620.88
xnfloat_n on vbabn gn_n vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=4 ad=104.4 as=104.4 pd=362.32 ps=362.32

* outn control source and sink
xpsource_n source_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=20 ad=232 as=232 pd=811.6 ps=811.6
xpcasc_n on vbpc source_n vdd sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=16 ad=464 as=464 pd=1609.28 ps=1609.28
xncasc_n gn_n vbnc sink_n vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=20 ad=14.5 as=14.5 pd=61.6 ps=61.6
xnsink_n sink_n vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=58 as=58 pd=211.6 ps=211.6

* outn miller compensation
xrzero_n1 on comp_n1 vss sky130_fd_pr__res_high_po w={rz_w} l={rz_l}
xcmiller_n1 comp_n1 outn sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l}
xrzero_n2 gn_n comp_n2 vss sky130_fd_pr__res_high_po w={rz_w} l={rz_l}
xcmiller_n2 comp_n2 outn sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l}

* outn wire estimate
cwire_n1 on vss 30f
cwire_n2 gn_n vss 30f
cwire_n3 outn vss 60f

.ends rx_out
