ctrl_cosim_check controller cosimulation, fast-mode count at 1.9 MHz

.include ../top/ctrl_cosim.spice

.param vsupply=1.8
.param osc_period=526.316n
.csparam vsupply={vsupply}
.csparam osc_period={osc_period}

VDD vdd 0 {vsupply}

* clk_ref at 1 MHz, edges from a kit inverter
VCLK clk_src 0 pulse(0 {vsupply} 0.5u 2n 2n 0.5u 1u)
xclk clk_src 0 0 vdd vdd clk_ref sky130_fd_sc_hd__inv_1

* osc_clk at 1.9 MHz
VOSC osc_src 0 pulse(0 {vsupply} 0.137u 2n 2n {osc_period/2} {osc_period})
xosc osc_src 0 0 vdd vdd osc_clk sky130_fd_sc_hd__inv_1

* reset released at 2.3 us
VRST rst_src 0 pwl(0 {vsupply} 2.3u {vsupply} 2.302u 0)
xrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1

* fast mode, core running
RMODE vdd mode 10k
RCORE vdd core_ok 10k

xctrl vdd 0 clk_ref rst_n mode core_ok osc_clk mode_q count_mode valid
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15 gate ctrl_cosim

* pin loads
CMQ mode_q 0 20f
CCM count_mode 0 5f
CVA valid 0 5f

.control
set num_threads=1
set ngbehavior=hsa
save v(valid) v(mode_q) v(count_mode) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+ v(count6) v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
tran 2n 300u 0 20n

let half = vsupply/2
meas tran t_valid when v(valid)=$&half rise=1
* the count bits switch with valid, so they are read 100 ns later
let t_read = t_valid + 100n
meas tran b0 find v(count0) at=$&t_read
meas tran b1 find v(count1) at=$&t_read
meas tran b2 find v(count2) at=$&t_read
meas tran b3 find v(count3) at=$&t_read
meas tran b4 find v(count4) at=$&t_read
meas tran b5 find v(count5) at=$&t_read
meas tran b6 find v(count6) at=$&t_read
meas tran b7 find v(count7) at=$&t_read
meas tran b8 find v(count8) at=$&t_read
meas tran b9 find v(count9) at=$&t_read
meas tran b10 find v(count10) at=$&t_read
meas tran b11 find v(count11) at=$&t_read
meas tran b12 find v(count12) at=$&t_read
meas tran b13 find v(count13) at=$&t_read
meas tran b14 find v(count14) at=$&t_read
meas tran b15 find v(count15) at=$&t_read
meas tran fast find v(count_mode) at=$&t_read

let count = 0
let count = count + (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half)
let count = count + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half) + 128*(b7 gt half)
let count = count + 256*(b8 gt half) + 512*(b9 gt half) + 1024*(b10 gt half) + 2048*(b11 gt half)
let count = count + 4096*(b12 gt half) + 8192*(b13 gt half) + 16384*(b14 gt half) + 32768*(b15 gt half)
let t_valid_us = t_valid*1e6
let expected = 240u/osc_period
echo ctrl_cosim_check.t_valid_us = $&t_valid_us
echo count = $&count
echo ctrl_cosim_check.expected = $&expected
if (abs(count - expected) le 1) & (fast gt half)
  echo ctrl_cosim_check: PASS
else
  echo ctrl_cosim_check: FAIL
end
.endc

.end
