power: whole macro with the controller as kit cells, fast mode, mean supply power over whole oscillator periods

.include $ROOT/top/relax_osc.spice
.include $ROOT/top/skotem_analog.spice
.include $ROOT/top/skotem_ctrl_cells.spice

* macro supply, sensed
VDD vdd 0 pwl(0 0 1u {vdd})
VSENSE vdd vdd_macro 0

* bench drivers on a supply of their own, so their current is not counted
VDDB vddb 0 pwl(0 0 1u {vdd})
VREFS vref_src 0 {vref}
RREF vref_src vref 10k
VCLK clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Xclk clk_src 0 0 vddb vddb clk_ref sky130_fd_sc_hd__inv_1
VRST rst_src 0 pwl(0 0 2u 0 2.002u {vdd})
Xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
Xmode vddb 0 0 vddb vddb mode sky130_fd_sc_hd__buf_1

Xana vdd_macro 0 vref mode_q 0 0 core_ok osc_clk ramp skotem_analog
Xctl vdd_macro 0 clk_ref rst_n mode core_ok osc_clk mode_q count_mode valid
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15
+ skotem_ctrl_cells

* output loads
CLV valid 0 5f
CLM count_mode 0 5f

.option trtol=1
.csparam vsupply = {vdd}

.control
save v(osc_clk) i(vsense) v(valid) v(xctl.gate)
tran 10n 50u 0 10n
let supply_value = vsupply
let half = supply_value / 2
let t_start = 0
let t_stop = 0
meas tran t_open when v(xctl.gate)=half rise=1
meas tran t_start when v(osc_clk)=half rise=1 td=$&t_open
meas tran t_stop when v(osc_clk)=half rise=41 td=$&t_open
meas tran i_mean avg i(vsense) from=$&t_start to=$&t_stop
let p_uw = supply_value * i_mean * 1e6
let stretch_us = (t_stop - t_start) * 1e6
print stretch_us
print p_uw
.endc
.end
