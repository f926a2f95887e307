start-up measurement: bench sources with known crossings, the currents scaled from volts

* the mirror's current (1 V for 100 nA), the injector's (1 V for 1 nA), the supply and core_ok
VI icore_v 0 pwl(@ICORE@)
VJ inject_v 0 pwl(@INJECT@)
VS supply_v 0 pwl(@SUPPLY@)
VO ok_v 0 pwl(@OK@)
R1 icore_v 0 1k
R2 inject_v 0 1k
R3 supply_v 0 1k
R4 ok_v 0 1k

.control
tran 10n 100u 0 10n
let iref = 100e-9
let unit = 100e-9
let supply_value = 1.8
let icore = v(icore_v) * 100e-9
let inject = v(inject_v) * 1e-9
let supply_now = v(supply_v)
let ok_now = v(ok_v)
@TUP@
.endc

.include @ROOT@/benches/startup_measure.inc

.control
print t_start_us t_settle_us ok_false_us i_end_rel
.endc
.end
