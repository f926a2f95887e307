mismatch: PTAT current error at -20 and 105 C after one-point calibration at 30 C, one mismatch sample a run

VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref 10k

Xcore vdd 0 pg pc b x y ptat_core
Xstart vdd 0 pg pc b core_ok startup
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

.nodeset v(pg)=0.78 v(pc)=0.57 v(b)=0.48 v(x)=0.063 v(y)=0.063 v(xcore.s1)=1.58 v(xcore.s2)=1.58
+ v(xcore.q)=0.67 v(xcore.u)=0.61 v(xcore.r)=0.96 v(xcore.d2)=0.48 v(xcore.g1)=0.49 v(xcore.g2)=0.65 v(xcore.nb)=0.61

.control
save i(viout)

* -20 to 105 C in 5 C steps, so index 0 is -20 C, 10 is 30 C and 25 is 105 C
dc temp -20 105 5
let iramp = i(viout)
if length(iramp) <> 26
  echo "error: the temperature sweep stopped early"
  quit 1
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
let typical_m20 = 0.696756
let typical_105 = 1.38527
let typical_slope_m20 = 0.00633483
let typical_slope_105 = 0.00460113

let error_m20 = (ratio_m20 - typical_m20) / typical_slope_m20
let error_105 = (ratio_105 - typical_105) / typical_slope_105
echo "err_m20_c = $&error_m20"
echo "err_105_c = $&error_105"
.endc
.end
