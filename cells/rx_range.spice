* rx_range: feedback network, rf || cr from outn to inp and from outp to inn
.subckt rx_range vdd vss inp inn outp outn range

* range decode, low selects range a
* the pin sees only the first inverter, which also drives the large nfet switch gates
xmi1n enable_a range vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16
xmi1p enable_a range vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=6.96 as=6.96 pd=25.16 ps=25.16
xmi2n enable_a_n enable_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmi2p enable_a_n enable_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* range b, always connected, outn to inp
* 100 ohm segments, 20 um wide for 0.1 mA/um at 2 mA and to keep the head term near 17 ohm
xrbp1 outn bp1 vss sky130_fd_pr__res_high_po w=20 l=4.86
xrbp2 bp1 bp2 vss sky130_fd_pr__res_high_po w=20 l=4.86
xrbp3 bp2 bp3 vss sky130_fd_pr__res_high_po w=20 l=4.86
xrbp4 bp3 inp vss sky130_fd_pr__res_high_po w=20 l=4.86
* cr_b 70 pF, met3 bottom plate (c1) on the summing node, its substrate parasitic estimated below
xcbp outn inp sky130_fd_pr__cap_mim_m3_1 w=186.4 l=186.4

* range b, outp to inn
xrbn1 outp bn1 vss sky130_fd_pr__res_high_po w=20 l=4.86
xrbn2 bn1 bn2 vss sky130_fd_pr__res_high_po w=20 l=4.86
xrbn3 bn2 bn3 vss sky130_fd_pr__res_high_po w=20 l=4.86
xrbn4 bn3 inn vss sky130_fd_pr__res_high_po w=20 l=4.86
xcbn outp inn sky130_fd_pr__cap_mim_m3_1 w=186.4 l=186.4

* range a branch, outn to inp
* r_x is trimmed a little under 400 ohm for the switch in series (0.18 ohm at tt, range_ron bench), so the parallel pair is 200 ohm
xrxp1 outn xp1 vss sky130_fd_pr__res_high_po w=20 l=4.854
xrxp2 xp1 xp2 vss sky130_fd_pr__res_high_po w=20 l=4.854
xrxp3 xp2 xp3 vss sky130_fd_pr__res_high_po w=20 l=4.854
xrxp4 xp3 midp vss sky130_fd_pr__res_high_po w=20 l=4.854
* cr_x 40 pF, so range a has 110 pF in all
xcxp outn midp sky130_fd_pr__cap_mim_m3_1 w=141.4 l=141.4

* range a switch, inp side
* the summing node near 0.7 V leaves the pfet almost off, so the nfet is sized alone: 1.3 ohm at ss_cold and 0.76 V (range_ron bench)
* 10 ohm was enough for the margin but not for range A THD with low passives, where the summing node swings most
* p-well on vss, because a source-tied well needs a deep n-well and its drain junction would forward bias in range b
xmsp midp enable_a inp vss sky130_fd_pr__nfet_01v8 w=14400 l=0.15 nf=288 ad=4176 as=4176 pd=14568 ps=14568
xmspp midp enable_a_n inp vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=4 ad=58 as=58 pd=202.3 ps=202.3

* range a branch, outp to inn
xrxn1 outp xn1 vss sky130_fd_pr__res_high_po w=20 l=4.854
xrxn2 xn1 xn2 vss sky130_fd_pr__res_high_po w=20 l=4.854
xrxn3 xn2 xn3 vss sky130_fd_pr__res_high_po w=20 l=4.854
xrxn4 xn3 midn vss sky130_fd_pr__res_high_po w=20 l=4.854
xcxn outp midn sky130_fd_pr__cap_mim_m3_1 w=141.4 l=141.4

* range a switch, inn side
xmsn midn enable_a inn vss sky130_fd_pr__nfet_01v8 w=14400 l=0.15 nf=288 ad=4176 as=4176 pd=14568 ps=14568
xmsnp midn enable_a_n inn vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=4 ad=58 as=58 pd=202.3 ps=202.3

* wire estimates
cwinp inp vss 50f
cwinn inn vss 50f
cwoutp outp vss 50f
cwoutn outn vss 50f
cwmidp midp vss 30f
cwmidn midn vss 30f
cwen enable_a vss 40f
cwenn enable_a_n vss 20f
cwbp1 bp1 vss 10f
cwbp2 bp2 vss 10f
cwbp3 bp3 vss 10f
cwbn1 bn1 vss 10f
cwbn2 bn2 vss 10f
cwbn3 bn3 vss 10f
cwxp1 xp1 vss 10f
cwxp2 xp2 vss 10f
cwxp3 xp3 vss 10f
cwxn1 xn1 vss 10f
cwxn2 xn2 vss 10f
cwxn3 xn3 vss 10f

* mim bottom plates, met3 over field at 12.4 aF/um2 and 41 aF/um, which the kit's model leaves out
cbottom_bp inp vss 460f
cbottom_bn inn vss 460f
cbottom_xp midp vss 270f
cbottom_xn midn vss 270f
.ends rx_range
