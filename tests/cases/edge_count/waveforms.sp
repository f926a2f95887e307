edge count: bench sources with a known number of osc_clk edges in the gate

* 0.4 us period from 0.1 us, so the edges cross half supply at 0.1001 + 0.4 k us
VOSC osc_clk 0 pulse(0 1.8 0.1u 2n 2n 0.198u 0.4u)
VGATE gate 0 pwl(0 0 10u 0 10.002u 1.8 @CLOSE@u 1.8 @CLOSE_END@u 0)
VVALID valid 0 pwl(0 0 255u 0 255.002u @VALID@ 256u @VALID@ 256.002u 0)
@BITS@
.csparam vsupply = 1.8

.control
save v(valid) v(gate) v(osc_clk) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
tran 10n 270u 0 10n
.endc

.include @ROOT@/benches/edge_count.inc
.end
