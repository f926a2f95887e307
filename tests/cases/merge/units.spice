* three units in parallel, one of them with drain and source swapped, a unit of another width, and a capacitor
.subckt block vdd vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=5 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=1
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=7 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=4 ps=12 w=5 l=1
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=4 ps=12 w=5 l=1
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 a b 1e-15
.ends block
