osc_block: comparator and reset biased by the analog macro, t_o in each mode, reset, ramp floor and leakage

.include $ROOT/top/relax_osc.spice

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10k
VMODE mode_src 0 {vdd}
Xmode mode_src 0 0 vdd vdd mode_q sky130_fd_sc_hd__buf_1

* the analog macro, with ammeters on the ramp current, the comparator bias and the oscillator supply
Xcore vdd 0 pg pc b x y d2 ptat_core
Xstart vdd 0 vref pg pc b x y d2 core_ok startup
Xmirror vdd 0 pg pc mode_q 0 0 iout bias_leg out_mirror
VPROBE iout ramp 0
VBIAS bias_leg ibias 0
VOSC vdd vdd_osc 0
Xosc vdd_osc 0 ramp vref ibias osc_clk relax_osc
CWG pg 0 20f
CWC pc 0 20f
CWI ibias 0 10f

* clock load, the controller's input buffer and its wire
Xload osc_clk 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_1
CWL osc_clk 0 10f

* leakage copy of the mirror and the oscillator, powered only at the operating point
* The copy's mirror units are held off with pg and pc at its supply, in precise mode, so every leg on
* the ramp is off and the off switches see more than they do in operation. Its ramp is held at the
* mid level with the reset switch off. The supply falls after 1 ns, so the transient pays nothing for it.
VDDH vdd_hold 0 pwl(0 {vdd} 1n 0)
Xmirror_hold vdd_hold 0 vdd_hold vdd_hold 0 0 0 iout_hold bias_hold out_mirror
VLEGS iout_hold ramp_hold 0
VHOLD ramp_hold 0 pwl(0 0.45 1n 0)
Xosc_hold vdd_hold 0 ramp_hold vref bias_hold clk_hold relax_osc
CWH clk_hold 0 10f

.nodeset v(pg)={vdd - 0.8094} v(pc)={vdd - 1.2037} v(b)=0.4097 v(x)=0.0837 v(y)=0.0837
+ v(xcore.s1)={vdd - 0.2092} v(xcore.s2)={vdd - 0.2092} v(xcore.q)={vdd - 1.2021} v(xcore.u)={vdd - 1.1079}
+ v(xcore.r)=0.8725 v(d2)=0.4071 v(xcore.g1)=0.4606 v(xcore.g2)=0.7416 v(xcore.nb)=0.6492
+ v(xosc_hold.xrst.q)=0
+ v(xstart.ltail)={vdd - 0.5017} v(xstart.lgood)=0.4865 v(xstart.d2_low)=0
+ v(xstart.xtail)={vdd - 0.7549} v(xstart.xgood)=0.387 v(xstart.xy_off)=0.04
+ v(xstart.d2_okn)={vdd} v(xstart.d2_bad)=0 v(xstart.xy_okn)={vdd} v(xstart.xy_bad)=0
+ v(xosc.cmp)=0 v(xosc.xcmp.second)={vdd} v(xosc.xrst.q)=0 v(xosc.xrst.qb)={vdd} v(xosc.xrst.gate)=0
+ v(xosc.xrst.stop)=0 v(xosc.xrst.d1)={vdd} v(xosc.xrst.d2)=0 v(xosc.xrst.d3)={vdd}
.ic v(ramp)=0

.option trtol=1 noinit
.csparam vsupply = {vdd}
.csparam vreference = {vref}

.control
* no transient fallback for a failed operating point
* At ff_cold gmin stepping failed and the fallback's pseudo-transient left the core unsettled: precise
* mode ran at 0.955 MHz against 1.348 MHz in the thermal bench's transient at the same process, supply
* and temperature. With the start-up's nodes and the oscillator's logic levels at an empty ramp in the
* .nodeset, source stepping finds the operating point there, and a failed one stops the run.
optran 1 1 1 0 0 0
save v(osc_clk) v(ramp) v(xosc.cmp) v(xosc.xrst.gate) v(xosc.xrst.stop) v(xosc_hold.xrst.gate)
+ i(vprobe) i(vbias) i(vosc) i(vhold) i(vlegs)
let supply_value = vsupply
let reference_value = vreference
set supply = $&supply_value
set reference = $&reference_value

* precise and fast at the corner, then fast at 105 C for the reset
* The precise run is long enough for nine periods at the controller's floor of 0.5 MHz after
* 1.5 us, and the fast runs take their length from its period. A 10 ns maximum step read the
* frequency 0.08 % high at tt, and 2 ns reads it within 0.015 % of a 0.5 ns step.
set stop = 21u
foreach index 1 2 3
  set run = precise
  alter vmode = 0
  if $index > 1
    set run = fast
    set stop = $fast_stop
    alter vmode = $supply
  end
  if $index = 3
    set run = hot
    option temp = 105
  end
  tran 1n $stop 0 2n
  let half = $supply / 2
  let top_level = $reference

  * eight whole periods
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(osc_clk)=half rise=1 td=1.5u
  meas tran t_last when v(osc_clk)=half rise=9 td=1.5u
  let period = (t_last - t_first) / 8
  if $index = 1
    let fast_value = 1.5e-6 + 5.5 * period
    set fast_stop = "$&fast_value"
  end

  * ramp slope from 0.2 to 0.7 V, and the ramp when each pulse ends
  let ramp_time = 0
  let floor_max = 0
  let cycle = 1
  while cycle <= 8
    let t_low = 0
    let t_high = 0
    let t_stop = 0
    let floor_at = 0
    meas tran t_low when v(ramp)=0.2 rise=$&cycle td=$&t_first
    meas tran t_high when v(ramp)=0.7 rise=$&cycle td=$&t_first
    meas tran t_stop when v(xosc.xrst.stop)=half rise=$&cycle td=$&t_first
    meas tran floor_at find v(ramp) at=$&t_stop
    let ramp_time = ramp_time + t_high - t_low
    if abs(floor_at) > abs(floor_max)
      let floor_max = floor_at
    end
    let cycle = cycle + 1
  end
  let slope = 8 * 0.5 / ramp_time

  * mean ramp current over whole periods, which includes the charge of the mirror's own output node
  meas tran i_ramp avg i(vprobe) from=$&t_first to=$&t_last
  let t_o = period - top_level / slope

  * one cycle in detail, the fourth
  * The delay runs from the ramp's crossing to the switch gate, not to the comparator's output: at
  * ff_hot in precise mode cmp set the reset latch and fell back with the ramp before it reached half
  * the supply.
  let t_open = 0
  let t_cross = 0
  meas tran t_open when v(xosc.xrst.gate)=half fall=4 td=$&t_first
  meas tran t_cross when v(ramp)=top_level rise=1 td=$&t_open
  meas tran t_gate_rise when v(xosc.xrst.gate)=half rise=1 td=$&t_cross
  meas tran t_gate_fall when v(xosc.xrst.gate)=half fall=1 td=$&t_gate_rise
  meas tran t_tau_start when v(ramp)=0.1 fall=1 td=$&t_cross
  meas tran t_tau_end when v(ramp)=0.036788 fall=1 td=$&t_cross

  * supply of the comparator and reset, with the comparator bias
  meas tran i_vdd avg i(vosc) from=$&t_first to=$&t_last
  meas tran i_bias avg i(vbias) from=$&t_first to=$&t_last

  let f_mhz = 1e-6 / period
  let t_o_ns = 1e9 * t_o
  let fto_pct = 100 * t_o / period
  let delay_ns = 1e9 * (t_gate_rise - t_cross)
  let pulse_ns = 1e9 * (t_gate_fall - t_gate_rise)
  let tau_ns = 1e9 * (t_tau_end - t_tau_start)
  let reset_ratio = pulse_ns / tau_ns
  let ramp_floor_mv = 1e3 * floor_max
  let i_ramp_ua = 1e6 * i_ramp
  let i_osc_ua = 1e6 * (i_vdd + i_bias)
  echo f_{$run}_mhz = $&f_mhz
  echo t_o_{$run}_ns = $&t_o_ns
  echo fto_{$run}_pct = $&fto_pct
  echo delay_{$run}_ns = $&delay_ns
  echo pulse_{$run}_ns = $&pulse_ns
  echo tau_{$run}_ns = $&tau_ns
  echo i_ramp_{$run}_ua = $&i_ramp_ua
  echo i_osc_{$run}_ua = $&i_osc_ua
  echo reset_ratio = $&reset_ratio
  echo ramp_floor_mv = $&ramp_floor_mv

  * leakage onto the held ramp against the precise ramp current
  * The legs charge the ramp and the switch drains it, so the magnitudes are added.
  if $index = 1
    meas tran i_legs find i(vlegs) at=0
    meas tran i_held find i(vhold) at=0
    meas tran hold_gate find v(xosc_hold.xrst.gate) at=0
    let i_switch = i_legs - i_held
    let leak_na = 1e9 * (abs(i_legs) + abs(i_switch))
    let leak_legs_na = 1e9 * abs(i_legs)
    let leak_switch_na = 1e9 * abs(i_switch)
    let leak_pct = 100 * (abs(i_legs) + abs(i_switch)) / i_ramp
    if hold_gate > 0.1
      let leak_pct = 100
    end
    echo leak_na = $&leak_na
    echo leak_legs_na = $&leak_legs_na
    echo leak_switch_na = $&leak_switch_na
    echo leak_pct = $&leak_pct
  end

  * osc_clk mid-pulse and before the crossing, and its edge
  if $index = 2
    let pulse_mid = (t_gate_rise + t_gate_fall) / 2
    let edge_low = 0.1 * $supply
    let edge_high = 0.9 * $supply
    meas tran clk_high find v(osc_clk) at=$&pulse_mid
    meas tran clk_low find v(osc_clk) at=$&t_cross
    meas tran edge_start when v(osc_clk)=edge_low rise=1 td=$&t_cross
    meas tran edge_end when v(osc_clk)=edge_high rise=1 td=$&t_cross
    let clk_high_pct = 100 * clk_high / $supply
    let clk_low_pct = 100 * clk_low / $supply
    let clk_edge_ns = 1e9 * (edge_end - edge_start)
    echo clk_high_pct = $&clk_high_pct
    echo clk_low_pct = $&clk_low_pct
    echo clk_edge_ns = $&clk_edge_ns
  end
end
.endc
.end
