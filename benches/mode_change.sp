mode_change: whole circuit from precise to fast mode, first delivered fast count against the next

.include $ROOT/top/relax_osc.spice
.include $ROOT/top/skotem_analog.spice
.include $ROOT/top/ctrl_cosim.spice

* the run starts in precise mode from the operating point with an empty ramp capacitor
VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10k

* bench clock, reset and mode through kit cells on a bench supply
* The mode pin rises inside the first precise window, so that window is dropped and mode_q
* switches at its close.
VDDB vddb 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Xclk clk_src 0 0 vddb vddb clk_ref sky130_fd_sc_hd__inv_1
VRST rst_src 0 pwl(0 0 0.7u 0 0.702u {vdd})
Xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
VMODE mode_src 0 pwl(0 0 40.3u 0 40.302u {vdd})
Xmode mode_src 0 0 vddb vddb mode sky130_fd_sc_hd__buf_1

Xana vdd 0 vref mode_q 0 0 core_ok osc_clk ramp skotem_analog
Xctl vdd 0 clk_ref rst_n mode core_ok osc_clk mode_q count_mode valid
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15
+ gate ctrl_cosim

.nodeset v(xana.pg)={vdd - 0.8094} v(xana.pc)={vdd - 1.2037} v(xana.b)=0.4097 v(xana.x)=0.0837
+ v(xana.y)=0.0837 v(xana.xcore.s1)={vdd - 0.2092} v(xana.xcore.s2)={vdd - 0.2092}
+ v(xana.xcore.q)={vdd - 1.2021} v(xana.xcore.u)={vdd - 1.1079} v(xana.xcore.r)=0.8725
+ v(xana.xcore.d2)=0.4071 v(xana.xcore.g1)=0.4606 v(xana.xcore.g2)=0.7416 v(xana.xcore.nb)=0.6492
.ic v(ramp)=0

* device bypass for run time
* It moves the frequency by up to 0.7 % from one 25-period block to the next (0.05 % without it),
* which a 240 us window averages to about one count. Without it the run takes over 30 minutes.
.option trtol=1 bypass=1
.csparam vsupply = {vdd}

.control
save v(valid) v(gate) v(mode_q) v(count_mode) v(osc_clk) v(count0) v(count1) v(count2) v(count3) v(count4)
+ v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14)
+ v(count15)
tran 10n 600u 0 10n

let supply_value = vsupply
let half = supply_value / 2
let never = 1

* mode_q and the three gates: the dropped precise window, the first fast and the next
let t_mode = never
meas tran t_mode when v(mode_q)=half rise=1
let t_open = vector(3)
let t_close = vector(3)
let window = 0
while window < 3
  let rise = window + 1
  let opened = never
  let closed = never
  meas tran opened when v(gate)=half rise=$&rise
  meas tran closed when v(gate)=half fall=1 td=$&opened
  let t_open[window] = opened
  let t_close[window] = closed
  let window = window + 1
end

* the two delivered words, read half a clk_ref cycle into valid
let counts = vector(2)
let modes = vector(2)
let delivered = 0
while delivered < 2
  let rise = delivered + 1
  let t_valid = never
  meas tran t_valid when v(valid)=half rise=$&rise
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
  let level = 0
  meas tran level find v(count_mode) at=$&t_read
  let counts[delivered] = count
  let modes[delivered] = level > half
  if t_valid >= never
    let counts[delivered] = 0
  end
  let delivered = delivered + 1
end

* osc_clk rising edges before each gate edge, by bisection on the edge number
let limits = vector(4)
let limits[0] = t_open[1]
let limits[1] = t_close[1]
let limits[2] = t_open[2]
let limits[3] = t_close[2]
let edges_before = vector(4)
let side = 0
while side < 4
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

* mean frequency over the edges inside each fast gate
let frequencies = vector(2)
let index = 0
while index < 2
  let first_edge = edges_before[2 * index] + 1
  let last_edge = edges_before[2 * index + 1]
  let t_first_edge = never
  let t_last_edge = never
  meas tran t_first_edge when v(osc_clk)=half rise=$&first_edge
  meas tran t_last_edge when v(osc_clk)=half rise=$&last_edge
  let frequencies[index] = (last_edge - first_edge) / (t_last_edge - t_first_edge)
  let index = index + 1
end

let count_first = counts[0]
let count_steady = counts[1]
let edges_first = edges_before[1] - edges_before[0]
let edges_steady = edges_before[3] - edges_before[2]
let first_err_lsb = count_first - count_steady
let f_first_mhz = frequencies[0] / 1e6
let f_steady_mhz = frequencies[1] / 1e6
let f_step_pct = 100 * (frequencies[0] / frequencies[1] - 1)
let settle_us = (t_open[1] - t_mode) * 1e6
let precise_window_us = (t_close[0] - t_open[0]) * 1e6
let fast_window_us = (t_close[1] - t_open[1]) * 1e6

* a missing word, a precise word, the fault code, a count off its edges or a gate that
* opened before mode_q fails the row
let broken = 0
if modes[0] < 0.5 | modes[1] < 0.5
  let broken = 1
end
if count_first < 1 | count_steady < 1
  let broken = 1
end
if abs(count_first - edges_first) > 1 | abs(count_steady - edges_steady) > 1
  let broken = 1
end
if t_mode >= never | t_mode > t_open[1] | t_mode < t_close[0]
  let broken = 1
end
if abs(fast_window_us - 240) > 1
  let broken = 1
end
if broken > 0
  let first_err_lsb = 1e6
end
print count_first count_steady edges_first edges_steady first_err_lsb
print f_first_mhz f_steady_mhz f_step_pct settle_us precise_window_us fast_window_us
.endc
.end
