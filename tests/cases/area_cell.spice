* test input for the area estimate: one device of each kind with round sizes
.subckt area_cell a b vss
.param rw=1 rl=10
xcap a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xres a b vss sky130_fd_pr__res_high_po w={rw} l={rl}
xfet a b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
+ nf=2 ad=1 as=1 pd=1 ps=1
cwire a vss 10f
.ends area_cell
