mirror_ratio: output mirror's fast-to-precise current ratio, trim 0, ramp at its mid level

VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref 10k

Xcore vdd 0 pg pc b x y d2 ptat_core
Xstart vdd 0 vref pg pc b x y d2 core_ok startup
Xmirror vdd 0 pg pc mode_q trim0 trim1 iout ibias out_mirror
Xcmp vdd 0 ramp vref ibias cmp comparator

* mode and trim through kit buffers, as the controller drives them
VSEL sel 0 {vdd}
Xbm sel 0 0 vdd vdd mode_q sky130_fd_sc_hd__buf_1
Xbt0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
Xbt1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1

* ramp held at its mid level
VRAMP ramp 0 0.45
VIOUT iout ramp 0

.nodeset v(pg)={vdd - 0.7893} v(pc)={vdd - 1.2028} v(b)=0.3958 v(x)=0.0837 v(y)=0.0837
+ v(xcore.s1)={vdd - 0.2085} v(xcore.s2)={vdd - 0.2085} v(xcore.q)={vdd - 1.201} v(xcore.u)={vdd - 1.1071}
+ v(xcore.r)=0.856 v(d2)=0.3932 v(xcore.g1)=0.4606 v(xcore.g2)=0.7416 v(xcore.nb)=0.7078

.control
op
let i_fast = i(viout)
set fast_value = $&i_fast
alter VSEL dc = 0
op
let i_fast = $fast_value
let i_precise = i(viout)
let ratio = i_fast / i_precise
print i_fast i_precise ratio
.endc
.end
