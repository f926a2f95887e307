osc_block relaxation oscillator comparator and reset

.include ../cells/comparator.spice
.include ../cells/osc_reset.spice
.include ../top/relax_osc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param iramp=1.2u ibias=1u

* supply and reference rise from zero
VDD vdd 0 pwl(0 0 0.5u {vdd})
VREFSRC vref_src 0 pwl(0 0 0.5u {vref})
RREF vref_src vref 20k
CWV vref 0 10f

* ramp current, low-voltage cascoded pmos mirror
IRAMP rgate 0 pwl(0 0 0.5u {iramp})
ICAS rcas 0 pwl(0 0 0.5u 1u)
XRCB rcas rcas vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDI rsi rgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCI rgate rcas rsi vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDO rso rgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCO rleg rcas rso vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRAMP rleg ramp 0

* comparator bias, pmos mirror
IBIAS bgate 0 pwl(0 0 0.5u {ibias})
XBD bgate bgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBO bleg bgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VIBIAS bleg ibias 0

* oscillator under test, supply current sensed
VOSC vdd vdd_osc 0
XOSC vdd_osc 0 ramp vref ibias osc_clk relax_osc

* clock load, the controller's input buffer and its wire
XLOAD osc_clk 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_1
CWL osc_clk 0 10f
CBUF clk_buf 0 2f

* second oscillator, ramp held at mid-range with the switch off
* It is powered only at the operating point, which gives its leakage, and is
* switched off after 1 ns so that it costs the transient nothing.
VDDH vdd_hold 0 pwl(0 {vdd} 1n 0)
VREFH vref_hold_src 0 pwl(0 {vref} 1n 0)
RREFH vref_hold_src vref_hold 20k
IBIASH bgate_hold 0 pwl(0 {ibias} 1n 0)
XBDH bgate_hold bgate_hold vdd_hold vdd_hold sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBOH ibias_hold bgate_hold vdd_hold vdd_hold sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VHOLD ramp_hold 0 pwl(0 0.45 1n 0)
XHOLD vdd_hold 0 ramp_hold vref_hold ibias_hold clk_hold relax_osc
CWH clk_hold 0 10f
.nodeset v(xhold.xrst.q)=0

.control
set num_threads=1
save v(vdd) v(vref_src) v(vref) v(ramp) v(osc_clk) v(clk_buf) v(xosc.cmp) v(xosc.xrst.gate) v(xosc.xrst.stop) i(vosc) i(vibias) i(vramp) i(vhold)
option trtol=1
tran 1n 12u

let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2
let reference = v(vref_src)[length(v(vref_src))-1]

* frequency over eight periods, early enough for precise mode (iramp=0.6u)
meas tran clk_first when v(osc_clk)=$&half rise=3
meas tran clk_last when v(osc_clk)=$&half rise=11
let period = (clk_last - clk_first)/8

* one cycle in detail: ramp slope, comparator, reset pulse
meas tran open_prev when v(xosc.xrst.gate)=$&half fall=6
meas tran ramp_low when v(ramp)=0.2 rise=1 td=$&open_prev
meas tran ramp_high when v(ramp)=0.7 rise=1 td=$&open_prev
meas tran ramp_cross when v(ramp)=$&reference rise=1 td=$&open_prev
meas tran cmp_rise when v(xosc.cmp)=$&half rise=1 td=$&ramp_cross
meas tran gate_rise when v(xosc.xrst.gate)=$&half rise=1 td=$&ramp_cross
meas tran tau_start when v(ramp)=0.1 fall=1 td=$&ramp_cross
meas tran tau_end when v(ramp)=0.036788 fall=1 td=$&ramp_cross
meas tran gate_fall when v(xosc.xrst.gate)=$&half fall=1 td=$&gate_rise
meas tran cmp_fall when v(xosc.cmp)=$&half fall=1 td=$&cmp_rise

* ramp at the end of each reset pulse
let floor_max = 0
let cycle = 3
while cycle <= 10
  let floor_at = 0
  meas tran open_at when v(xosc.xrst.stop)=$&half rise=$&cycle
  meas tran floor_at find v(ramp) at=$&open_at
  if abs(floor_at) > abs(floor_max)
    let floor_max = floor_at
  end
  let cycle = cycle + 1
end

* currents
meas tran i_vdd avg i(vosc) from=$&clk_first to=$&clk_last
meas tran i_bias avg i(vibias) from=$&clk_first to=$&clk_last
meas tran i_ramp avg i(vramp) from=$&ramp_low to=$&ramp_high
meas tran i_hold find i(vhold) at=0

* clock levels mid-pulse and before the crossing, edge at the load
let pulse_mid = (gate_rise + gate_fall)/2
meas tran clk_high find v(osc_clk) at=$&pulse_mid
meas tran clk_low find v(osc_clk) at=$&ramp_cross
meas tran buf_high find v(clk_buf) at=$&pulse_mid
meas tran buf_low find v(clk_buf) at=$&ramp_cross
let edge_low = 0.1*supply
let edge_high = 0.9*supply
meas tran edge_start when v(osc_clk)=$&edge_low rise=1 td=$&ramp_cross
meas tran edge_end when v(osc_clk)=$&edge_high rise=1 td=$&ramp_cross

let f_mhz = 1e-6/period
let slope = 0.5/(ramp_high - ramp_low)
let t_o = period - reference/slope
let fto_pct = 100*t_o/period
let t_o_ns = t_o*1e9
let delay_ns = (cmp_rise - ramp_cross)*1e9
let cmp_fall_ns = (cmp_fall - gate_rise)*1e9
let pulse_ns = (gate_fall - gate_rise)*1e9
let tau_ns = (tau_end - tau_start)*1e9
let reset_ratio = pulse_ns/tau_ns
let ramp_floor_mv = floor_max*1e3
let i_osc_ua = (i_vdd + i_bias)*1e6
let i_ramp_ua = i_ramp*1e6
let leak_na = abs(i_hold)*1e9
let clk_high_pct = 100*clk_high/supply
let clk_low_pct = 100*clk_low/supply
let buf_high_pct = 100*buf_high/supply
let buf_low_pct = 100*buf_low/supply
let clk_edge_ns = (edge_end - edge_start)*1e9

echo f_mhz = $&f_mhz
echo fto_pct = $&fto_pct
echo t_o_ns = $&t_o_ns
echo delay_ns = $&delay_ns
echo cmp_fall_ns = $&cmp_fall_ns
echo pulse_ns = $&pulse_ns
echo tau_ns = $&tau_ns
echo reset_ratio = $&reset_ratio
echo ramp_floor_mv = $&ramp_floor_mv
echo i_osc_ua = $&i_osc_ua
echo i_ramp_ua = $&i_ramp_ua
echo leak_na = $&leak_na
echo clk_high_pct = $&clk_high_pct
echo clk_low_pct = $&clk_low_pct
echo buf_high_pct = $&buf_high_pct
echo buf_low_pct = $&buf_low_pct
echo clk_edge_ns = $&clk_edge_ns
.endc

.end
