mode_change: whole circuit, first fast count after the controller switches the legs from precise mode, or with the legs held fast

.include $ROOT/top/relax_osc.spice
.include $ROOT/top/skotem_analog.spice
.include $ROOT/top/ctrl_cosim.spice

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10k

* bench clock, reset and mode through kit cells on a bench supply
* The mode pin is high from the start, so the controller raises mode_q at its first window boundary
* and opens the first window 8 cycles later.
VDDB vddb 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Xclk clk_src 0 0 vddb vddb clk_ref sky130_fd_sc_hd__inv_1
VRST rst_src 0 pwl(0 0 0.7u 0 0.702u {vdd})
Xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
Xmode vddb 0 0 vddb vddb mode sky130_fd_sc_hd__buf_1

* legs held in fast mode for the steady run, whose controller then drives only its own mode_q pin
Xfast vddb 0 0 vddb vddb mode_fast sky130_fd_sc_hd__buf_1

Xana vdd 0 vref @LEGS@ 0 0 core_ok osc_clk ramp skotem_analog
Xctl vdd 0 clk_ref rst_n mode core_ok osc_clk mode_q count_mode valid
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15
+ gate ctrl_cosim

.nodeset v(xana.pg)={vdd - 0.7893} v(xana.pc)={vdd - 1.2028} v(xana.b)=0.3958 v(xana.x)=0.0837
+ v(xana.y)=0.0837 v(xana.xcore.s1)={vdd - 0.2085} v(xana.xcore.s2)={vdd - 0.2085}
+ v(xana.xcore.q)={vdd - 1.2010} v(xana.xcore.u)={vdd - 1.1071} v(xana.xcore.r)=0.8560
+ v(xana.d2)=0.3932 v(xana.xcore.g1)=0.4606 v(xana.xcore.g2)=0.7416 v(xana.xcore.nb)=0.7078
.ic v(ramp)=0
.include @OPERATING_POINT@
.csparam vsupply = {vdd}

* device bypass at reltol 1e-5, gear integration
* At the default reltol a bypassed device may sit 1 mV off its terminals, and the weak-inversion core
* then wandered by 2 % in frequency over 100 us. trtol rises to 1000, which at this reltol is a step
* control of 10 at the default, and xtrtol keeps it against the cosimulation's A devices. Gear has
* no trapezoidal ringing after each reset and ran in about a third less time.
.option method=gear reltol=1e-5 trtol=1000 bypass=1

.control
set num_threads=1
set xtrtol=1000
save v(valid) v(gate) v(mode_q) v(count_mode) v(osc_clk) v(count0) v(count1) v(count2) v(count3) v(count4)
+ v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14)
+ v(count15)
tran 10n 267.5u 0 10n
.endc

* the first word against the osc_clk edges in the first gate, then the checks of the word's mode, of
* mode_q's lead and of the frequency
.include $ROOT/benches/edge_count.inc
.include $ROOT/benches/mode_change_checks.inc
.end
