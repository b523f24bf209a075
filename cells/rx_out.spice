* rx_out: class-ab output stage with floating-transistor quiescent control
.subckt rx_out vdd vss op on outp outn vbp vbnc vbn

* miller branch values, shared by all four branches (3.9 pF, 3.0 kohm)
* the zero sits near 14 MHz, below the output pole, so the slow corner with low passives keeps 53 degrees
* the nulling resistor is a single strip at one of the kit's drawn widths (3.07 kohm)
.param cc_w=44 cc_l=44 rz_w=5.73 rz_l=52.9

* floating pfet gate bias
* the output pfet's replica runs below the density of the output pfet, which offsets the drain-induced
* threshold shift of the output pfet at tt. both pfets sit in their own wells tied to source to
* keep vbabp above the sink knee at ss_cold.
* the four pfets of this loop are l=0.17. shorter ones at the fast corner carry a current that follows
* their drain voltage, so the output pfet's follows the output and the quiescent current follows vdd.
* l=0.17 leaves vbabp 0.15 v at ss_cold, 60 mv above the sink's saturation voltage.
* l=0.18 would leave 0.10 v.
xprep_out replica_p replica_p vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.17 nf=6 ad=23.1986 as=30.9314 pd=161.73 ps=215.64
xprep_float vbabp vbabp replica_p replica_p sky130_fd_pr__pfet_01v8 w=1000 l=0.17 nf=37 ad=148.908 as=148.908 pd=1037.97 ps=1037.97
xnrep_sink vbabp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcrep_p vdd vbabp sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* floating nfet gate bias
xprep_source vbabn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=3 ad=15.4657 as=15.4657 pd=107.82 ps=107.82
xnrep_float vbabn vbabn replica_n vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xnrep_out replica_n replica_n vss vss sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16
xcrep_n vbabn vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* source cascode gate bias
* the l=0.5 cascodes need their gates about 0.3 V below the vbpc of rx_bias, which is made for l=0.15
* cascodes, and on vbpc the source units sat in triode. each half's replica stacks a copy of one unit's
* share of its cascode on a long pfet in triode, which keeps 0.24 to 0.29 V on the source units at
* every corner (saturation voltage 71 to 86 mV), so the block takes no vbpc from rx_bias.
* two n_units, one unit's current for each half
xnrep_casc vbpcl vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 80 um is one unit's share of the 1600 um cascode
xprep_casc_p vbpcl vbpcl casc_top_p vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=3 ad=15.4657 as=15.4657 pd=107.82 ps=107.82
* w/l of 5.3 sets the drop, one finger as tall as the cascode row's
xprep_top_p casc_top_p vbpcl vdd vdd sky130_fd_pr__pfet_01v8 w=26.665 l=5 nf=1 ad=7.7329 as=7.7329 pd=53.91 ps=53.91
xprep_casc_n vbpcl vbpcl casc_top_n vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=3 ad=15.4657 as=15.4657 pd=107.82 ps=107.82
xprep_top_n casc_top_n vbpcl vdd vdd sky130_fd_pr__pfet_01v8 w=26.665 l=5 nf=1 ad=7.7329 as=7.7329 pd=53.91 ps=53.91

* outp output devices
* the pfet is wide and low in current density so that its gate bias stack fits 1.62 V at ss_cold
xpout_p outp op vdd vdd sky130_fd_pr__pfet_01v8 w=8000 l=0.17 nf=292 ad=1159.91 as=1175.79 pd=8084.02 ps=8194.76
xnout_p outp gn_p vss vss sky130_fd_pr__nfet_01v8 w=4000 l=0.15 nf=146 ad=579.953 as=587.897 pd=4042.01 ps=4097.38

* outp floating pair
* the l=1 nfet sets the quiescent current. the floating pfet is wide so that gn_p follows op and the
* output nfet takes its share of the sinking. it carries 11 % of the control current at ss_cold and
* a third at ff_cold, and a narrower one costs range a distortion at ss_cold_rc_low.
xpfloat_p gn_p vbabp op op sky130_fd_pr__pfet_01v8 w=3600 l=0.17 nf=131 ad=525.967 as=525.967 pd=3665.64 ps=3665.64
xnfloat_p op vbabn gn_p vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=14 ad=52.2014 as=59.6587 pd=364.07 ps=416.08

* outp control source and sink, 20 units each
* the source units are 3 % wider than 20 p_units to make up for their lower drain voltage against the
* diode reference in rx_bias, so source and sink agree within 4 % at every corner. the sink cascode is
* a quarter of the unit width and leaves the n_units 0.17 to 0.24 V.
xpsource_p source_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=824 l=0.5 nf=30 ad=119.48 as=123.46 pd=832.7 ps=860.45
xpcasc_p op vbpcl source_p vdd sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=59 ad=235.944 as=235.944 pd=1644.6 ps=1644.6
xncasc_p gn_p vbnc sink_p vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xnsink_p sink_p vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9

* outp miller compensation
xrzero_p1 op comp_p1 vss sky130_fd_pr__res_high_po w={rz_w} l={rz_l}
xcmiller_p1 comp_p1 outp sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l}
xrzero_p2 gn_p comp_p2 vss sky130_fd_pr__res_high_po w={rz_w} l={rz_l}
xcmiller_p2 comp_p2 outp sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l}

* outn output devices
xpout_n outn on vdd vdd sky130_fd_pr__pfet_01v8 w=8000 l=0.17 nf=292 ad=1159.91 as=1175.79 pd=8084.02 ps=8194.76
xnout_n outn gn_n vss vss sky130_fd_pr__nfet_01v8 w=4000 l=0.15 nf=146 ad=579.953 as=587.897 pd=4042.01 ps=4097.38

* outn floating pair
xpfloat_n gn_n vbabp on on sky130_fd_pr__pfet_01v8 w=3600 l=0.17 nf=131 ad=525.967 as=525.967 pd=3665.64 ps=3665.64
xnfloat_n on vbabn gn_n vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=14 ad=52.2014 as=59.6587 pd=364.07 ps=416.08

* outn control source and sink
xpsource_n source_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=824 l=0.5 nf=30 ad=119.48 as=123.46 pd=832.7 ps=860.45
xpcasc_n on vbpcl source_n vdd sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=59 ad=235.944 as=235.944 pd=1644.6 ps=1644.6
xncasc_n gn_n vbnc sink_n vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xnsink_n sink_n vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9

* outn miller compensation
xrzero_n1 on comp_n1 vss sky130_fd_pr__res_high_po w={rz_w} l={rz_l}
xcmiller_n1 comp_n1 outn sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l}
xrzero_n2 gn_n comp_n2 vss sky130_fd_pr__res_high_po w={rz_w} l={rz_l}
xcmiller_n2 comp_n2 outn sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l}

.ends rx_out
