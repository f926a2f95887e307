top_tt conversion: whole circuit in fast mode, one conversion at the temperature that benches/top_tt.sh sets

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
.ic v(ramp)=0
.include @OPERATING_POINT@

* The transient starts clamped on the operating point that benches/whole_op.sh finds without bypass.
* device bypass at reltol 1e-5, gear integration, as in benches/mode_change.sp
* With bypass at the default reltol and the trapezoidal rule, one conversion in three on the extracted
* blocks landed 2 to 6 % off the thermal bench's frequency, so a calibrated reading missed by up to 19 C.
* At reltol 1e-5 trtol rises to 1000, a step control of 10 at the default, and xtrtol keeps it against
* the cosimulation's A devices.
.option method=gear reltol=1e-5 trtol=1000 bypass=1
.csparam vsupply = {vdd}

.option klu
.control
set num_threads=1
set xtrtol=1000
save v(valid) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
option temp = @CELSIUS@
tran 10n 270u 0 10n
let supply_value = vsupply
let half = supply_value / 2
let t_valid = 1
meas tran t_valid when v(valid)=half rise=1
* the word is read half a clk_ref cycle into valid, after its bits have settled
let t_read = t_valid + 0.5e-6
let count = 0
let weight = 1
let bit = 0
while bit < 16
  let level = 0
  meas tran level find v(count$&bit) at=$&t_read
  if level > half
    let count = count + weight
  end
  let weight = 2 * weight
  let bit = bit + 1
end
print t_valid
print count
.endc
.end
