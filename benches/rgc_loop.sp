rgc_loop: loop gain of the nmos and pmos regulated-cascode loops of the PTAT core, Tian's method

* ptat_core_probe is typed out from the core's extracted netlist by make build. Xref runs the cell
* itself, and the deck stops without a margin when the two copies respond differently.
.include $ROOT/build/rgc_probe_core.spice

VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref 10k
VRAMP ramp 0 0.45
VSEL sel 0 {vdd}

* core with its probes, loaded as in the product
Xcore vdd 0 pg pc b x y d2 ptat_core_probe
Xstart vdd 0 vref pg pc b x y d2 core_ok startup
Xmirror vdd 0 pg pc mode_q trim0 trim1 iout ibias out_mirror
Xcmp vdd 0 ramp vref ibias cmp comparator
Xbm sel 0 0 vdd vdd mode_q sky130_fd_sc_hd__buf_1
Xbt0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
Xbt1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
VIOUT iout ramp 0
ICHECK 0 x 0

* the cell itself, same load
Xref vdd 0 ref_pg ref_pc ref_b ref_x ref_y ref_d2 ptat_core
Xrefstart vdd 0 vref ref_pg ref_pc ref_b ref_x ref_y ref_d2 ref_ok startup
Xrefmirror vdd 0 ref_pg ref_pc ref_mode ref_trim0 ref_trim1 ref_iout ref_ibias out_mirror
Xrefcmp vdd 0 ramp vref ref_ibias ref_cmp comparator
Xrefbm sel 0 0 vdd vdd ref_mode sky130_fd_sc_hd__buf_1
Xrefbt0 0 0 0 vdd vdd ref_trim0 sky130_fd_sc_hd__buf_1
Xrefbt1 0 0 0 vdd vdd ref_trim1 sky130_fd_sc_hd__buf_1
VREFIOUT ref_iout ramp 0
IREFCHECK 0 ref_x 0

.nodeset v(pg)=1.011 v(pc)=0.5972 v(b)=0.3958 v(x)=0.08372 v(y)=0.08371 v(xcore.s1)=1.591 v(xcore.s2)=1.592
+ v(xcore.q)=0.5989 v(xcore.u)=0.6928 v(xcore.r)=0.856 v(d2)=0.3932 v(xcore.g1)=0.4606 v(xcore.g2)=0.7416 v(xcore.nb)=0.7078
.nodeset v(ref_pg)=1.011 v(ref_pc)=0.5972 v(ref_b)=0.3958 v(ref_x)=0.08372 v(ref_y)=0.08371 v(xref.s1)=1.591 v(xref.s2)=1.592
+ v(xref.q)=0.5989 v(xref.u)=0.6928 v(xref.r)=0.856 v(ref_d2)=0.3932 v(xref.g1)=0.4606 v(xref.g2)=0.7416 v(xref.nb)=0.7078

.control
save xcore.r xcore.r_gate xcore.q xcore.q_gate v.xcore.vbreakn#branch v.xcore.vbreakp#branch
+ pg b xref.r xref.q ref_pg ref_b

* copy check, current into x of both cores
alter @icheck[acmag]=1
alter @irefcheck[acmag]=1
ac dec 50 1 1g
alter @icheck[acmag]=0
alter @irefcheck[acmag]=0
set check_plot = $curplot

* nmos loop, voltage then current injection
alter @v.xcore.vbreakn[acmag]=1
ac dec 50 1 1g
set nmos_voltage = $curplot
alter @v.xcore.vbreakn[acmag]=0
alter @i.xcore.ibreakn[acmag]=1
ac dec 50 1 1g
set nmos_current = $curplot
alter @i.xcore.ibreakn[acmag]=0

* pmos loop
alter @v.xcore.vbreakp[acmag]=1
ac dec 50 1 1g
set pmos_voltage = $curplot
alter @v.xcore.vbreakp[acmag]=0
alter @i.xcore.ibreakp[acmag]=1
ac dec 50 1 1g
set pmos_current = $curplot

* largest difference between the copies, relative to the node's peak
setplot $pmos_current
let deviation = 0
foreach node r q
  let probe = {$check_plot}.v(xcore.$node)
  let cell = {$check_plot}.v(xref.$node)
  let worst = maximum(abs(probe - cell)) / maximum(abs(cell))
  if worst > deviation
    let deviation = worst
  end
end
foreach node pg b
  let probe = {$check_plot}.v($node)
  let cell = {$check_plot}.v(ref_$node)
  let worst = maximum(abs(probe - cell)) / maximum(abs(cell))
  if worst > deviation
    let deviation = worst
  end
end
echo "copy_deviation = $&deviation"

* double-injection loop gain, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -{$nmos_voltage}.v(xcore.r) / {$nmos_voltage}.v(xcore.r_gate)
let ti = -(1 + {$nmos_current}.v.xcore.vbreakn#branch) / {$nmos_current}.v.xcore.vbreakn#branch
let loop_nmos = (tv * ti - 1) / (tv + ti + 2)
let tv = -{$pmos_voltage}.v(xcore.q) / {$pmos_voltage}.v(xcore.q_gate)
let ti = -(1 + v.xcore.vbreakp#branch) / v.xcore.vbreakp#branch
let loop_pmos = (tv * ti - 1) / (tv + ti + 2)
let f = real(frequency)

if deviation > 1e-3
  echo "error: ptat_core_probe no longer matches the ptat_core that this run simulates"
  quit 1
end

* worst margin over every 0 dB crossing
foreach loop nmos pmos
  let gain = db(loop_$loop)
  let phase = 180 / pi * cph(loop_$loop)
  let margin = 1e9
  let crossing = 0
  let k = 1
  while k < length(gain)
    if gain[k-1] * gain[k] <= 0 & gain[k-1] <> gain[k]
      let a = gain[k-1] / (gain[k-1] - gain[k])
      let here = 180 + phase[k-1] + a * (phase[k] - phase[k-1])
      if here < margin
        let margin = here
        let crossing = 10^(log10(f[k-1]) + a * (log10(f[k]) - log10(f[k-1])))
      end
    end
    let k = k + 1
  end
  echo "$loop loop"
  let dc_gain = gain[0]
  echo "dc_gain_db = $&dc_gain"
  if abs(phase[0]) > 45
    echo "error: the $loop loop has no negative feedback at 1 Hz"
    quit 1
  else
    if crossing = 0
      echo "error: the $loop loop gain never crosses 0 dB"
      quit 1
    else
      let unity_gain = crossing / 1e6
      echo "unity_gain_mhz = $&unity_gain"
      echo "pm_deg = $&margin"
    end
  end
end
.endc
.end
