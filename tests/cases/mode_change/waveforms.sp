mode-change checks: bench sources with a known word, mode_q and osc_clk

* 0.4 us period from 0.1 us, so the edges cross half supply at 0.1001 + 0.4 k us: 600 in the gate
VOSC osc_clk 0 pulse(0 1.8 0.1u 2n 2n 0.198u 0.4u)
VGATE gate 0 pwl(0 0 10u 0 10.002u 1.8 250u 1.8 250.002u 0)
VVALID valid 0 pwl(0 0 255u 0 255.002u 1.8 256u 1.8 256.002u 0)
VMODE mode_q 0 pwl(0 0 @MODE_Q@u 0 @MODE_Q_END@u 1.8)
VWORD count_mode 0 @COUNT_MODE@
@BITS@
.csparam vsupply = 1.8

.control
tran 10n 260u 0 10n
.endc

.include @ROOT@/benches/edge_count.inc
.include @ROOT@/benches/mode_change_checks.inc
.end
