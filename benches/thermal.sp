thermal: PTAT current over temperature and oscillator frequency in both modes, calibrated at 30 C and 1.8 V, read at the corner's supply

.include $ROOT/top/relax_osc.spice

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10k
VMODE mode_src 0 {vdd}
Xmode mode_src 0 0 vdd vdd mode_q sky130_fd_sc_hd__buf_1

* the blocks of the analog macro, with ammeters on the ramp current and the comparator bias
Xcore vdd 0 pg pc b x y d2 ptat_core
Xstart vdd 0 vref pg pc b x y d2 core_ok startup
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

.include $ROOT/benches/core_nodeset.inc
.nodeset v(xosc.xrst.q)=0
.nodeset v(fix_out)={vref}
.ic v(ramp)=0

.option trtol=1 method=gear noinit itl1=300 itl2=200
.csparam vsupply = {vdd}
.csparam vreference = {vref}

.control
save i(vprobe) v(osc_clk) v(ramp) v(vref) v(fix_out)
let corner_value = vsupply
set corner_supply = $&corner_value
echo "supply mode temp f_hz i_a t_o_s" > thermal_osc.txt
echo "temp-sweep supply_column i(vprobe)" > thermal_dc.txt

* no transient fallback for a failed operating point
* Its 10 us pseudo-transient leaves the core unsettled: at tt and 0 C, with a .nodeset from an earlier
* sizing of the core, the oscillator transients ran at 1.5 to 1.7 times the dc sweep's ramp current.
* A failed operating point now stops the run with an error.
optran 1 1 1 0 0 0

* supplies: the corner's own for readings, 1.62 V as well above 1.8 V, and 1.8 V for the calibration
set supplies = ( $corner_supply )
if $corner_supply > 1.801
  set supplies = ( $corner_supply 1.62 )
end
if abs($corner_supply - 1.8) > 0.001
  set supplies = ( $supplies 1.8 )
end

* each transient's length comes from the dc current at its temperature and the last run's charge
* term, for five periods and a fifth; a short probe gives the first charge term
* The two terms are kept as variables, because every analysis starts a plot of its own.
set charge = 0
set overhead = 0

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

  * fast-mode ramp current from -20 to 105 C in 5 C steps (index 0 is -20 C, 10 is 30 C), an
  * operating point each from the .nodeset; a dc temperature sweep needed gmin stepping at most of its
  * points and took about 10 s a point
  * At ff, 1.98 V and -15 C a sweep lost its operating point in either direction and every fallback
  * failed. 1 pS from every node to ground (gshunt, as gmin is across every junction) lets it
  * converge. The transients keep 1 fS, a millionth of the least unit current per volt: with the
  * blocks' parallel units merged, the operating point of the transient at tt, -20 C, precise mode
  * failed without it (gmin and source stepping alike), and converged with it.
  option gshunt = 1e-12
  alter vmode = $supply
  alter vfix = 0
  alter ffix gain = 0
  setplot const
  let first_point = 0
  let last_point = 25
  if $calibration = 1
    let first_point = 9
    let last_point = 11
  end
  let idc = vector(26)
  let point = first_point
  while point <= last_point
    let celsius = -20 + 5 * point
    set celsius_value = "$&celsius"
    option temp = $celsius_value
    op
    set op_plot = $curplot
    setplot const
    let idc[point] = {$op_plot}.vprobe#branch
    let current = idc[point]
    echo "$celsius_value $supply $&current" >> thermal_dc.txt
    let point = point + 1
  end
  option gshunt = 1e-15

  * comparator offset at the corner's supply
  if abs($supply - $corner_supply) < 0.001
    * At ff, 1.62 V and -20 C the operating point failed without gshunt, as the dc sweeps did.
    alter vfix = $supply
    alter ffix gain = 1
    option gshunt = 1e-12
    echo "temp vos_v" > thermal_vos.txt
    foreach celsius -20 30 105
      option temp = $celsius
      op
      let vos = v(vref) - v(fix_out)
      echo "$celsius $&vos" >> thermal_vos.txt
    end
    option gshunt = 1e-15
    alter vfix = 0
    alter ffix gain = 0
  end

  * probe at 30 C in precise mode, once, with a 10 ns step
  * 3.5 us holds two periods at 0.65 MHz, the osc_precise_mhz row.
  if $charge = 0
    reset
    option gshunt = 1e-15
    alter vfix = 0
    alter ffix gain = 0
    alter rhold = 1e12
    alter vmode = 0
    option temp = 30
    tran 1n 3.5u 0 10n
    let half = supply_value / 2
    let probe_first = 0
    let probe_last = 0
    meas tran probe_first when v(osc_clk)=half rise=1
    meas tran probe_last when v(osc_clk)=half rise=2
    let charge_value = 0.5 * idc[10] * (probe_last - probe_first)
    set charge = "$&charge_value"
  end

  * oscillator transients from the operating point with an empty capacitor, precise before fast
  * Three periods from the second osc_clk edge, gear integration and a 1 ns maximum step. With the
  * trapezoidal rule single frequencies moved by up to 0.2 % with the step (0.8 C at p = 0.7), and
  * 2 ns still read 0.1 % high at tt; gear at 2 ns agreed with the trapezoidal rule at 0.5 ns within
  * 0.003 % at tt, but read 0.19 % high in fast mode at ff_hot, where the reset pulse is about 2.4 ns,
  * and the model fit there was 0.64 C at 2 ns against 0.05 C at 1 ns.
  * Each run starts from a freshly loaded circuit, so that its operating point owes nothing to the
  * analyses before it.
  foreach celsius $temperatures
    foreach level 0 1
      reset
      option gshunt = 1e-15
      alter vfix = 0
      alter ffix gain = 0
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
      let expected = $charge / ($share * settled) + $overhead
      let stop_value = 5.2 * expected
      set stop = "$&stop_value"
      tran 1n $stop 0 1n
      let half = supply_value / 2
      let top_level = $reference
      let t_first = 0
      let t_last = 0
      meas tran t_first when v(osc_clk)=half rise=2
      meas tran t_last when v(osc_clk)=half rise=5
      let period = (t_last - t_first) / 3

      * ramp slope from 0.2 to 0.7 V over the same three cycles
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
      let t_o = period - top_level * ramp_time / 3 / 0.5
      let f_hz = 1 / period

      * mean ramp current over the same number of periods, between mid-ramp crossings
      * The mirror's output node discharges through the ammeter when the switch closes, just as
      * osc_clk rises, so a window bounded by osc_clk edges took in up to half a spike too many or
      * too few (0.6 % at tt, 105 C, fast mode).
      let t_mid_first = 0
      let t_mid_last = 0
      meas tran t_mid_first when v(ramp)=0.45 rise=2
      meas tran t_mid_last when v(ramp)=0.45 rise=5
      meas tran i_ramp avg i(vprobe) from=$&t_mid_first to=$&t_mid_last
      echo "$supply $mode $celsius $&f_hz $&i_ramp $&t_o" >> thermal_osc.txt
      let charge_value = i_ramp * (period - t_o)
      set charge = "$&charge_value"
      set overhead = "$&t_o"
    end
  end
end
.endc
.end
