.subckt startup vdd vss pg pc b core_ok

* sense of b
* a replica of the core's diode with its source on vss draws several I_U once the core runs,
* so the weak load loses by a wide margin at every corner
XMS sense b vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML1 l1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML2 l2 vss l1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML3 l3 vss l2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML4 l4 vss l3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML5 sense vss l4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* W=0.42 at L=20 stops the ss model on a negative pclm at -20 C, hence 0.5

* injectors on every gate that can hold the core off
* stacked long devices keep the off-state leakage in the fA range at ff and 105 C
XMI1 pg sense i1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2 i1 sense vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3 pc sense i2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4 i2 sense vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* status to the controller
Xok sense vss vss vdd vdd core_ok sky130_fd_sc_hd__inv_1

CWS sense vss 5f

.ends startup
