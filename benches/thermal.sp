thermal: PTAT current over temperature and oscillator frequency in both modes, calibrated at 30 C and 1.8 V, read at the corner's supply

.include $ROOT/top/relax_osc.spice

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10k
VMODE mode_src 0 {vdd}
Xmode mode_src 0 0 vdd vdd mode_q sky130_fd_sc_hd__buf_1

* the blocks of the analog macro, with ammeters on the ramp current and the comparator bias
Xcore vdd 0 pg pc b x y ptat_core
Xstart vdd 0 vref pg pc b core_ok startup
Xmirror vdd 0 pg pc mode_q 0 0 iout bias_leg out_mirror
VPROBE iout ramp 0
VBIAS bias_leg ibias 0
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

* comparator offset, operating points only
* A copy of the comparator in unity feedback, fed with a copy of the macro's own bias current,
* settles at VREF less its offset. Its supply and bias are off in the sweeps and transients,
* because the loop slows every dc point and would ring in a transient.
VFIX vdd_fix 0 {vdd}
FFIX 0 fix_bias VBIAS 1
Xfix vdd_fix 0 vref fix_out fix_bias fix_out comparator

.nodeset v(pg)={vdd - 0.8094} v(pc)={vdd - 1.2037} v(b)=0.4097 v(x)=0.0837 v(y)=0.0837
+ v(xcore.s1)={vdd - 0.2092} v(xcore.s2)={vdd - 0.2092} v(xcore.q)={vdd - 1.2021} v(xcore.u)={vdd - 1.1079}
+ v(xcore.r)=0.8725 v(xcore.d2)=0.4071 v(xcore.g1)=0.4606 v(xcore.g2)=0.7416 v(xcore.nb)=0.6492
+ v(fix_out)={vref}
.ic v(ramp)=0

.option trtol=1 noinit
.csparam vsupply = {vdd}
.csparam vreference = {vref}

.control
save i(vprobe) v(osc_clk) v(ramp) v(vref) v(fix_out)
set wr_singlescale
set wr_vecnames
set appendwrite
let corner_value = vsupply
set corner_supply = $&corner_value
echo "supply mode temp f_hz i_a t_o_s" > thermal_osc.txt

* supplies: the corner's own for readings, 1.62 V as well above 1.8 V, and 1.8 V for the calibration
set supplies = ( $corner_supply )
if $corner_supply > 1.801
  set supplies = ( $corner_supply 1.62 )
end
if abs($corner_supply - 1.8) > 0.001
  set supplies = ( $supplies 1.8 )
end

foreach supply $supplies
  alterparam vdd = $supply
  reset
  let supply_value = vsupply
  let reference_value = vreference
  set reference = $&reference_value

  * the calibration supply needs only 30 C, the corner's supply also gets checks between the curve's points
  set calibration = 0
  if abs($supply - 1.8) < 0.001
    if abs($corner_supply - 1.8) > 0.001
      set calibration = 1
    end
  end
  set temperatures = ( -20 30 105 )
  if abs($supply - $corner_supply) < 0.001
    set temperatures = ( -20 0 30 70 105 )
  end
  if $calibration = 1
    set temperatures = ( 30 )
  end

  * dc sweep, fast mode
  * the first point can land on a wrong solution at ss and 1.62 V, so the sweep starts below -20 C
  alter vmode = $supply
  alter vfix = 0
  alter ffix gain = 0
  if $calibration = 1
    dc temp 25 35 5
  else
    dc temp -25 105 5
  end
  let supply_column = 0 * i(vprobe) + supply_value
  wrdata thermal_dc.txt supply_column i(vprobe)
  unset wr_vecnames

  * comparator offset at the corner's supply
  if abs($supply - $corner_supply) < 0.001
    alter vfix = $supply
    alter ffix gain = 1
    echo "temp vos_v" > thermal_vos.txt
    foreach celsius -20 30 105
      option temp = $celsius
      op
      let vos = v(vref) - v(fix_out)
      echo "$celsius $&vos" >> thermal_vos.txt
    end
    alter vfix = 0
    alter ffix gain = 0
  end

  * oscillator transients from the operating point, precise before fast at each temperature
  * The first precise run is long enough for six periods at 0.65 MHz (the osc_precise_mhz row)
  * after 1.5 us. Every later run takes its length from the last precise period, because the
  * temperatures rise and fast runs at about twice the precise frequency. A 10 ns maximum step
  * read the frequency 0.08 % above a 0.5 ns step at tt, 30 C in fast mode, and 2 ns (0.015 %)
  * took the re-sized core past an hour at tt. How much of the step error is left in the ratio to
  * 30 C has not been measured.
  alter rhold = 1e12
  set precise_stop = 11u
  foreach celsius $temperatures
    option temp = $celsius
    foreach level 0 1
      set mode = precise
      set stop = $precise_stop
      alter vmode = 0
      if $level = 1
        set mode = fast
        set stop = $fast_stop
        alter vmode = $supply
      end
      tran 1n $stop 0 10n
      let half = supply_value / 2
      let top_level = $reference
      let t_first = 0
      let t_last = 0
      meas tran t_first when v(osc_clk)=half rise=1 td=1.5u
      meas tran t_last when v(osc_clk)=half rise=5 td=1.5u
      let period = (t_last - t_first) / 4

      * ramp slope from 0.2 to 0.7 V over the same four cycles
      let ramp_time = 0
      let cycle = 1
      while cycle <= 4
        let t_low = 0
        let t_high = 0
        meas tran t_low when v(ramp)=0.2 rise=$&cycle td=$&t_first
        meas tran t_high when v(ramp)=0.7 rise=$&cycle td=$&t_first
        let ramp_time = ramp_time + t_high - t_low
        let cycle = cycle + 1
      end
      let t_o = period - top_level * ramp_time / 4 / 0.5
      let f_hz = 1 / period
      meas tran i_ramp avg i(vprobe) from=$&t_first to=$&t_last
      echo "$supply $mode $celsius $&f_hz $&i_ramp $&t_o" >> thermal_osc.txt
      if $level = 0
        let precise_value = 1.5e-6 + 6 * period
        let fast_value = 1.5e-6 + 3.5 * period
        set precise_stop = "$&precise_value"
        set fast_stop = "$&fast_value"
      end
    end
  end
end
.endc
.end
