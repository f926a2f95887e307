thermal: PTAT current over temperature and oscillator frequency at -20, 30 and 105 C in both modes

.include $ROOT/top/relax_osc.spice
.include $ROOT/top/skotem_analog.spice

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
+ v(xdut.pg)={vdd - 1.02} v(xdut.pc)={vdd - 1.23} v(xdut.b)=0.48 v(xdut.x)=0.063 v(xdut.y)=0.063
+ v(xdut.xcore.s1)={vdd - 0.22} v(xdut.xcore.s2)={vdd - 0.22} v(xdut.xcore.g1)=0.49 v(xdut.xcore.g2)=0.65

* transient copy: the whole analog macro, started from its operating point because the core's
* current settles with a time constant of about 10 us after a power-up
VDDT vddt 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10k
VMODE mode_src 0 pwl(0 {vdd} 1 {vdd})
Xmode mode_src 0 0 vddt vddt mode_q sky130_fd_sc_hd__buf_1
Xdut vddt 0 vref mode_q 0 0 core_ok osc_clk ramp skotem_analog
Xload osc_clk 0 0 vddt vddt clk_in sky130_fd_sc_hd__buf_1
CWL osc_clk 0 10f

.option trtol=1
.csparam vsupply = {vdd}
.csparam vreference = {vref}

.control
save i(viout) v(osc_clk) v(ramp)

dc temp -20 105 5
wrdata thermal_dc.txt i(viout)
let supply_value = vsupply
let reference_value = vreference
set supply = $&supply_value
set reference = $&reference_value

echo "mode temp f_hz fto" > thermal_osc.txt
foreach level 1 0
  set mode = fast
  if $level = 0
    set mode = precise
    alter @vmode[pwl] = [ 0 0 1 0 ]
  end
  foreach celsius -20 30 105
    option temp = $celsius
    tran 10n 12u 0 10n
    let half = $supply / 2
    let top_level = $reference
    let t_first = 0
    let t_last = 0
    let t_low = 0
    let t_high = 0
    meas tran t_first when v(osc_clk)=half rise=1 td=3u
    meas tran t_last when v(osc_clk)=half rise=9 td=3u
    meas tran t_low when v(ramp)=0.2 rise=1 td=$&t_first
    meas tran t_high when v(ramp)=0.7 rise=1 td=$&t_low
    let period = (t_last - t_first) / 8
    let f_hz = 1 / period
    let fto = 1 - top_level * (t_high - t_low) / 0.5 / period
    echo "$mode $celsius $&f_hz $&fto" >> thermal_osc.txt
  end
end
.endc
.end
