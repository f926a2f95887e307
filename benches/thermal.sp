thermal: PTAT current over temperature and oscillator frequency at -20, 30 and 105 C in both modes

.include $ROOT/top/relax_osc.spice

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10k
VMODE mode_src 0 {vdd}
Xmode mode_src 0 0 vdd vdd mode_q sky130_fd_sc_hd__buf_1

* the blocks of the analog macro, with an ammeter on the ramp current
Xcore vdd 0 pg pc b x y ptat_core
Xstart vdd 0 pg pc b core_ok startup
Xmirror vdd 0 pg pc mode_q 0 0 iout ibias out_mirror
VPROBE iout ramp 0
Xosc vdd 0 ramp vref ibias osc_clk relax_osc
CWG pg 0 20f
CWC pc 0 20f
CWI ibias 0 10f
Xload osc_clk 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_1
CWL osc_clk 0 10f

* bench hold of the ramp at its mid level for the dc sweep
* The transients open it to a teraohm and start from the operating point with an empty
* capacitor, so that the core has settled before the first period.
VHOLD hold 0 0.45
RHOLD hold ramp 1

.nodeset v(pg)={vdd - 1.02} v(pc)={vdd - 1.23} v(b)=0.48 v(x)=0.063 v(y)=0.063
+ v(xcore.s1)={vdd - 0.22} v(xcore.s2)={vdd - 0.22} v(xcore.g1)=0.49 v(xcore.g2)=0.65 v(xcore.nb)=0.61
.ic v(ramp)=0

.option trtol=1
.csparam vsupply = {vdd}
.csparam vreference = {vref}

.control
save i(vprobe) v(osc_clk) v(ramp)

* the first point of the sweep can land on a wrong solution at ss and 1.62 V, so it starts below -20 C
dc temp -25 105 5
wrdata thermal_dc.txt i(vprobe)
let supply_value = vsupply
let reference_value = vreference
set supply = $&supply_value
set reference = $&reference_value

alter rhold = 1e12
echo "mode temp f_hz fto i_a" > thermal_osc.txt
foreach level 1 0
  set mode = fast
  set stop = 9u
  if $level = 0
    set mode = precise
    set stop = 14u
    alter vmode = 0
  end
  foreach celsius -20 30 105
    option temp = $celsius
    tran 10n $stop 0 10n
    let half = $supply / 2
    let top_level = $reference
    let t_first = 0
    let t_last = 0
    let t_low = 0
    let t_high = 0
    meas tran t_first when v(osc_clk)=half rise=1 td=1.5u
    meas tran t_last when v(osc_clk)=half rise=9 td=1.5u
    meas tran t_low when v(ramp)=0.2 rise=1 td=$&t_first
    meas tran t_high when v(ramp)=0.7 rise=1 td=$&t_low
    let period = (t_last - t_first) / 8
    let f_hz = 1 / period
    let fto = 1 - top_level * (t_high - t_low) / 0.5 / period
    meas tran i_ramp avg i(vprobe) from=$&t_first to=$&t_last
    echo "$mode $celsius $&f_hz $&fto $&i_ramp" >> thermal_osc.txt
  end
end
.endc
.end
