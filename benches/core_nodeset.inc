* operating point of the core and start-up at tt and 30 C, the pmos side referred to vdd, for decks
* that place them as xcore and xstart
* Without the start-up's path-test nodes the operating point at ff, 1.62 V and -20 C did not converge.
.nodeset v(pg)={vdd - 0.7893} v(pc)={vdd - 1.2028} v(b)=0.3958 v(x)=0.0837 v(y)=0.0837
+ v(xcore.s1)={vdd - 0.2085} v(xcore.s2)={vdd - 0.2084} v(xcore.q)={vdd - 1.2011} v(xcore.u)={vdd - 1.1072}
+ v(xcore.r)=0.856 v(d2)=0.3932 v(xcore.g1)=0.4606 v(xcore.g2)=0.7416 v(xcore.nb)=0.7078
+ v(xstart.ltail)={vdd - 0.5017} v(xstart.lgood)=0.4865 v(xstart.d2_low)=0
+ v(xstart.xtail)={vdd - 0.7549} v(xstart.xgood)=0.387 v(xstart.xy_off)=0.04
+ v(xstart.d2_okn)={vdd} v(xstart.d2_bad)=0 v(xstart.xy_okn)={vdd} v(xstart.xy_bad)=0
+ v(xstart.okbar)=0 v(xstart.okpre)={vdd} v(xstart.psense)={vdd} v(xstart.kick)=0
+ v(xstart.supply_ok)={vdd} v(xstart.nsense)=0 v(core_ok)={vdd}
