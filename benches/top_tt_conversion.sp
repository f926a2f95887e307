top_tt conversion: whole circuit in fast mode, one conversion at the temperature that benches/top_tt.sh sets

.include $ROOT/top/relax_osc.spice
.include $ROOT/top/skotem_analog.spice
.include $ROOT/top/ctrl_cosim.spice

VDD vdd 0 pwl(0 0 1u {vdd})
VREFS vref_src 0 {vref}
RREF vref_src vref 10k

* bench clock, reset and mode through kit cells on a bench supply
VDDB vddb 0 pwl(0 0 1u {vdd})
VCLK clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Xclk clk_src 0 0 vddb vddb clk_ref sky130_fd_sc_hd__inv_1
VRST rst_src 0 pwl(0 0 2u 0 2.002u {vdd})
Xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
Xmode vddb 0 0 vddb vddb mode sky130_fd_sc_hd__buf_1

Xana vdd 0 vref mode_q 0 0 core_ok osc_clk ramp skotem_analog
Xctl vdd 0 clk_ref rst_n mode core_ok osc_clk mode_q count_mode valid
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15
+ gate ctrl_cosim

.option trtol=1
.csparam vsupply = {vdd}

.option klu
.control
set num_threads=1
save v(valid) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
option temp = @CELSIUS@
tran 10n 335u 0 10n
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
