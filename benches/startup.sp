startup: core start-up on a supply ramp from zero state, and core_ok against the current

.option method=gear reltol=1e-4
.csparam tramp = {tramp}
.csparam vsupply = {vdd}

VREF vrefsrc 0 {vref}
VDD vdd 0 pwl(0 0 {tramp} {vdd})
RREF vrefsrc vref 10k
Xcore vdd 0 pg pc b x y d2 ptat_core
Xstart vdd 0 vref pg pc b x y d2 core_ok startup
Xmirror vdd 0 pg pc mode 0 0 iout bias out_mirror
Xcmp vdd 0 ramp vref bias cmp comparator
Xmode vdd 0 0 vdd vdd mode sky130_fd_sc_hd__buf_1
VIOUT iout ramp 0

* injector and MN7 currents, through bench replicas
.include $ROOT/benches/replicas.inc
Xinject xstart.i1 xstart.i2 vref 0 inject injector_replica
Xunit pg xcore.r d2 0 unit unit_replica

* ramp held at its mid level
VRAMP ramp 0 0.45

* the .nodeset only serves the operating point at the full supply
.nodeset v(pg)={vdd - 0.7893} v(pc)={vdd - 1.2028} v(b)=0.3958 v(x)=0.0837 v(y)=0.0837
+ v(xcore.s1)={vdd - 0.2085} v(xcore.s2)={vdd - 0.2085} v(xcore.q)={vdd - 1.201} v(xcore.u)={vdd - 1.1071}
+ v(xcore.r)=0.856 v(d2)=0.3932 v(xcore.g1)=0.4606 v(xcore.g2)=0.7416 v(xcore.nb)=0.7078

* the reference is present before the supply; without this the 10k charges the vref pin at t = 0
* of a uic run, and the step lifts the floating inner nodes of the start-up's vref-gated stacks
.ic v(vref)={vref}

.control
save vdd core_ok i(viout) inject unit
let supply_value = vsupply
set supply = $&supply_value

* settled current and injector leakage at the full supply
* MN7 carries the forcing pair's current, which is I_U
* the operating point can land on an unstable solution of the core at 1.68 times the current, which
* takes tens of microseconds to leave, so the figures are read after 300 us from it
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
tran 1u 300u 0 1u
let settled = length(time) - 1
let iref = i(viout)[settled]
print iref
let unit = v(unit)[settled]
let inj_off_pct = 100 * v(inject)[settled] / unit
print inj_off_pct
set iref_value = $&iref
set unit_value = $&unit

let ramp_time = tramp
alter @vdd[pwl] = [ 0 0 $&ramp_time $supply ]
let tstop = tramp + 500e-6
if tstop < 650e-6
  let tstop = 650e-6
end
let tstep = tramp / 50
if tstep > 200e-9
  let tstep = 200e-9
end
* ngspice would otherwise take the print step as its largest step
let tmax = 1e-6
tran $&tstep $&tstop 0 $&tmax uic

let iref = $iref_value
let unit = $unit_value
let icore = i(viout)
let inject = v(inject)
let supply_value = $supply
let supply_now = v(vdd)
let ok_now = v(core_ok)
* a supply that never reaches 1.619 V reads as no start
let t_up = -1
meas tran t_up when supply_now=1.619 rise=1
.endc

.include $ROOT/benches/startup_measure.inc

.control
print ok_false_us
print i_end_rel
print t_start_us
* core_ok rises before the supply stops, so its settling includes the rest of the ramp
let t_settle_ramp_us = t_settle_us
print t_settle_ramp_us

* the supply at which core_ok rises, the floor itself on the slow ramps
let ok_rise_v = 0
meas tran ok_rise_v find supply_now at=$&t_ok
print ok_rise_v
.endc
.end
