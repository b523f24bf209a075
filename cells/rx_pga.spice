* rx_pga: inverting fully differential amplifier with tapped feedback strings
.subckt rx_pga vdd vss sump sumn gp gn drvp drvn tgc_outp tgc_outn vcm fine0 fine1 fine2 fine3 fine4 fine5
+ vbp vbn

* local bias lines, mirrored from rx_bias through one device each
* the tail's drain follows the input common mode, and through its gate overlap it put that signal on
* the shared vbp, where rx_fc's tail took it up: the stage's common-mode gain margin fell from 43.7 to
* 6.3 dB at ss_cold_rc_low (loop bench). each line here sits on its own diode with a mim to its rail
xmnref pref vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=23.2 as=23.2 pd=81.16 ps=81.16
xcpref vdd pref sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmpnref nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=40.58 ps=40.58
xmnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xcnref nref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tail, 50 p_units on the local pmos line
xmtail cs pref vdd vdd sky130_fd_pr__pfet_01v8 w=2000 l=0.5 nf=50 ad=580 as=580 pd=2029 ps=2029

* input pair, 0.25 mA per side at about 0.6 uA/um
* pmos, because an nfet at 0.7 V leaves its tail under 0.1 V at ss_cold. minimum length and a forward-biased
* well keep vsg near 0.8 V there; the width is set by the gate capacitance on the summing node, which sees
* 2 to 2.5 k, and by the noise of the loads that this gm must outweigh
xm1 d1 gp cs pw sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=11 ad=127.6 as=127.6 pd=446.38 ps=446.38
xm2 d2 gn cs pw sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=11 ad=127.6 as=127.6 pd=446.38 ps=446.38

* pair cascodes in the pair's well
* the 0.15 um pair alone has about 2 k of output resistance, which left 39 dB of open-loop gain and a
* quarter dB of extra coarse step
xmc1 x1 gc d1 pw sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=11 ad=127.6 as=127.6 pd=446.38 ps=446.38
xmc2 x2 gc d2 pw sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=11 ad=127.6 as=127.6 pd=446.38 ps=446.38

* pair well and cascode gate from one n_unit hung below the common source
* 20 k puts the well about 0.2 V below cs, 15 k more and a diode at the cascodes' density put the cascode
* gate so that the pair keeps 0.25 to 0.34 V. less costs vsg through the short pair's drain-induced shift
xrpw cs pw vss sky130_fd_pr__res_high_po w=0.69 l=41.3
xrgc pw ns vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xmgc gc gc ns pw sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xmpw gc nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58

* first-stage loads, diodes for the common mode through a 10 k midpoint
* a rising input common mode squeezes the tail, and through these loads that reaches the output stage
* as 1/gm only, so the pair's own common-mode path stays near -24 dB and never crosses 180 degrees.
* l=2 in strong inversion, because at l=0.5 their flicker and thermal noise was twice the pair's.
* 40 k put the midpoint pole near 20 MHz, inside the common-mode loop
xrmp x1 mid vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xrmn x2 mid vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xml1 x1 mid vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=18.56 as=18.56 pd=68.64 ps=68.64
xml2 x2 mid vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=18.56 as=18.56 pd=68.64 ps=68.64

* output sinks, 1.25 times the loads
xmop drvp x1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=10 ad=23.2 as=23.2 pd=85.8 ps=85.8
xmon drvn x2 vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=10 ad=23.2 as=23.2 pd=85.8 ps=85.8

* miller compensation, about 2.3 pF with 1.66 k
* the resistor puts a zero near 55 MHz, which holds the margin at tap 0 with 2.7 R at ss_cold_rc_low
xrzp x1 zp vss sky130_fd_pr__res_high_po w=1.41 l=6.0
xccp zp drvp sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xrzn x2 zn vss sky130_fd_pr__res_high_po w=1.41 l=6.0
xccn zn drvn sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* output sources, the whole current from the common-mode mirror
* with no fixed share the output common mode departs by only the error pair's share of a current mismatch
xmsp drvp cmg vdd vdd sky130_fd_pr__pfet_01v8 w=156 l=0.3 nf=12 ad=45.24 as=45.24 pd=162.96 ps=162.96
xmsn drvn cmg vdd vdd sky130_fd_pr__pfet_01v8 w=156 l=0.3 nf=12 ad=45.24 as=45.24 pd=162.96 ps=162.96

* common-mode sense, 40 k per side, and a pole-zero lag near 0.9 and 4.3 MHz
* the lag takes the loop from 26 dB at dc to a crossover near 10 MHz, below the mirror pole
xrcsp tgc_outp sense vss sky130_fd_pr__res_high_po w=0.69 l=84
xrcsn tgc_outn sense vss sky130_fd_pr__res_high_po w=0.69 l=84
xrlag sense lag vss sky130_fd_pr__res_high_po w=0.69 l=10
xclag lag vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* common-mode error pair, 8 n_units, and the mirror into the output sources
* a rising common mode takes current from the vcm side, so the sources push less
xmet te nref vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64
xmes da sense te vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=4 ad=58 as=58 pd=202.32 ps=202.32
xmer cmg vcm te vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=4 ad=58 as=58 pd=202.32 ps=202.32
xmda da da vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16
xmdb cmg cmg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16

* feedback capacitor, about 0.26 pF from each output to its summing node, bottom plate on the output
* the ladder's switches put about 2 pF on each summing node, which with the 2 R to 3 R source and the
* string makes a pole near the loop's crossover; without the capacitor the loop reads 40 degrees at
* code 0 (tgc_loop, tt)
xclp sump tgc_outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcln sumn tgc_outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* feedback strings, unit w=1.41 like the ladder
* from each output 9 pieces to tap 0 (8.93 R), then one piece per tap
* the taps step by 1.042 dB, not 1.00, because the loop's finite gain and the feedback capacitor take 0.05 to 0.3 dB
* at 3 MHz, more at tap 5 and on leg 0; with exact 1 dB taps the range from code 0 to 35 read 34.85 dB
xrsp0 tgc_outn sp1 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsp1 sp1 sp2 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsp2 sp2 sp3 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsp3 sp3 sp4 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsp4 sp4 sp5 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsp5 sp5 sp6 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsp6 sp6 sp7 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsp7 sp7 sp8 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsp8 sp8 tp0 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrtp1 tp0 tp1 vss sky130_fd_pr__res_high_po w=1.41 l=4.722
xrtp2 tp1 tp2 vss sky130_fd_pr__res_high_po w=1.41 l=5.477
xrtp3 tp2 tp3 vss sky130_fd_pr__res_high_po w=1.41 l=6.329
xrtp4 tp3 tp4 vss sky130_fd_pr__res_high_po w=1.41 l=7.289
xrtp5 tp4 tp5 vss sky130_fd_pr__res_high_po w=1.41 l=8.372

xrsn0 tgc_outp sn1 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsn1 sn1 sn2 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsn2 sn2 sn3 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsn3 sn3 sn4 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsn4 sn4 sn5 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsn5 sn5 sn6 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsn6 sn6 sn7 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsn7 sn7 sn8 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrsn8 sn8 tn0 vss sky130_fd_pr__res_high_po w=1.41 l=3.962
xrtn1 tn0 tn1 vss sky130_fd_pr__res_high_po w=1.41 l=4.722
xrtn2 tn1 tn2 vss sky130_fd_pr__res_high_po w=1.41 l=5.477
xrtn3 tn2 tn3 vss sky130_fd_pr__res_high_po w=1.41 l=6.329
xrtn4 tn3 tn4 vss sky130_fd_pr__res_high_po w=1.41 l=7.289
xrtn5 tn4 tn5 vss sky130_fd_pr__res_high_po w=1.41 l=8.372

* tap switches, one size at every tap
* 160 ohm at ss_cold, 1.5 % of 8.93 R. at w=100 the off switches along the string and on the summing
* node took the margin at tap 5 with 2.7 R to 43 degrees
xswp0 tp0 on0 sump vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16
xswn0 tn0 on0 sumn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16
xswp1 tp1 on1 sump vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16
xswn1 tn1 on1 sumn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16
xswp2 tp2 on2 sump vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16
xswn2 tn2 on2 sumn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16
xswp3 tp3 on3 sump vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16
xswn3 tn3 on3 sumn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16
xswp4 tp4 on4 sump vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16
xswn4 tn4 on4 sumn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16
xswp5 tp5 on5 sump vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16
xswn5 tn5 on5 sumn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=51.16 ps=51.16

* gate drivers, two inverters per tap
xdi0n off0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xdi0p off0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdo0n on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdo0p on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xdi1n off1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xdi1p off1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdo1n on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdo1p on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xdi2n off2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xdi2p off2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdo2n on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdo2p on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xdi3n off3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xdi3p off3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdo3n on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdo3p on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xdi4n off4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xdi4p off4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdo4n on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdo4p on4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xdi5n off5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xdi5p off5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdo5n on5 off5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdo5p on5 off5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58

* wire estimates
cwgp gp vss 20f
cwgn gn vss 20f
cwsump sump vss 30f
cwsumn sumn vss 30f
cwx1 x1 vss 20f
cwx2 x2 vss 20f
cwdrvp drvp vss 30f
cwdrvn drvn vss 30f
cwcs cs vss 30f
cwgc gc vss 20f
cwcmg cmg vss 20f
cwsense sense vss 20f
cwmid mid vss 20f
cwd1 d1 vss 20f
cwd2 d2 vss 20f
cwpref pref vss 20f
cwnref nref vss 20f

* mim bottom plates on the outputs
cbottom_ccp drvp vss 20f
cbottom_ccn drvn vss 20f
cbottom_clp tgc_outn vss 3f
cbottom_cln tgc_outp vss 3f
cbottom_pref pref vss 8f
.ends rx_pga
