.subckt skotem_analog vdd vss vref mode_q trim0 trim1 core_ok osc_clk ramp

Xcore vdd vss pg pc b x y d2 ptat_core
Xstart vdd vss vref pg pc b x y d2 core_ok startup
Xmirror vdd vss pg pc mode_q trim0 trim1 ramp ibias out_mirror
Xosc vdd vss ramp vref ibias osc_clk relax_osc

* wire loads between blocks
CWG pg vss 20f
CWC pc vss 20f
CWI ibias vss 10f

.ends skotem_analog
