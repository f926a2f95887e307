* ptat_core, in the form of an extracted netlist: devices numbered, nets named
.subckt ptat_core vdd vss pg pc b x y d2
X3 pg r d2 vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X4 r d2 x vss sky130_fd_pr__nfet_01v8_lvt ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=9
X5 b q s2 vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X6 q u s1 vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
Cw0 r vss 1.2e-15
.ends ptat_core
