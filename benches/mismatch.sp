mismatch: PTAT current error at -20 and 105 C after one-point calibration at 30 C, one mismatch sample a run

VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref 10k

Xcore vdd 0 pg pc b x y ptat_core
Xstart vdd 0 vref pg pc b core_ok startup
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

.nodeset v(pg)=1.011 v(pc)=0.5972 v(b)=0.3958 v(x)=0.08372 v(y)=0.08371 v(xcore.s1)=1.591 v(xcore.s2)=1.592
+ v(xcore.q)=0.5989 v(xcore.u)=0.6928 v(xcore.r)=0.856 v(xcore.d2)=0.3932 v(xcore.g1)=0.4606 v(xcore.g2)=0.7416 v(xcore.nb)=0.7078

.control
save i(viout) v(vdd) v(core_ok) v(xstart.psense) v(xstart.nsense) v(xstart.kick)
+ @m.xstart.xmi1.msky130_fd_pr__nfet_01v8[id] @m.xstart.xmi3.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xmn7.msky130_fd_pr__nfet_01v8_lvt[id]

* two sweeps out from 30 C, where the .nodeset holds, each point starting from its neighbour
* A sweep that started at -20 C read 481 C of error there in one of 30 samples.
dc temp 30 -20 -5
let cold_current = i(viout)
let cold_unit = @m.xcore.xmn7.msky130_fd_pr__nfet_01v8_lvt[id]
let cold_inject = abs(@m.xstart.xmi1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xstart.xmi3.msky130_fd_pr__nfet_01v8[id])
let cold_psense = v(vdd) - v(xstart.psense)
let cold_nsense = v(xstart.nsense)
let cold_kick = v(xstart.kick)
let cold_ok = v(vdd) - v(core_ok)
dc temp 30 105 5
let warm_current = i(viout)
let warm_unit = @m.xcore.xmn7.msky130_fd_pr__nfet_01v8_lvt[id]
let warm_inject = abs(@m.xstart.xmi1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xstart.xmi3.msky130_fd_pr__nfet_01v8[id])
let warm_psense = v(vdd) - v(xstart.psense)
let warm_nsense = v(xstart.nsense)
let warm_kick = v(xstart.kick)
let warm_ok = v(vdd) - v(core_ok)
if length(dc1.cold_current) <> 11 | length(warm_current) <> 16
  echo "error: a temperature sweep stopped early"
  quit 1
end

* -20 to 105 C in 5 C steps, so index 0 is -20 C, 10 is 30 C and 25 is 105 C
let iramp = vector(26)
let index = 0
while index < 11
  let iramp[index] = dc1.cold_current[10 - index]
  let index = index + 1
end
while index < 26
  let iramp[index] = warm_current[index - 10]
  let index = index + 1
end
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

* start-up at rest at -20, 30 and 105 C: injector current as a share of I_U (MN7 carries I_U), and
* the distance of each sense node and core_ok from the rail that the running core must give it
let inj_share = vector(3)
let inj_share[0] = 100 * dc1.cold_inject[10] / dc1.cold_unit[10]
let inj_share[1] = 100 * warm_inject[0] / warm_unit[0]
let inj_share[2] = 100 * warm_inject[15] / warm_unit[15]
let sense_off = vector(3)
let point = 0
while point < 3
  if point = 0
    let distances = vector(4)
    let distances[0] = dc1.cold_psense[10]
    let distances[1] = dc1.cold_nsense[10]
    let distances[2] = dc1.cold_kick[10]
    let distances[3] = dc1.cold_ok[10]
  else
    let warm_index = 15 * (point - 1)
    let distances = vector(4)
    let distances[0] = warm_psense[warm_index]
    let distances[1] = warm_nsense[warm_index]
    let distances[2] = warm_kick[warm_index]
    let distances[3] = warm_ok[warm_index]
  end
  let sense_off[point] = maximum(distances)
  let point = point + 1
end
foreach index 0 1 2
  let inj_pct = inj_share[$index]
  let sense_off_v = sense_off[$index]
  echo "inj_pct = $&inj_pct"
  echo "sense_off_v = $&sense_off_v"
end
.endc
.end
