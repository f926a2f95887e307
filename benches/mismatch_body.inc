* body of the mismatch benches (mismatch.sp on signoff's draw, mismatch_subvt.sp on the kit's
* subthreshold set): PTAT current error at -20 and 105 C after one-point calibration at 30 C, in fast
* and in precise mode, and the start-up's rest state, one mismatch sample a run

VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref 10k

* the specification judges mismatch on the schematic core, so this is a renamed copy of it (make build)
.include $ROOT/build/ptat_core_schematic.spice
Xcore vdd 0 pg pc b x y d2 ptat_core_schematic
Xstart vdd 0 vref pg pc b x y d2 core_ok startup

* one output mirror in each mode on the core's gates, each loaded by its comparator, so one operating point
* gives both modes; each mirror draws its own mismatch, as the one mirror of a part would in that mode
Xmirror vdd 0 pg pc mode_q trim0 trim1 iout ibias out_mirror
Xcmp vdd 0 ramp vref ibias cmp comparator
Xmirror_p vdd 0 pg pc mode_p trim0 trim1 iout_p ibias_p out_mirror
Xcmp_p vdd 0 ramp vref ibias_p cmp_p comparator

* modes and trim 0 through kit buffers: fast on Xmirror, precise on Xmirror_p
VSEL sel 0 {vdd}
Xbm sel 0 0 vdd vdd mode_q sky130_fd_sc_hd__buf_1
Xbp 0 0 0 vdd vdd mode_p sky130_fd_sc_hd__buf_1
Xbt0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
Xbt1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1

* ramps held at their mid level
VRAMP ramp 0 0.45
VIOUT iout ramp 0
VIOUT_P iout_p ramp 0

* injector current, through a bench replica
.include $ROOT/benches/replicas.inc
Xinject xstart.i1 xstart.i2 vref 0 inject injector_replica

.include $ROOT/benches/core_nodeset.inc

.control
save i(viout) i(viout_p) v(vdd) v(core_ok) v(xstart.psense) v(xstart.nsense) v(xstart.kick) v(xstart.d2_low)
+ v(xstart.xy_off) v(inject) @m.xcore.xmn7.msky130_fd_pr__nfet_01v8_lvt[id]

* the figures of a plot: injector current as a share of I_U (MN7 carries I_U), and the largest distance
* of a start-up sense node or core_ok from the rail that the running core must give it
define larger(p, q) (p + (q - p) * (q gt p))
define inj_share(injected, unit) 100 * injected / unit
define rail_off(supply, ps, ns, kick, d2, xy, ok) larger(larger(larger(larger(larger(supply - ps, ns), kick), d2), xy), supply - ok)

* operating points at the seven temperatures that the figures use, each from the .nodeset
* A dc temperature sweep starts every point afresh, and in most points of every sample it needed
* gmin stepping: 285 s a sample at tt against 36 s for these seven operating points, with the same
* figures to the last digit (sample 1 of the mismatch bench, commit d637b4b).
* -20 to 105 C in 5 C steps, so index 0 is -20 C, 10 is 30 C and 25 is 105 C
let iramp = vector(26)
let iramp_p = vector(26)
let injection = vector(26)
let distance = vector(26)
foreach point 0 1 2 10 23 24 25
  let celsius = -20 + 5 * $point
  set celsius_value = "$&celsius"
  option temp = $celsius_value
  op
  set op_plot = $curplot
  setplot const
  let iramp[$point] = {$op_plot}.i(viout)
  let iramp_p[$point] = {$op_plot}.i(viout_p)
  let injection[$point] = inj_share({$op_plot}.v(inject), {$op_plot}.@m.xcore.xmn7.msky130_fd_pr__nfet_01v8_lvt[id])
  let distance[$point] = rail_off({$op_plot}.v(vdd), {$op_plot}.v(xstart.psense), {$op_plot}.v(xstart.nsense), {$op_plot}.v(xstart.kick), {$op_plot}.v(xstart.d2_low), {$op_plot}.v(xstart.xy_off), {$op_plot}.v(core_ok))
end
set hot = const

* an operating point can land on an unstable solution of the core at about 1.6 times the current, which a
* transient leaves within 100 us; each point that the figures use and whose core_ok or sense nodes
* are off their rails is taken again 300 us into a transient from its operating point
set repaired = 0
foreach point 0 1 2 10 23 24 25
  setplot $hot
  let off_rail = distance[$point]
  if off_rail > 0.1
    let celsius = -20 + 5 * $point
    set celsius_value = "$&celsius"
    option temp = $celsius_value
    tran 1u 300u 0 1u
    let last = length(time) - 1
    let settled = i(viout)[last]
    let settled_p = i(viout_p)[last]
    let settled_inject = inj_share(v(inject), @m.xcore.xmn7.msky130_fd_pr__nfet_01v8_lvt[id])[last]
    let settled_sense = rail_off(v(vdd), v(xstart.psense), v(xstart.nsense), v(xstart.kick), v(xstart.d2_low), v(xstart.xy_off), v(core_ok))[last]
    set settled_value = "$&settled"
    set settled_p_value = "$&settled_p"
    set inject_value = "$&settled_inject"
    set sense_value = "$&settled_sense"
    setplot $hot
    let iramp[$point] = $settled_value
    let iramp_p[$point] = $settled_p_value
    let injection[$point] = $inject_value
    let distance[$point] = $sense_value
    echo "repaired: $celsius_value C"
    let repaired_count = $repaired + 1
    set repaired = "$&repaired_count"
  end
end
setplot $hot
echo "repaired_points = $repaired"
if minimum(iramp) < 100n | minimum(iramp_p) < 50n
  echo "error: the core is not running at every temperature"
  quit 1
end

* each mode of this sample, calibrated at 30 C, slopes by three-point differences
let ratio = iramp / iramp[10]
let ratio_m20 = ratio[0]
let ratio_105 = ratio[25]
let slope_m20 = (-3 * ratio[0] + 4 * ratio[1] - ratio[2]) / 10
let slope_105 = (3 * ratio[25] - 4 * ratio[24] + ratio[23]) / 10
echo "ratio_m20 = $&ratio_m20"
echo "ratio_105 = $&ratio_105"
echo "slope_m20_per_c = $&slope_m20"
echo "slope_105_per_c = $&slope_105"
let ratio_p = iramp_p / iramp_p[10]
let ratio_m20_p = ratio_p[0]
let ratio_105_p = ratio_p[25]
let slope_m20_p = (-3 * ratio_p[0] + 4 * ratio_p[1] - ratio_p[2]) / 10
let slope_105_p = (3 * ratio_p[25] - 4 * ratio_p[24] + ratio_p[23]) / 10
echo "ratio_m20_precise = $&ratio_m20_p"
echo "ratio_105_precise = $&ratio_105_p"
echo "slope_m20_precise_per_c = $&slope_m20_p"
echo "slope_105_precise_per_c = $&slope_105_p"

* typical curves at tt with nominal matching. The values are the ratio and slope lines that
* mismatch.sp prints without mismatch (signoff sim signoff/skotem.toml mismatch --corner tt
* --samples 0); both benches judge against them.
let error_m20 = (ratio_m20 - 0.885227) / 0.00225199
let error_105 = (ratio_105 - 1.17391) / 0.00296251
let error_m20_p = (ratio_m20_p - 0.885246) / 0.00225151
let error_105_p = (ratio_105_p - 1.17388) / 0.00296147
echo "err_m20_fast_c = $&error_m20"
echo "err_105_fast_c = $&error_105"
echo "err_m20_precise_c = $&error_m20_p"
echo "err_105_precise_c = $&error_105_p"

* the worse mode at each temperature, with its sign
let worst_m20 = error_m20 + (error_m20_p - error_m20) * (abs(error_m20_p) gt abs(error_m20))
let worst_105 = error_105 + (error_105_p - error_105) * (abs(error_105_p) gt abs(error_105))
echo "err_m20_c = $&worst_m20"
echo "err_105_c = $&worst_105"

* start-up at rest at -20, 30 and 105 C
foreach point 0 10 25
  let inj_pct = injection[$point]
  let sense_off_v = distance[$point]
  echo "inj_pct = $&inj_pct"
  echo "sense_off_v = $&sense_off_v"
end
.endc
