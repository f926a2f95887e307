.subckt osc_reset vdd vss cmp ramp osc_clk

* pulse latch, set by the comparator, cleared by stop
* The pulse lasts until stop rises whatever the comparator does. If the
* comparator is still high when stop falls again, a new pulse starts, so the
* oscillator also recovers from a ramp left above VREF at power-up.
XQ1 qb cmp qa vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ2 qa q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ3 qb cmp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ4 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ5 q stop qc vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ6 qc qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ7 q stop vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ8 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pulse delay, 3 ns at tt and 14 tau at ss, 1.62 V, 105 C
XD1N d1 q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P d1 q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2N d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3N d3 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4N stop d3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4P stop d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch driver and clock buffer
XB1N qn q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P qn q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N gate qn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P gate qn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3N osc_clk qn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB3P osc_clk qn vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=4.26 ps=4.26

* stacked discharge switch
* W sets tau (0.35 ns at ss, 1.62 V, 105 C). At ff, 1.98 V, 105 C and 0.45 V
* the stack leaks 0.05 nA, where one device of the same size leaks 0.14 nA.
XS1 ramp gate mid vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 mid gate vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy on the ramp, turned on just after the switch opens, takes back the
* channel charge that the switch leaves on the capacitor (12 mV without it,
* W fitted in simulation)
XGN gaten gate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP gaten gate vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSD ramp gaten ramp vss sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

.ends osc_reset
