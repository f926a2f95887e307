startup: core start-up from zero state, ramps, a supply dip and the zero-current state

.option method=gear
.csparam tramp = {tramp}
.csparam vsupply = {vdd}

* copy a: supply ramp from 0 V
VDDA vdda 0 pwl(0 0 {tramp} {vdd})
Xacore vdda 0 apg apc ab ax ay ptat_core
Xastart vdda 0 apg apc ab aok startup
Xamirror vdda 0 apg apc amode 0 0 aiout aibias out_mirror
Xacmp vdda 0 ramp vref aibias acmp comparator
Xamode vdda 0 0 vdda vdda amode sky130_fd_sc_hd__buf_1
VAI aiout ramp 0

* copy d: off in the first run, started and dipped to 0.9 V in the second, so that its dip
* disturbs no crossing of the other copies
VDDD vddd 0 pwl(0 0 1 0)
Xdcore vddd 0 dpg dpc db dx dy ptat_core
Xdstart vddd 0 dpg dpc db dok startup
Xdmirror vddd 0 dpg dpc dmode 0 0 diout dibias out_mirror
Xdcmp vddd 0 ramp vref dibias dcmp comparator
Xdmode vddd 0 0 vddd vddd dmode sky130_fd_sc_hd__buf_1
VDI diout ramp 0

* copy b: steady supply, every gate that can hold the core off starts at its rail
VDDB vddb 0 {vdd}
Xbcore vddb 0 bpg bpc bb bx by ptat_core
Xbstart vddb 0 bpg bpc bb bok startup
Xbmirror vddb 0 bpg bpc bmode 0 0 biout bibias out_mirror
Xbcmp vddb 0 ramp vref bibias bcmp comparator
Xbmode vddb 0 0 vddb vddb bmode sky130_fd_sc_hd__buf_1
VBI biout ramp 0
.ic v(bpg)={vdd} v(bpc)={vdd} v(xbcore.q)={vdd} v(xbcore.u)={vdd} v(xbcore.s1)={vdd} v(xbcore.s2)={vdd}
+ v(bb)=0 v(bx)=0 v(by)=0 v(xbstart.sense)={vdd} v(bmode)={vdd}

* copy c: the operating point that start-up must reach, found from .nodeset
VDDC vddc 0 {vdd}
Xccore vddc 0 cpg cpc cb cx cy ptat_core
Xcstart vddc 0 cpg cpc cb cok startup
Xcmirror vddc 0 cpg cpc cmode 0 0 ciout cibias out_mirror
Xccmp vddc 0 ramp vref cibias ccmp comparator
Xcmode vddc 0 0 vddc vddc cmode sky130_fd_sc_hd__buf_1
VCI ciout ramp 0
.nodeset v(cpg)={vdd - 1.02} v(cpc)={vdd - 1.23} v(cb)=0.48 v(cx)=0.063 v(cy)=0.063
+ v(xccore.s1)={vdd - 0.22} v(xccore.s2)={vdd - 0.22} v(xccore.g1)=0.49 v(xccore.g2)=0.65 v(xccore.nb)=0.61

* ramp and reference held at their mid levels
VRAMP ramp 0 0.45
VREF vref 0 {vref}

.control
save vdda vddd i(vai) i(vbi) i(vci) i(vdi)
+ @m.xastart.xmi1.msky130_fd_pr__nfet_01v8[id] @m.xastart.xmi3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdstart.xmi1.msky130_fd_pr__nfet_01v8[id] @m.xdstart.xmi3.msky130_fd_pr__nfet_01v8[id]
+ @m.xbstart.xmi1.msky130_fd_pr__nfet_01v8[id] @m.xbstart.xmi3.msky130_fd_pr__nfet_01v8[id]
op
let iref = i(vci)
print iref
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

let iref = $iref_value
let unit = iref / 8
let ia = i(vai)
let ib = i(vbi)
let inja = abs(@m.xastart.xmi1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xastart.xmi3.msky130_fd_pr__nfet_01v8[id])
let injb = abs(@m.xbstart.xmi1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xbstart.xmi3.msky130_fd_pr__nfet_01v8[id])
let ilow = 0.99 * iref
let ihigh = 1.01 * iref
let ileak = 2e-4 * unit
let vmin = 1.62

* a failed crossing keeps the preset, which reads as no start
let tnever = 1
let ramp_up = tnever
let ramp_low = tnever
let ramp_high = 0
let ramp_inj = tnever
meas tran ramp_up when v(vdda)=vmin rise=1
meas tran ramp_low when ia=ilow cross=last
meas tran ramp_high when ia=ihigh cross=last
meas tran ramp_inj when inja=ileak cross=last
let t_ramp = ramp_low
if ramp_high > t_ramp
  let t_ramp = ramp_high
end
if ramp_inj > t_ramp
  let t_ramp = ramp_inj
end
let t_start_us = (t_ramp - ramp_up) * 1e6
print t_start_us

let zero_low = tnever
let zero_high = 0
let zero_inj = tnever
meas tran zero_low when ib=ilow cross=last
meas tran zero_high when ib=ihigh cross=last
meas tran zero_inj when injb=ileak cross=last
let t_zero = zero_low
if zero_high > t_zero
  let t_zero = zero_high
end
if zero_inj > t_zero
  let t_zero = zero_inj
end
let t_start_us = t_zero * 1e6
print t_start_us

alter @vddd[pwl] = [ 0 0 1u $supply 300u $supply 310u 0.9 330u 0.9 340u $supply ]
tran 200n 650u 0 1u uic
let iref = $iref_value
let id = i(vdi)
let injd = abs(@m.xdstart.xmi1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdstart.xmi3.msky130_fd_pr__nfet_01v8[id])
let unit = iref / 8
let ilow = 0.99 * iref
let ihigh = 1.01 * iref
let ileak = 2e-4 * unit
let vmin = 1.62
let tnever = 1
let dip_up = tnever
let dip_low = tnever
let dip_high = 0
let dip_inj = tnever
meas tran dip_up when v(vddd)=vmin rise=2
meas tran dip_low when id=ilow cross=last
meas tran dip_high when id=ihigh cross=last
meas tran dip_inj when injd=ileak cross=last
let t_dip = dip_low
if dip_high > t_dip
  let t_dip = dip_high
end
if dip_inj > t_dip
  let t_dip = dip_inj
end
let t_start_us = (t_dip - dip_up) * 1e6
print t_start_us

.endc
.end
