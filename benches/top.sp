top: whole circuit in fast mode, one conversion at the corner, count against osc_clk edges in the gate

.include $ROOT/top/relax_osc.spice
.include $ROOT/top/skotem_analog.spice
.include $ROOT/top/ctrl_cosim.spice

* the run starts from the operating point with an empty ramp capacitor
VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10k

* bench clock, reset and mode through kit cells on a bench supply
VDDB vddb 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Xclk clk_src 0 0 vddb vddb clk_ref sky130_fd_sc_hd__inv_1
VRST rst_src 0 pwl(0 0 0.7u 0 0.702u {vdd})
Xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
Xmode vddb 0 0 vddb vddb mode sky130_fd_sc_hd__buf_1

Xana vdd 0 vref mode_q 0 0 core_ok osc_clk ramp skotem_analog
Xctl vdd 0 clk_ref rst_n mode core_ok osc_clk mode_q count_mode valid
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15
+ gate ctrl_cosim

.nodeset v(xana.pg)={vdd - 0.81} v(xana.pc)={vdd - 1.20} v(xana.b)=0.41 v(xana.x)=0.084 v(xana.y)=0.084
+ v(xana.xcore.s1)={vdd - 0.21} v(xana.xcore.s2)={vdd - 0.21} v(xana.xcore.q)={vdd - 1.20} v(xana.xcore.u)={vdd - 1.11}
+ v(xana.xcore.g1)=0.46 v(xana.xcore.g2)=0.74 v(xana.xcore.nb)=0.65 v(xana.d2)=0.41 v(xana.xcore.r)=0.87
+ v(xana.xstart.okbar)=0 v(xana.xstart.okpre)={vdd} v(xana.xstart.psense)={vdd} v(xana.xstart.kick)=0
+ v(xana.xstart.supply_ok)={vdd} v(xana.xstart.nsense)=0 v(core_ok)={vdd}
.ic v(ramp)=0

* The transient starts clamped on the operating point that benches/whole_op.sh finds without bypass
* (benches/top.sh). With bypass the operating point of the extracted blocks was a false state at tt:
* pg near 0.6 V, core_ok and the controller's inputs at mid-supply, and a count of 0.
.include @OPERATING_POINT@
* device bypass at reltol 1e-5, gear integration, as in benches/mode_change.sp and
* benches/top_tt_conversion.sp: at the default reltol the bypassed core wandered, and the count read up
* to 4.6 % above the same deck at these settings (ff_hot, extracted blocks)
.option method=gear reltol=1e-5 trtol=1000 bypass=1
.csparam vsupply = {vdd}

.control
set num_threads=1
set xtrtol=1000
save v(valid) v(gate) v(osc_clk) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
tran 10n 270u 0 10n
.endc

* the count against the osc_clk edges in the gate
.include $ROOT/benches/edge_count.inc
.end
