thermal: PTAT current over temperature and oscillator frequency at -20, 30 and 105 C in both modes

.include $ROOT/top/relax_osc.spice

* dc copy: core, start-up and mirror, ramp held at its mid level
VDDC vddc 0 {vdd}
Xcore vddc 0 pg pc b x y ptat_core
Xstart vddc 0 pg pc b core_ok_dc startup
Xmirror vddc 0 pg pc mode_dc 0 0 iout ibias out_mirror
Xcmp vddc 0 ramp_dc vref ibias cmp_dc comparator
Xbm vddc 0 0 vddc vddc mode_dc sky130_fd_sc_hd__buf_1
VRAMP ramp_dc 0 0.45
VIOUT iout ramp_dc 0
.nodeset v(pg)={vdd - 1.02} v(pc)={vdd - 1.23} v(b)=0.48 v(x)=0.063 v(y)=0.063
+ v(xcore.s1)={vdd - 0.22} v(xcore.s2)={vdd - 0.22} v(xcore.g1)=0.49 v(xcore.g2)=0.65 v(xcore.nb)=0.61

* transient copy: the blocks of the analog macro from a 1 us supply ramp, with an ammeter on the
* ramp current, so that the oscillator's f/I holds even while the core is still settling
VDDT vddt 0 pwl(0 0 1u {vdd})
VREFS vref_src 0 {vref}
RREF vref_src vref 10k
VMODE mode_src 0 pwl(0 0 1u {vdd})
Xmode mode_src 0 0 vddt vddt mode_q sky130_fd_sc_hd__buf_1
Xtcore vddt 0 tpg tpc tb tx ty ptat_core
Xtstart vddt 0 tpg tpc tb core_ok startup
Xtmirror vddt 0 tpg tpc mode_q 0 0 tiout tibias out_mirror
VPROBE tiout ramp 0
Xosc vddt 0 ramp vref tibias osc_clk relax_osc
CWG tpg 0 20f
CWC tpc 0 20f
CWI tibias 0 10f
Xload osc_clk 0 0 vddt vddt clk_in sky130_fd_sc_hd__buf_1
CWL osc_clk 0 10f

.option trtol=1
.csparam vsupply = {vdd}
.csparam vreference = {vref}

.control
save i(viout) i(vprobe) v(osc_clk) v(ramp)

* the first point of the sweep can land on a wrong solution at ss and 1.62 V, so it starts below -20 C
dc temp -25 105 5
wrdata thermal_dc.txt i(viout)
let supply_value = vsupply
let reference_value = vreference
set supply = $&supply_value
set reference = $&reference_value

echo "mode temp f_hz fto i_a" > thermal_osc.txt
foreach level 1 0
  set mode = fast
  if $level = 0
    set mode = precise
    alter @vmode[pwl] = [ 0 0 1u 0 ]
  end
  foreach celsius -20 30 105
    option temp = $celsius
    tran 10n 16u 0 10n
    let half = $supply / 2
    let top_level = $reference
    let t_first = 0
    let t_last = 0
    let t_low = 0
    let t_high = 0
    meas tran t_first when v(osc_clk)=half rise=1 td=7u
    meas tran t_last when v(osc_clk)=half rise=9 td=7u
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
