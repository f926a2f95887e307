* controller RTL run by Icarus through d_cosim, behind kit cells on every pin
.subckt ctrl_cosim vdd vss clk_ref rst_n mode core_ok osc_clk mode_q count_mode valid
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15 gate

* input buffers
xin_clk_ref clk_ref vss vss vdd vdd clk_ref_buf sky130_fd_sc_hd__buf_1
xin_rst_n rst_n vss vss vdd vdd rst_n_buf sky130_fd_sc_hd__buf_1
xin_mode mode vss vss vdd vdd mode_buf sky130_fd_sc_hd__buf_1
xin_core_ok core_ok vss vss vdd vdd core_ok_buf sky130_fd_sc_hd__buf_1
xin_osc_clk osc_clk vss vss vdd vdd osc_clk_buf sky130_fd_sc_hd__buf_1

* input thresholds at half the supply
* the buffered pin is scaled by the supply, so the fixed bridge threshold follows vdd
bin_clk_ref clk_ref_norm 0 v = (v(clk_ref_buf) - v(vss)) / max(v(vdd) - v(vss), 0.1)
bin_rst_n rst_n_norm 0 v = (v(rst_n_buf) - v(vss)) / max(v(vdd) - v(vss), 0.1)
bin_mode mode_norm 0 v = (v(mode_buf) - v(vss)) / max(v(vdd) - v(vss), 0.1)
bin_core_ok core_ok_norm 0 v = (v(core_ok_buf) - v(vss)) / max(v(vdd) - v(vss), 0.1)
bin_osc_clk osc_clk_norm 0 v = (v(osc_clk_buf) - v(vss)) / max(v(vdd) - v(vss), 0.1)
aadc [clk_ref_norm rst_n_norm mode_norm core_ok_norm osc_clk_norm]
+ [clk_ref_d rst_n_d mode_d core_ok_d osc_clk_d] ctrl_adc
.model ctrl_adc adc_bridge in_low=0.5 in_high=0.5

* RTL, vectors in the port order of skotem_ctrl_cosim
actrl [clk_ref_d rst_n_d mode_d core_ok_d osc_clk_d]
+ [mode_q_d count_mode_d valid_d count15_d count14_d count13_d count12_d count11_d count10_d count9_d
+ count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d gate_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/skotem_ctrl_cosim.vvp"]

* output levels scaled to the supply
adac [mode_q_d count_mode_d valid_d count15_d count14_d count13_d count12_d count11_d count10_d count9_d
+ count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d gate_d]
+ [mode_q_dac count_mode_dac valid_dac count15_dac count14_dac count13_dac count12_dac count11_dac count10_dac count9_dac
+ count8_dac count7_dac count6_dac count5_dac count4_dac count3_dac count2_dac count1_dac count0_dac gate_dac] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high=1 out_undef=0.5
bout_mode_q mode_q_drv 0 v = v(vss) + v(mode_q_dac) * (v(vdd) - v(vss))
bout_count_mode count_mode_drv 0 v = v(vss) + v(count_mode_dac) * (v(vdd) - v(vss))
bout_valid valid_drv 0 v = v(vss) + v(valid_dac) * (v(vdd) - v(vss))
bout_count15 count15_drv 0 v = v(vss) + v(count15_dac) * (v(vdd) - v(vss))
bout_count14 count14_drv 0 v = v(vss) + v(count14_dac) * (v(vdd) - v(vss))
bout_count13 count13_drv 0 v = v(vss) + v(count13_dac) * (v(vdd) - v(vss))
bout_count12 count12_drv 0 v = v(vss) + v(count12_dac) * (v(vdd) - v(vss))
bout_count11 count11_drv 0 v = v(vss) + v(count11_dac) * (v(vdd) - v(vss))
bout_count10 count10_drv 0 v = v(vss) + v(count10_dac) * (v(vdd) - v(vss))
bout_count9 count9_drv 0 v = v(vss) + v(count9_dac) * (v(vdd) - v(vss))
bout_count8 count8_drv 0 v = v(vss) + v(count8_dac) * (v(vdd) - v(vss))
bout_count7 count7_drv 0 v = v(vss) + v(count7_dac) * (v(vdd) - v(vss))
bout_count6 count6_drv 0 v = v(vss) + v(count6_dac) * (v(vdd) - v(vss))
bout_count5 count5_drv 0 v = v(vss) + v(count5_dac) * (v(vdd) - v(vss))
bout_count4 count4_drv 0 v = v(vss) + v(count4_dac) * (v(vdd) - v(vss))
bout_count3 count3_drv 0 v = v(vss) + v(count3_dac) * (v(vdd) - v(vss))
bout_count2 count2_drv 0 v = v(vss) + v(count2_dac) * (v(vdd) - v(vss))
bout_count1 count1_drv 0 v = v(vss) + v(count1_dac) * (v(vdd) - v(vss))
bout_count0 count0_drv 0 v = v(vss) + v(count0_dac) * (v(vdd) - v(vss))
bout_gate gate_drv 0 v = v(vss) + v(gate_dac) * (v(vdd) - v(vss))

* output drivers
xout_mode_q mode_q_drv vss vss vdd vdd mode_q sky130_fd_sc_hd__buf_1
xout_count_mode count_mode_drv vss vss vdd vdd count_mode sky130_fd_sc_hd__buf_1
xout_valid valid_drv vss vss vdd vdd valid sky130_fd_sc_hd__buf_1
xout_count0 count0_drv vss vss vdd vdd count0 sky130_fd_sc_hd__buf_1
xout_count1 count1_drv vss vss vdd vdd count1 sky130_fd_sc_hd__buf_1
xout_count2 count2_drv vss vss vdd vdd count2 sky130_fd_sc_hd__buf_1
xout_count3 count3_drv vss vss vdd vdd count3 sky130_fd_sc_hd__buf_1
xout_count4 count4_drv vss vss vdd vdd count4 sky130_fd_sc_hd__buf_1
xout_count5 count5_drv vss vss vdd vdd count5 sky130_fd_sc_hd__buf_1
xout_count6 count6_drv vss vss vdd vdd count6 sky130_fd_sc_hd__buf_1
xout_count7 count7_drv vss vss vdd vdd count7 sky130_fd_sc_hd__buf_1
xout_count8 count8_drv vss vss vdd vdd count8 sky130_fd_sc_hd__buf_1
xout_count9 count9_drv vss vss vdd vdd count9 sky130_fd_sc_hd__buf_1
xout_count10 count10_drv vss vss vdd vdd count10 sky130_fd_sc_hd__buf_1
xout_count11 count11_drv vss vss vdd vdd count11 sky130_fd_sc_hd__buf_1
xout_count12 count12_drv vss vss vdd vdd count12 sky130_fd_sc_hd__buf_1
xout_count13 count13_drv vss vss vdd vdd count13 sky130_fd_sc_hd__buf_1
xout_count14 count14_drv vss vss vdd vdd count14 sky130_fd_sc_hd__buf_1
xout_count15 count15_drv vss vss vdd vdd count15 sky130_fd_sc_hd__buf_1
xout_gate gate_drv vss vss vdd vdd gate sky130_fd_sc_hd__buf_1

.ends ctrl_cosim
