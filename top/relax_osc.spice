.subckt relax_osc vdd vss ramp vref ibias osc_clk

* ramp capacitor, 330 fF at the typical MIM corner, top plate (c0) on the ramp
XC1 ramp vss sky130_fd_pr__cap_mim_m3_1 W=12.7 L=12.7

XCMP vdd vss ramp vref ibias cmp comparator
XRST vdd vss cmp ramp osc_clk osc_reset

* wire load estimates
CWR ramp vss 20f
CWC cmp vss 5f

.ends relax_osc
