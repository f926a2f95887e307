power: whole macro with the controller as kit cells, fast mode, mean supply power over whole oscillator periods

.include $ROOT/top/relax_osc.spice
.include $ROOT/top/skotem_analog.spice
.include $ROOT/top/skotem_ctrl_cells.spice

* macro supply, sensed; the run starts from the operating point with an empty ramp capacitor
VDD vdd 0 {vdd}
VSENSE vdd vdd_macro 0

* bench drivers on a supply of their own, so their current is not counted
VDDB vddb 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10k
VCLK clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Xclk clk_src 0 0 vddb vddb clk_ref sky130_fd_sc_hd__inv_1
VRST rst_src 0 pwl(0 0 0.7u 0 0.702u {vdd})
Xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
Xmode vddb 0 0 vddb vddb mode sky130_fd_sc_hd__buf_1

Xana vdd_macro 0 vref mode_q 0 0 core_ok osc_clk ramp skotem_analog
Xctl vdd_macro 0 clk_ref rst_n mode core_ok osc_clk mode_q count_mode valid
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15
+ skotem_ctrl_cells

* output loads
CLV valid 0 5f
CLM count_mode 0 5f

.nodeset v(xana.pg)={vdd - 0.81} v(xana.pc)={vdd - 1.20} v(xana.b)=0.41 v(xana.x)=0.084 v(xana.y)=0.084
+ v(xana.xcore.s1)={vdd - 0.21} v(xana.xcore.s2)={vdd - 0.21} v(xana.xcore.q)={vdd - 1.20} v(xana.xcore.u)={vdd - 1.11}
+ v(xana.xcore.g1)=0.46 v(xana.xcore.g2)=0.74 v(xana.xcore.nb)=0.65 v(xana.d2)=0.41 v(xana.xcore.r)=0.87
.ic v(ramp)=0
* the operating point that benches/power.sh finds without bypass
.include @OPERATING_POINT@

* device bypass, because the idle kit cells take most of the load time
.option trtol=1 bypass=1
.csparam vsupply = {vdd}

.control
save v(osc_clk) i(vsense) v(valid) v(xctl.gate)
tran 10n 37u 0 10n
let supply_value = vsupply
let half = supply_value / 2
let t_start = 0
let t_stop = 0
meas tran t_open when v(xctl.gate)=half rise=1
meas tran t_start when v(osc_clk)=half rise=1 td=$&t_open
* 54 periods, just over 20 us in fast mode at tt
meas tran t_stop when v(osc_clk)=half rise=55 td=$&t_open
meas tran i_mean avg i(vsense) from=$&t_start to=$&t_stop
let p_uw = supply_value * i_mean * 1e6
let stretch_us = (t_stop - t_start) * 1e6
print stretch_us
print p_uw
.endc
.end
