linesens: PTAT current against supply, core with start-up and output mirror

VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref 10k

Xcore vdd 0 pg pc b x y ptat_core
Xstart vdd 0 pg pc b core_ok startup
Xmirror vdd 0 pg pc mode_q trim0 trim1 iout ibias out_mirror
Xcmp vdd 0 ramp vref ibias cmp comparator

* fast mode and trim 0 through kit buffers, as the controller drives them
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
dc VDD 1.62 1.98 0.01
let iramp = i(viout)
meas dc i_low find iramp at=1.62
meas dc i_mid find iramp at=1.80
meas dc i_high find iramp at=1.98
let ls_pct_per_v = 100 * (i_high - i_low) / i_mid / 0.36
print ls_pct_per_v
.endc
.end
