.subckt out_mirror vdd vss pg pc mode_q trim0 trim1 iout ibias
XMUP1_1 sP1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMUP1_2 sP1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCP1 iout pc sP1 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUF1_1 sF1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMUF1_2 sF1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCF1 nf1 pc sF1 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSF1o nf1 mode_b iout vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF1d nf1 mode_q dump vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUT0b_1 sT0b pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCT0b nt0b pc sT0b vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XST0bo nt0b trim0_b m0 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST0bm m0 mode_b iout vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST0bd nt0b trim0 dump vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST0be nt0b mode_q dump vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB1_1 sB1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCB1 ibias pc sB1 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD dump dump vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends out_mirror
