* rx_atten: differential r-2r ladder in current mode, outp and outn into the pga summing nodes
* written by cells/rx_atten.py; change the script, not this file
.subckt rx_atten vdd vss outp outn sump sumn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5

* ladder, outp side
* unit r is 1199.7 ohm with its head term, at the width of the pga feedback string so that ratios track
xrp1 outp nodep1 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp2 nodep1 nodep2 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp3 nodep2 nodep3 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp4 nodep3 nodep4 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp5 nodep4 nodep5 vss sky130_fd_pr__res_high_po w=1.41 l=4.0

* 2r legs and termination, outp side
xrp0a outp legp0a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp0b legp0a legp0 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp1a nodep1 legp1a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp1b legp1a legp1 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp2a nodep2 legp2a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp2b legp2a legp2 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp3a nodep3 legp3a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp3b legp3a legp3 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp4a nodep4 legp4a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp4b legp4a legp4 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp5a nodep5 legp5a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrp5b legp5a legp5 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrpta nodep5 legpta vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrptb legpta legpt vss sky130_fd_pr__res_high_po w=1.41 l=4.0

* leg switches, outp side
* nfet alone, because a pfet with 0.7 V on its channel is nearly off at 1.62 V
* 360 um gives 0.9% of 2r at ss_cold with 0.70 V on the channel and 1.9% at 0.75 V, where the
* resistance has doubled. a wider switch puts more channel and overlap charge on the summing node
xmsp0 legp0 enable0 sump vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcp0 legp0 enable_n0 common0 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmsp1 legp1 enable1 sump vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcp1 legp1 enable_n1 common1 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmsp2 legp2 enable2 sump vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcp2 legp2 enable_n2 common2 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmsp3 legp3 enable3 sump vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcp3 legp3 enable_n3 common3 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmsp4 legp4 enable4 sump vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcp4 legp4 enable_n4 common4 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmsp5 legp5 enable5 sump vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcp5 legp5 enable_n5 common5 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
* the termination carries the same switch, always on, so every section divides alike
xmtp legpt vdd common_t vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48

* ladder, outn side
xrn1 outn noden1 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn2 noden1 noden2 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn3 noden2 noden3 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn4 noden3 noden4 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn5 noden4 noden5 vss sky130_fd_pr__res_high_po w=1.41 l=4.0

* 2r legs and termination, outn side
xrn0a outn legn0a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn0b legn0a legn0 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn1a noden1 legn1a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn1b legn1a legn1 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn2a noden2 legn2a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn2b legn2a legn2 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn3a noden3 legn3a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn3b legn3a legn3 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn4a noden4 legn4a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn4b legn4a legn4 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn5a noden5 legn5a vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrn5b legn5a legn5 vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrnta noden5 legnta vss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrntb legnta legnt vss sky130_fd_pr__res_high_po w=1.41 l=4.0

* leg switches, outn side
xmsn0 legn0 enable0 sumn vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcn0 legn0 enable_n0 common0 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmsn1 legn1 enable1 sumn vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcn1 legn1 enable_n1 common1 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmsn2 legn2 enable2 sumn vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcn2 legn2 enable_n2 common2 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmsn3 legn3 enable3 sumn vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcn3 legn3 enable_n3 common3 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmsn4 legn4 enable4 sumn vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcn4 legn4 enable_n4 common4 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmsn5 legn5 enable5 sumn vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmcn5 legn5 enable_n5 common5 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48
xmtn legnt vdd common_t vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=6 ad=104.4 as=104.4 pd=363.48 ps=363.48

* gate drivers, two inverters per leg pair
* each stage drives two switch gates (about 1 pF) with edges under 0.3 ns at ss_cold, so that at a
* jump the old and the new leg cross within 0.1 ns and the summing nodes never lose their input for longer
xmi0an enable_n0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi0ap enable_n0 coarse0 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmi0bn enable0 enable_n0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi0bp enable0 enable_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmi1an enable_n1 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi1ap enable_n1 coarse1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmi1bn enable1 enable_n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi1bp enable1 enable_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmi2an enable_n2 coarse2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi2ap enable_n2 coarse2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmi2bn enable2 enable_n2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi2bp enable2 enable_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmi3an enable_n3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi3ap enable_n3 coarse3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmi3bn enable3 enable_n3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi3bp enable3 enable_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmi4an enable_n4 coarse4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi4ap enable_n4 coarse4 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmi4bn enable4 enable_n4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi4bp enable4 enable_n4 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmi5an enable_n5 coarse5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi5ap enable_n5 coarse5 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmi5bn enable5 enable_n5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmi5bp enable5 enable_n5 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16

* wire estimates
cwsump sump vss 60f
cwsumn sumn vss 60f
cwoutp outp vss 30f
cwoutn outn vss 30f
cwnodep1 nodep1 vss 5f
cwnodep2 nodep2 vss 5f
cwnodep3 nodep3 vss 5f
cwnodep4 nodep4 vss 5f
cwnodep5 nodep5 vss 5f
cwnoden1 noden1 vss 5f
cwnoden2 noden2 vss 5f
cwnoden3 noden3 vss 5f
cwnoden4 noden4 vss 5f
cwnoden5 noden5 vss 5f
cwlegp0 legp0 vss 10f
cwlegp1 legp1 vss 10f
cwlegp2 legp2 vss 10f
cwlegp3 legp3 vss 10f
cwlegp4 legp4 vss 10f
cwlegp5 legp5 vss 10f
cwlegpt legpt vss 10f
cwlegn0 legn0 vss 10f
cwlegn1 legn1 vss 10f
cwlegn2 legn2 vss 10f
cwlegn3 legn3 vss 10f
cwlegn4 legn4 vss 10f
cwlegn5 legn5 vss 10f
cwlegnt legnt vss 10f
cwcommon0 common0 vss 20f
cwcommon1 common1 vss 20f
cwcommon2 common2 vss 20f
cwcommon3 common3 vss 20f
cwcommon4 common4 vss 20f
cwcommon5 common5 vss 20f
cwcommon_t common_t vss 20f
cwenable0 enable0 vss 30f
cwenable_n0 enable_n0 vss 30f
cwcoarse0 coarse0 vss 10f
cwenable1 enable1 vss 30f
cwenable_n1 enable_n1 vss 30f
cwcoarse1 coarse1 vss 10f
cwenable2 enable2 vss 30f
cwenable_n2 enable_n2 vss 30f
cwcoarse2 coarse2 vss 10f
cwenable3 enable3 vss 30f
cwenable_n3 enable_n3 vss 30f
cwcoarse3 coarse3 vss 10f
cwenable4 enable4 vss 30f
cwenable_n4 enable_n4 vss 30f
cwcoarse4 coarse4 vss 10f
cwenable5 enable5 vss 30f
cwenable_n5 enable_n5 vss 30f
cwcoarse5 coarse5 vss 10f
.ends rx_atten
