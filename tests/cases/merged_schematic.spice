* a cascoded sink with a load, for the merged extraction tests
.subckt sink vdd vss inp out bias
xm1 mid inp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2 as=5 pd=12 ps=24
xm2 out bias mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xr1 out vdd vss sky130_fd_pr__res_high_po w=5.73 l=10
xr2 out vdd vss sky130_fd_pr__res_high_po w=5.73 l=10
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends sink
