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

.nodeset v(xana.pg)={vdd - 1.02} v(xana.pc)={vdd - 1.23} v(xana.b)=0.48 v(xana.x)=0.063 v(xana.y)=0.063
+ v(xana.xcore.s1)={vdd - 0.22} v(xana.xcore.s2)={vdd - 0.22} v(xana.xcore.g1)=0.49 v(xana.xcore.g2)=0.65
+ v(xana.xcore.nb)=0.61
.ic v(ramp)=0

* device bypass for run time; the count and the edges see the same oscillator
.option trtol=1 bypass=1
.csparam vsupply = {vdd}

.control
save v(valid) v(gate) v(osc_clk) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
tran 10n 270u 0 10n
let supply_value = vsupply
let half = supply_value / 2

* a failed crossing keeps its preset, which reads as no conversion
let never = 1
let t_valid = never
let t_open = never
let t_close = never
meas tran t_valid when v(valid)=half rise=1
meas tran t_open when v(gate)=half rise=1
meas tran t_close when v(gate)=half fall=1 td=$&t_open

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

* osc_clk rising edges before t_open and before t_close, by bisection on the edge number
let edges_before = vector(2)
let limits = vector(2)
let limits[0] = t_open
let limits[1] = t_close
let side = 0
while side < 2
  let low = 0
  let high = 4096
  while high - low > 1
    let middle = floor((low + high) / 2)
    let t_edge = never
    meas tran t_edge when v(osc_clk)=half rise=$&middle
    if t_edge < limits[side]
      let low = middle
    else
      let high = middle
    end
  end
  let edges_before[side] = low
  let side = side + 1
end
let edges = edges_before[1] - edges_before[0]
let window_us = (t_close - t_open) * 1e6
print count edges window_us

* no valid word, the fault code, or an implausible gate or edge count fails the row
let count_err_lsb = abs(count - edges)
if t_valid >= never
  let count_err_lsb = 1e6
end
if count < 1
  let count_err_lsb = 1e6
end
if edges < 120 | edges > 1200
  let count_err_lsb = 1e6
end
if abs(window_us - 240) > 1
  let count_err_lsb = 1e6
end
print count_err_lsb
.endc
.end
