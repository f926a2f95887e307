.subckt pair vdd vss b x y
XMN1_1 b b x vss sky130_fd_pr__nfet_01v8_lvt W=27 L=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMN1_2 b b x vss sky130_fd_pr__nfet_01v8_lvt W=27 L=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMN2_1 d2 b y vss sky130_fd_pr__nfet_01v8_lvt W=27 L=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMN21 d2 b y vss sky130_fd_pr__nfet_01v8_lvt W=27 L=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
.ends pair
