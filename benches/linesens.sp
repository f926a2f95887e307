linesens: PTAT current against supply, core with start-up and output mirror

VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref 10k

Xcore vdd 0 pg pc b x y d2 ptat_core
Xstart vdd 0 vref pg pc b x y d2 core_ok startup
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

.nodeset v(pg)=1.011 v(pc)=0.5972 v(b)=0.3958 v(x)=0.08372 v(y)=0.08371 v(xcore.s1)=1.591 v(xcore.s2)=1.592
+ v(xcore.q)=0.5989 v(xcore.u)=0.6928 v(xcore.r)=0.856 v(d2)=0.3932 v(xcore.g1)=0.4606 v(xcore.g2)=0.7416 v(xcore.nb)=0.7078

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
