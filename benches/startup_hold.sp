startup_hold: core start-up at a steady supply from the zero-current and injector-carried states, and through a supply dip

.option method=gear reltol=1e-4
.csparam vsupply = {vdd}

VREF vrefsrc 0 {vref}

* copy d: the settled reference in the first transient, off in the second, started and dipped to
* 0.9 V in the third, so that its dip disturbs no crossing of the other copies
VDDD vddd 0 pwl(0 0 1 0)
RREFD vrefsrc vrefd 10k
Xcored vddd 0 pgd pcd bd xd yd d2d ptat_core
Xstartd vddd 0 vrefd pgd pcd bd xd yd d2d okd startup
Xmirrord vddd 0 pgd pcd moded 0 0 iod biasd out_mirror
Xcmpd vddd 0 ramp vrefd biasd cmpd comparator
Xmoded vddd 0 0 vddd vddd moded sky130_fd_sc_hd__buf_1
VID iod ramp 0
.nodeset v(pgd)={vdd - 0.7893} v(pcd)={vdd - 1.2028} v(bd)=0.3958 v(xd)=0.0837 v(yd)=0.0837
+ v(xcored.s1)={vdd - 0.2085} v(xcored.s2)={vdd - 0.2085} v(xcored.q)={vdd - 1.201} v(xcored.u)={vdd - 1.1071}
+ v(xcored.r)=0.856 v(d2d)=0.3932 v(xcored.g1)=0.4606 v(xcored.g2)=0.7416 v(xcored.nb)=0.7078

* copy b: steady supply, zero-current state, every gate that can hold the core off at its rail
VDDB vddb 0 {vdd}
RREFB vrefsrc vrefb 10k
Xcoreb vddb 0 pgb pcb bb xb yb d2b ptat_core
Xstartb vddb 0 vrefb pgb pcb bb xb yb d2b okb startup
Xmirrorb vddb 0 pgb pcb modeb 0 0 iob biasb out_mirror
Xcmpb vddb 0 ramp vrefb biasb cmpb comparator
Xmodeb vddb 0 0 vddb vddb modeb sky130_fd_sc_hd__buf_1
VIB iob ramp 0
.ic v(pgb)={vdd} v(pcb)={vdd} v(xcoreb.q)={vdd} v(xcoreb.u)={vdd} v(xcoreb.s1)={vdd} v(xcoreb.s2)={vdd}
+ v(bb)=0 v(xb)=0 v(yb)=0 v(modeb)={vdd} v(xstartb.psense)=0 v(xstartb.kick)={vdd}
* the .nodeset of copies b and e only helps the deck's operating point; their runs start from .ic
.nodeset v(pgb)={vdd - 0.7893} v(pcb)={vdd - 1.2028} v(bb)=0.3958 v(xb)=0.0837 v(yb)=0.0837
+ v(xcoreb.s1)={vdd - 0.2085} v(xcoreb.s2)={vdd - 0.2085} v(xcoreb.q)={vdd - 1.201} v(xcoreb.u)={vdd - 1.1071}
+ v(xcoreb.r)=0.856 v(d2b)=0.3932 v(xcoreb.g1)=0.4606 v(xcoreb.g2)=0.7416 v(xcoreb.nb)=0.7078

* copy e: steady supply, injector-carried state, pg pulled down but pc and q held at the supply
* with b low, so that only the injector's current flows
VDDE vdde 0 {vdd}
RREFE vrefsrc vrefe 10k
Xcoree vdde 0 pge pce be xe ye d2e ptat_core
Xstarte vdde 0 vrefe pge pce be xe ye d2e oke startup
Xmirrore vdde 0 pge pce modee 0 0 ioe biase out_mirror
Xcmpe vdde 0 ramp vrefe biase cmpe comparator
Xmodee vdde 0 0 vdde vdde modee sky130_fd_sc_hd__buf_1
VIE ioe ramp 0
.ic v(pge)={vdd - 1.1} v(pce)={vdd} v(xcoree.q)={vdd} v(xcoree.u)={vdd} v(xcoree.s1)={vdd} v(xcoree.s2)={vdd}
+ v(be)=0 v(xe)=0 v(ye)=0 v(modee)={vdd} v(xstarte.psense)=0 v(xstarte.kick)={vdd}
.nodeset v(pge)={vdd - 0.7893} v(pce)={vdd - 1.2028} v(be)=0.3958 v(xe)=0.0837 v(ye)=0.0837
+ v(xcoree.s1)={vdd - 0.2085} v(xcoree.s2)={vdd - 0.2085} v(xcoree.q)={vdd - 1.201} v(xcoree.u)={vdd - 1.1071}
+ v(xcoree.r)=0.856 v(d2e)=0.3932 v(xcoree.g1)=0.4606 v(xcoree.g2)=0.7416 v(xcoree.nb)=0.7078

* ramp held at its mid level
VRAMP ramp 0 0.45

* injector and MN7 currents, through bench replicas
.include $ROOT/benches/replicas.inc
Xinjectb xstartb.i1 xstartb.i2 vrefb 0 injectb injector_replica
Xinjecte xstarte.i1 xstarte.i2 vrefe 0 injecte injector_replica
Xinjectd xstartd.i1 xstartd.i2 vrefd 0 injectd injector_replica
Xunitd pgd xcored.r d2d 0 unitd unit_replica

* the reference is present before the supply; without these the 10k charges each vref pin at
* t = 0 of a uic run, and the step lifts the floating inner nodes of the start-up's vref-gated stacks
.ic v(vrefb)={vref} v(vrefd)={vref} v(vrefe)={vref}

.control
save vddb vdde vddd okb oke okd i(vib) i(vie) i(vid) injectb injecte injectd unitd

let supply_value = vsupply
set supply = $&supply_value

* settled current and injector leakage from copy d at the full supply
* The operating point can land on an unstable solution of the core at 1.68 times the current, which
* takes tens of microseconds to leave, so the figures are read after 300 us from it. MN7 carries I_U.
alter @vddd[pwl] = [ 0 $supply 1 $supply ]
tran 1u 300u 0 1u
let settled = length(time) - 1
let iref = i(vid)[settled]
print iref
let unit = v(unitd)[settled]
let inj_off_pct = 100 * v(injectd)[settled] / unit
print inj_off_pct
set iref_value = $&iref
set unit_value = $&unit
alter @vddd[pwl] = [ 0 0 1 0 ]

* ngspice would otherwise take the print step as its largest step
tran 200n 650u 0 1u uic

* copy b, held at zero current
let iref = $iref_value
let unit = $unit_value
let icore = i(vib)
let inject = v(injectb)
let supply_value = $supply
let supply_now = v(vddb)
let ok_now = v(okb)
let t_up = 0
.endc

.include $ROOT/benches/startup_measure.inc

* the injector's work where only it can start the core, printed for copies b and e
.control
print ok_false_us i_end_rel t_start_us t_settle_us
let inj_peak = 0
meas tran inj_peak max inject from=1u
let inj_peak_ua = inj_peak * 1e6
let t_release_us = t_inj * 1e6
print inj_peak_ua t_release_us

* copy e, carried by the injector
let iref = $iref_value
let unit = $unit_value
let icore = i(vie)
let inject = v(injecte)
let supply_value = $supply
let supply_now = v(vdde)
let ok_now = v(oke)
let t_up = 0
.endc

.include $ROOT/benches/startup_measure.inc

.control
print ok_false_us i_end_rel t_start_us t_settle_us
let inj_peak = 0
meas tran inj_peak max inject from=1u
let inj_peak_ua = inj_peak * 1e6
let t_release_us = t_inj * 1e6
print inj_peak_ua t_release_us

* copy d, the dip to 0.9 V
alter @vddd[pwl] = [ 0 0 1u $supply 300u $supply 310u 0.9 330u 0.9 340u $supply ]
tran 200n 650u 0 1u uic
let iref = $iref_value
let unit = $unit_value
let icore = i(vid)
let inject = v(injectd)
let supply_value = $supply
let supply_now = v(vddd)
let ok_now = v(okd)
* a supply that never comes back to 1.619 V reads as no start
let t_up = -1
meas tran t_up when supply_now=1.619 rise=2
.endc

.include $ROOT/benches/startup_measure.inc

* the supply at which core_ok falls in the dip
.control
print ok_false_us i_end_rel t_start_us t_settle_us
let t_drop = 0
meas tran t_drop when ok_now=$&half fall=last
meas tran ok_fall_v find supply_now at=$&t_drop
print ok_fall_v
.endc
.end
