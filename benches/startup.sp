startup: core start-up from zero state, ramps, a supply dip, the injector-carried state, and core_ok against the current

.option method=gear reltol=1e-4
.csparam tramp = {tramp}
.csparam vsupply = {vdd}

VREF vrefsrc 0 {vref}

* copy a: supply ramp from 0 V
VDDA vdda 0 pwl(0 0 {tramp} {vdd})
RREFA vrefsrc vrefa 10k
Xcorea vdda 0 pga pca ba xa ya ptat_core
Xstarta vdda 0 vrefa pga pca ba oka startup
Xmirrora vdda 0 pga pca modea 0 0 ioa biasa out_mirror
Xcmpa vdda 0 ramp vrefa biasa cmpa comparator
Xmodea vdda 0 0 vdda vdda modea sky130_fd_sc_hd__buf_1
VIA ioa ramp 0

* copy d: off in the first run, started and dipped to 0.9 V in the second, so that its dip
* disturbs no crossing of the other copies
VDDD vddd 0 pwl(0 0 1 0)
RREFD vrefsrc vrefd 10k
Xcored vddd 0 pgd pcd bd xd yd ptat_core
Xstartd vddd 0 vrefd pgd pcd bd okd startup
Xmirrord vddd 0 pgd pcd moded 0 0 iod biasd out_mirror
Xcmpd vddd 0 ramp vrefd biasd cmpd comparator
Xmoded vddd 0 0 vddd vddd moded sky130_fd_sc_hd__buf_1
VID iod ramp 0

* copy b: steady supply, zero-current state, every gate that can hold the core off at its rail
VDDB vddb 0 {vdd}
RREFB vrefsrc vrefb 10k
Xcoreb vddb 0 pgb pcb bb xb yb ptat_core
Xstartb vddb 0 vrefb pgb pcb bb okb startup
Xmirrorb vddb 0 pgb pcb modeb 0 0 iob biasb out_mirror
Xcmpb vddb 0 ramp vrefb biasb cmpb comparator
Xmodeb vddb 0 0 vddb vddb modeb sky130_fd_sc_hd__buf_1
VIB iob ramp 0
.ic v(pgb)={vdd} v(pcb)={vdd} v(xcoreb.q)={vdd} v(xcoreb.u)={vdd} v(xcoreb.s1)={vdd} v(xcoreb.s2)={vdd}
+ v(bb)=0 v(xb)=0 v(yb)=0 v(modeb)={vdd} v(xstartb.psense)=0 v(xstartb.kick)={vdd}
* the .nodeset of copies b and e only helps the deck's operating point; their runs start from .ic
.nodeset v(pgb)={vdd - 0.7893} v(pcb)={vdd - 1.2028} v(bb)=0.3958 v(xb)=0.0837 v(yb)=0.0837
+ v(xcoreb.s1)={vdd - 0.2085} v(xcoreb.s2)={vdd - 0.2085} v(xcoreb.q)={vdd - 1.201} v(xcoreb.u)={vdd - 1.1071}
+ v(xcoreb.r)=0.856 v(xcoreb.d2)=0.3932 v(xcoreb.g1)=0.4606 v(xcoreb.g2)=0.7416 v(xcoreb.nb)=0.7078

* copy e: steady supply, injector-carried state, pg pulled down but pc and q held at the supply
* with b low, so that only the injector's current flows
VDDE vdde 0 {vdd}
RREFE vrefsrc vrefe 10k
Xcoree vdde 0 pge pce be xe ye ptat_core
Xstarte vdde 0 vrefe pge pce be oke startup
Xmirrore vdde 0 pge pce modee 0 0 ioe biase out_mirror
Xcmpe vdde 0 ramp vrefe biase cmpe comparator
Xmodee vdde 0 0 vdde vdde modee sky130_fd_sc_hd__buf_1
VIE ioe ramp 0
.ic v(pge)={vdd - 1.1} v(pce)={vdd} v(xcoree.q)={vdd} v(xcoree.u)={vdd} v(xcoree.s1)={vdd} v(xcoree.s2)={vdd}
+ v(be)=0 v(xe)=0 v(ye)=0 v(modee)={vdd} v(xstarte.psense)=0 v(xstarte.kick)={vdd}
.nodeset v(pge)={vdd - 0.7893} v(pce)={vdd - 1.2028} v(be)=0.3958 v(xe)=0.0837 v(ye)=0.0837
+ v(xcoree.s1)={vdd - 0.2085} v(xcoree.s2)={vdd - 0.2085} v(xcoree.q)={vdd - 1.201} v(xcoree.u)={vdd - 1.1071}
+ v(xcoree.r)=0.856 v(xcoree.d2)=0.3932 v(xcoree.g1)=0.4606 v(xcoree.g2)=0.7416 v(xcoree.nb)=0.7078

* copy c: the operating point that start-up must reach, found from .nodeset
VDDC vddc 0 {vdd}
RREFC vrefsrc vrefc 10k
Xcorec vddc 0 pgc pcc bc xc yc ptat_core
Xstartc vddc 0 vrefc pgc pcc bc okc startup
Xmirrorc vddc 0 pgc pcc modec 0 0 ioc biasc out_mirror
Xcmpc vddc 0 ramp vrefc biasc cmpc comparator
Xmodec vddc 0 0 vddc vddc modec sky130_fd_sc_hd__buf_1
VIC ioc ramp 0
.nodeset v(pgc)={vdd - 0.7893} v(pcc)={vdd - 1.2028} v(bc)=0.3958 v(xc)=0.0837 v(yc)=0.0837
+ v(xcorec.s1)={vdd - 0.2085} v(xcorec.s2)={vdd - 0.2085} v(xcorec.q)={vdd - 1.201} v(xcorec.u)={vdd - 1.1071}
+ v(xcorec.r)=0.856 v(xcorec.d2)=0.3932 v(xcorec.g1)=0.4606 v(xcorec.g2)=0.7416 v(xcorec.nb)=0.7078

* ramp held at its mid level
VRAMP ramp 0 0.45

* the reference is present before the supply; without these the 10k charges each vref pin at
* t = 0 of a uic run, and the step lifts the floating inner nodes of the start-up's vref-gated stacks
.ic v(vrefa)={vref} v(vrefb)={vref} v(vrefd)={vref} v(vrefe)={vref}

.control
save vdda vddb vdde vddd oka okb oke okd i(via) i(vib) i(vie) i(vid) i(vic)
+ @m.xstartc.xmi1.msky130_fd_pr__nfet_01v8[id] @m.xstartc.xmi3.msky130_fd_pr__nfet_01v8[id] @m.xcorec.xmn7.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xstarta.xmi1.msky130_fd_pr__nfet_01v8[id] @m.xstarta.xmi3.msky130_fd_pr__nfet_01v8[id]
+ @m.xstartb.xmi1.msky130_fd_pr__nfet_01v8[id] @m.xstartb.xmi3.msky130_fd_pr__nfet_01v8[id]
+ @m.xstarte.xmi1.msky130_fd_pr__nfet_01v8[id] @m.xstarte.xmi3.msky130_fd_pr__nfet_01v8[id]
+ @m.xstartd.xmi1.msky130_fd_pr__nfet_01v8[id] @m.xstartd.xmi3.msky130_fd_pr__nfet_01v8[id]
op
let iref = i(vic)
print iref

* injector leakage at the operating point, as a share of I_U
* MN7 carries the forcing pair's current, which is I_U
let unit = @m.xcorec.xmn7.msky130_fd_pr__nfet_01v8_lvt[id]
set unit_value = $&unit
let inj_off_pct = 100 * (abs(@m.xstartc.xmi1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xstartc.xmi3.msky130_fd_pr__nfet_01v8[id])) / unit
print inj_off_pct
set iref_value = $&iref
let supply_value = vsupply
set supply = $&supply_value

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

* a failed crossing keeps its preset, which reads as no start
let inject_a = abs(@m.xstarta.xmi1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xstarta.xmi3.msky130_fd_pr__nfet_01v8[id])
let inject_b = abs(@m.xstartb.xmi1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xstartb.xmi3.msky130_fd_pr__nfet_01v8[id])
let inject_e = abs(@m.xstarte.xmi1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xstarte.xmi3.msky130_fd_pr__nfet_01v8[id])
let supply_value = $supply
let index = 0
foreach copy a b e
  let iref = $iref_value
  let unit = $unit_value
  let icore = i(vi$copy)
  let inject = inject_$copy
  let supply_now = v(vdd$copy)
  let ok_now = v(ok$copy)
  let tnever = 1
  let t_up = 0
  let t_low = tnever
  let t_high = 0
  let t_inj = tnever
  let t_ok = tnever
  let t_settle_low = 0
  let t_settle_high = 0
  let ok_false = 0
  let half = supply_value / 2
  if index = 0
    meas tran t_up when supply_now=1.619 rise=1
  end
  meas tran t_low when icore=$&iref*0.99 cross=last
  meas tran t_high when icore=$&iref*1.01 cross=last
  meas tran t_inj when inject=$&unit*2e-4 cross=last
  meas tran t_ok when ok_now=$&half rise=last
  meas tran t_settle_low when icore=$&iref*0.999 cross=last
  meas tran t_settle_high when icore=$&iref*1.001 cross=last

  * core_ok counts as high above half the present supply, once the supply can run the logic
  let lie = (ok_now gt 0.5 * supply_now) * (supply_now gt 0.6) * (icore lt 0.5 * iref)
  meas tran ok_false integ lie
  let ok_false_us = ok_false * 1e6
  print ok_false_us

  let t_done = t_low
  if t_high > t_done
    let t_done = t_high
  end
  if t_inj > t_done
    let t_done = t_inj
  end
  if t_ok > t_done
    let t_done = t_ok
  end
  if ok_false > 0
    let t_done = tnever
  end
  * on a slow ramp the core can be within 1 % before the supply reaches 1.62 V
  let t_start_us = (t_done - t_up) * 1e6
  if t_start_us < 0
    let t_start_us = 0
  end
  print t_start_us

  let t_settle = t_settle_low
  if t_settle_high > t_settle
    let t_settle = t_settle_high
  end
  let t_settle_us = (t_settle - t_ok) * 1e6
  if t_settle_us < 0
    let t_settle_us = 0
  end

  * on a ramp core_ok rises before the supply stops, so its settling includes the rest of the ramp
  if index = 0
    let t_settle_ramp_us = t_settle_us
    print t_settle_ramp_us
  end
  if index > 0
    print t_settle_us
  end

  * the supply at which core_ok rises, the floor itself on the slow ramps
  if index = 0
    let ok_rise_v = 0
    meas tran ok_rise_v find supply_now at=$&t_ok
    print ok_rise_v
  end

  * the injector's work where only it can start the core
  if index > 0
    let inj_peak = 0
    meas tran inj_peak max inject from=1u
    let inj_peak_ua = inj_peak * 1e6
    let t_release_us = t_inj * 1e6
    print inj_peak_ua
    print t_release_us
  end
  let index = index + 1
end

alter @vddd[pwl] = [ 0 0 1u $supply 300u $supply 310u 0.9 330u 0.9 340u $supply ]
tran 200n 650u 0 1u uic
let iref = $iref_value
let unit = $unit_value
let icore = i(vid)
let inject = abs(@m.xstartd.xmi1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xstartd.xmi3.msky130_fd_pr__nfet_01v8[id])
let supply_value = $supply
let supply_now = v(vddd)
let ok_now = v(okd)
let tnever = 1
let t_up = tnever
let t_low = tnever
let t_high = 0
let t_inj = tnever
let t_ok = tnever
let t_drop = 0
let t_settle_low = 0
let t_settle_high = 0
let ok_false = 0
let half = supply_value / 2
meas tran t_up when supply_now=1.619 rise=2
meas tran t_low when icore=$&iref*0.99 cross=last
meas tran t_high when icore=$&iref*1.01 cross=last
meas tran t_inj when inject=$&unit*2e-4 cross=last
meas tran t_ok when ok_now=$&half rise=last
meas tran t_drop when ok_now=$&half fall=last
meas tran t_settle_low when icore=$&iref*0.999 cross=last
meas tran t_settle_high when icore=$&iref*1.001 cross=last
let lie = (ok_now gt 0.5 * supply_now) * (supply_now gt 0.6) * (icore lt 0.5 * iref)
meas tran ok_false integ lie
let ok_false_us = ok_false * 1e6
print ok_false_us

* supply at which core_ok falls in the dip
meas tran ok_fall_v find supply_now at=$&t_drop
print ok_fall_v

let t_done = t_low
if t_high > t_done
  let t_done = t_high
end
if t_inj > t_done
  let t_done = t_inj
end
if t_ok > t_done
  let t_done = t_ok
end
if ok_false > 0
  let t_done = tnever
end
let t_start_us = (t_done - t_up) * 1e6
print t_start_us
let t_settle = t_settle_low
if t_settle_high > t_settle
  let t_settle = t_settle_high
end
let t_settle_us = (t_settle - t_ok) * 1e6
if t_settle_us < 0
  let t_settle_us = 0
end
print t_settle_us

.endc
.end
