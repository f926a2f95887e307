yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build   build/rtl

# core settle and netlist name from the makefile
set settle $::env(CORE_SETTLE)
set name   $::env(NETLIST_NAME)

read_slang rtl/skotem_ctrl.sv --top skotem_ctrl -G CORE_SETTLE=$settle
hierarchy -check -top skotem_ctrl
synth -top skotem_ctrl -flatten

# kit mapping
# the low-power flow and probe cells need special handling in a layout, so they are kept out
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*}
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

tee -o $build/$name.stat stat -liberty $liberty
write_json $build/$name.json
write_verilog -noattr $build/$name.v
