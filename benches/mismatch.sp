mismatch: PTAT current error at -20 and 105 C after one-point calibration at 30 C, one mismatch sample a run

VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref 10k

* the specification judges mismatch on the schematic core, so this is a renamed copy of it (make build)
.include $ROOT/build/ptat_core_schematic.spice
Xcore vdd 0 pg pc b x y d2 ptat_core_schematic
Xstart vdd 0 vref pg pc b x y d2 core_ok startup
Xmirror vdd 0 pg pc mode_q trim0 trim1 iout ibias out_mirror
Xcmp vdd 0 ramp vref ibias cmp comparator

* fast mode and trim 0 through kit buffers
VSEL sel 0 {vdd}
Xbm sel 0 0 vdd vdd mode_q sky130_fd_sc_hd__buf_1
Xbt0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
Xbt1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1

* ramp held at its mid level
VRAMP ramp 0 0.45
VIOUT iout ramp 0

* injector current, through a bench replica
.include $ROOT/benches/replicas.inc
Xinject xstart.i1 xstart.i2 vref 0 inject injector_replica

.nodeset v(pg)=1.011 v(pc)=0.5972 v(b)=0.3958 v(x)=0.08372 v(y)=0.08371 v(xcore.s1)=1.591 v(xcore.s2)=1.592
+ v(xcore.q)=0.5989 v(xcore.u)=0.6928 v(xcore.r)=0.856 v(d2)=0.3932 v(xcore.g1)=0.4606 v(xcore.g2)=0.7416 v(xcore.nb)=0.7078

.control
save i(viout) v(vdd) v(core_ok) v(xstart.psense) v(xstart.nsense) v(xstart.kick) v(xstart.d2_low) v(xstart.xy_off)
+ v(inject) @m.xcore.xmn7.msky130_fd_pr__nfet_01v8_lvt[id]

* the figures of a plot: injector current as a share of I_U (MN7 carries I_U), and the largest distance
* of a start-up sense node or core_ok from the rail that the running core must give it
define larger(p, q) (p + (q - p) * (q gt p))
define inj_share(injected, unit) 100 * injected / unit
define rail_off(supply, ps, ns, kick, d2, xy, ok) larger(larger(larger(larger(larger(supply - ps, ns), kick), d2), xy), supply - ok)

* two sweeps out from 30 C, where the .nodeset holds, each point starting from its neighbour
* A sweep that started at -20 C read 481 C of error there in one of 30 samples.
foreach stop -20 105
  set step = 5
  if $stop < 30
    set step = -5
  end
  dc temp 30 $stop $step
  let current = i(viout)
  let inject = inj_share(v(inject), @m.xcore.xmn7.msky130_fd_pr__nfet_01v8_lvt[id])
  let sense = rail_off(v(vdd), v(xstart.psense), v(xstart.nsense), v(xstart.kick), v(xstart.d2_low), v(xstart.xy_off), v(core_ok))
end
if length(dc1.current) <> 11 | length(current) <> 16
  echo "error: a temperature sweep stopped early"
  quit 1
end

* -20 to 105 C in 5 C steps, so index 0 is -20 C, 10 is 30 C and 25 is 105 C
let iramp = vector(26)
let injection = vector(26)
let distance = vector(26)
let index = 0
while index < 11
  let iramp[index] = dc1.current[10 - index]
  let injection[index] = dc1.inject[10 - index]
  let distance[index] = dc1.sense[10 - index]
  let index = index + 1
end
while index < 26
  let iramp[index] = current[index - 10]
  let injection[index] = inject[index - 10]
  let distance[index] = sense[index - 10]
  let index = index + 1
end

* a sweep point can land on an unstable solution of the core at about 1.6 times the current, which a
* transient leaves within 100 us; each point that the figures use and whose core_ok or sense nodes
* are off their rails is taken again 300 us into a transient from its operating point
set repaired = 0
foreach point 0 1 2 10 23 24 25
  setplot dc2
  let off_rail = distance[$point]
  if off_rail > 0.1
    let celsius = -20 + 5 * $point
    set celsius_value = "$&celsius"
    option temp = $celsius_value
    tran 1u 300u 0 1u
    let last = length(time) - 1
    let settled = i(viout)[last]
    let settled_inject = inj_share(v(inject), @m.xcore.xmn7.msky130_fd_pr__nfet_01v8_lvt[id])[last]
    let settled_sense = rail_off(v(vdd), v(xstart.psense), v(xstart.nsense), v(xstart.kick), v(xstart.d2_low), v(xstart.xy_off), v(core_ok))[last]
    set settled_value = "$&settled"
    set inject_value = "$&settled_inject"
    set sense_value = "$&settled_sense"
    setplot dc2
    let iramp[$point] = $settled_value
    let injection[$point] = $inject_value
    let distance[$point] = $sense_value
    echo "repaired: $celsius_value C"
    let repaired_count = $repaired + 1
    set repaired = "$&repaired_count"
  end
end
setplot dc2
echo "repaired_points = $repaired"
if minimum(iramp) < 100n
  echo "error: the core is not running at every temperature"
  quit 1
end

* this sample, calibrated at 30 C, slopes by three-point differences
let ratio = iramp / iramp[10]
let ratio_m20 = ratio[0]
let ratio_105 = ratio[25]
let slope_m20 = (-3 * ratio[0] + 4 * ratio[1] - ratio[2]) / 10
let slope_105 = (3 * ratio[25] - 4 * ratio[24] + ratio[23]) / 10
echo "ratio_m20 = $&ratio_m20"
echo "ratio_105 = $&ratio_105"
echo "slope_m20_per_c = $&slope_m20"
echo "slope_105_per_c = $&slope_105"

* typical curve at tt with nominal matching. The four values are the ratio and slope lines that this
* deck prints without mismatch (signoff sim signoff/skotem.toml mismatch --corner tt --samples 0).
let typical_m20 = 0.885227
let typical_105 = 1.17391
let typical_slope_m20 = 0.00225199
let typical_slope_105 = 0.00302765

let error_m20 = (ratio_m20 - typical_m20) / typical_slope_m20
let error_105 = (ratio_105 - typical_105) / typical_slope_105
echo "err_m20_c = $&error_m20"
echo "err_105_c = $&error_105"

* start-up at rest at -20, 30 and 105 C
foreach point 0 10 25
  let inj_pct = injection[$point]
  let sense_off_v = distance[$point]
  echo "inj_pct = $&inj_pct"
  echo "sense_off_v = $&sense_off_v"
end
.endc
.end
