model: the core and mirror swept in temperature and the oscillator in both modes at -20, 30 and 105 C, for the real-number model

.include $ROOT/top/relax_osc.spice

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10k
VMODE mode_src 0 {vdd}
Xmode mode_src 0 0 vdd vdd mode_q sky130_fd_sc_hd__buf_1

* the analog macro, with an ammeter on the ramp current
Xcore vdd 0 pg pc b x y d2 ptat_core
Xstart vdd 0 vref pg pc b x y d2 core_ok startup
Xmirror vdd 0 pg pc mode_q 0 0 iout ibias out_mirror
VPROBE iout ramp 0
Xosc vdd 0 ramp vref ibias osc_clk relax_osc
CWG pg 0 20f
CWC pc 0 20f
CWI ibias 0 10f
Xload osc_clk 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_1
CWL osc_clk 0 10f

* ramp held at its mid level for the dc sweeps, opened for the transients
VHOLD hold 0 0.45
RHOLD hold ramp 1

.include $ROOT/benches/core_nodeset.inc
.nodeset v(xosc.xrst.q)=0
.ic v(ramp)=0

.option trtol=1 method=gear noinit itl1=300 itl2=200
.csparam vsupply = {vdd}

.control
save i(vprobe) v(osc_clk) v(ramp)
optran 1 1 1 0 0 0
let supply_value = vsupply
set supply = $&supply_value

* fast-mode ramp current from -20 to 105 C in 5 C steps, an operating point each from the .nodeset
* (index 0 is -20 C, 10 is 30 C); a dc temperature sweep needed gmin stepping at most of its points
* gshunt as in the thermal bench, whose sweeps lost their operating point at ff, 1.98 V and -15 C
option gshunt = 1e-12
let idc = vector(26)
echo "temp-sweep i(vprobe)" > model_dc.txt
let point = 0
while point < 26
  let celsius = -20 + 5 * point
  set celsius_value = "$&celsius"
  option temp = $celsius_value
  op
  set op_plot = $curplot
  setplot const
  let idc[point] = {$op_plot}.vprobe#branch
  let current = idc[point]
  echo "$celsius_value $&current" >> model_dc.txt
  let point = point + 1
end
alter vmode = 0
option temp = 30
op
set precise_plot = $curplot
setplot const
let ratio = {$precise_plot}.vprobe#branch / idc[10]
echo "precise_ratio $&ratio" > model_osc.txt
option gshunt = 0

* probe at 30 C in fast mode for the charge term, C V_REF plus the overhead
* Its length allows for 1 pC, three times the design's, so that a wrong capacitor still gives a period.
reset
alter rhold = 1e12
alter vmode = $supply
option temp = 30
let probe_stop_value = 2.2 * 1e-12 / idc[10]
set probe_stop = "$&probe_stop_value"
tran 2n $probe_stop 0 2n
let half = vsupply / 2
let probe_first = 0
let probe_last = 0
meas tran probe_first when v(osc_clk)=half rise=1
meas tran probe_last when v(osc_clk)=half rise=2
let charge_value = idc[10] * (probe_last - probe_first)
set charge = "$&charge_value"

* oscillator transients from the operating point with an empty capacitor
* Three periods from the second osc_clk edge, gear at a 2 ns step. The model takes C and t_o at 30 C
* from the same step, so the step's error mostly cancels in the comparison at -20 and 105 C.
foreach celsius -20 30 105
  foreach level 0 1
    reset
    alter rhold = 1e12
    option temp = $celsius
    set mode = precise
    set share = 0.5
    alter vmode = 0
    if $level = 1
      set mode = fast
      set share = 1
      alter vmode = $supply
    end
    let settled = idc[($celsius + 20) / 5]
    let stop_value = 5.4 * $charge / ($share * settled)
    set stop = "$&stop_value"
    tran 2n $stop 0 2n
    let half = vsupply / 2
    let t_first = 0
    let t_last = 0
    let t_fall = 0
    meas tran t_first when v(osc_clk)=half rise=2
    meas tran t_last when v(osc_clk)=half rise=5
    meas tran t_fall when v(osc_clk)=half fall=2
    let period = (t_last - t_first) / 3
    let pulse = t_fall - t_first

    * ramp time from 0.2 to 0.7 V over the same three cycles
    let ramp_time = 0
    let cycle = 1
    while cycle <= 3
      let t_low = 0
      let t_high = 0
      meas tran t_low when v(ramp)=0.2 rise=$&cycle td=$&t_first
      meas tran t_high when v(ramp)=0.7 rise=$&cycle td=$&t_first
      let ramp_time = ramp_time + t_high - t_low
      let cycle = cycle + 1
    end
    let ramp_time = ramp_time / 3
    echo "osc $mode $celsius $&period $&ramp_time $&pulse" >> model_osc.txt
  end
end
.endc
.end
