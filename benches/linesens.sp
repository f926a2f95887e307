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
* operating points at the two ends and the middle of the supply range, each from the .nodeset
* A 37-point dc sweep of VDD needed gmin stepping at most of its points and took about 7 minutes a
* corner; the row uses only these three points.
let supplies = vector(3)
let supplies[0] = 1.62
let supplies[1] = 1.80
let supplies[2] = 1.98
let currents = vector(3)
let index = 0
while index < 3
  let supply_value = supplies[index]
  alter VDD = $&supply_value
  op
  set op_plot = $curplot
  setplot const
  let currents[index] = {$op_plot}.i(viout)
  let index = index + 1
end
let i_low = currents[0]
let i_mid = currents[1]
let i_high = currents[2]
print i_low i_mid i_high
let ls_pct_per_v = 100 * (i_high - i_low) / i_mid / 0.36
print ls_pct_per_v
.endc
.end
