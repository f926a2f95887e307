.subckt startup vdd vss vref pg pc b x y d2 core_ok

* supply divider, tap at 3/5 of vdd
* each lvt unit sits in its own p-well on deep n-well with its body on its source, so the five
* units split vdd equally at every corner; with the bodies on vss the ratio moved by 5 %
XMD5 vdd vdd div4 div4 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 div4 div4 div3 div3 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 div3 div3 div2 div2 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 div2 div2 div1 div1 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 div1 div1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the divider carries only 0.4 nA at ss, 1.5 V and -20 C, so the cap to vdd makes the tap lead
* vdd in a dip instead of lagging it
XCD div3 vdd sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* floor comparator, tap against vref
* W = L = 2 um pair for a few mV of offset; the tail is a copy of the reference, not of the core,
* so the floor is decided with the core off
XMFA brownout div3 tail vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFB mirror vref tail vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFC mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFD brownout mirror vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFT tail reference vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floor verdict on the rails
* brownout falls only to the tail node, which a kit input at ff and 105 C reads as half high;
* the sink is gated by vref and works at any supply, and no pmos beats it below about 1 V, so
* supply_ok reads low in a dip however the comparator behaves there
XMSP supply_ok brownout vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW1 supply_ok vref s1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW2 s1 vref s2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW3 s2 vref s3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW4 s3 vref vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* current reference, 70 to 190 nA over the corners, independent of the core
* strong inversion from a gate on vss keeps the spread within 3x, where a weak-inversion source
* spreads by hundreds
XMR1 r1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 r2 vss r1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 r3 vss r2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 r4 vss r3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR5 reference vss r4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRD reference reference vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos path test, high when a copy of four mirror units through pg and pc outruns a small copy
* of b and a share of the reference, 0.13 to 0.41 of the copy over the corners
XMLP plead pg vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMLC psense pc plead vdd sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLN psense b vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* at L = 4 the share reached 0.7 of the copy at ff, 1.98 V and -20 C, and L = 8 cuts it by 40 %
XMLW psense reference vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a further share while the injector runs, so the injector never sits half on
XMLH hold reference vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLS psense kick hold vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the cap holds psense low while a fast supply ramp couples it up through the copy's junctions
XCP psense vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* nmos path test, low when a b copy of several times a quarter mirror unit outruns that unit
XMUP nlead pg vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUC nsense pc nlead vdd sky130_fd_pr__pfet_01v8 W=2.5 L=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMUN nsense b vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the cap to vdd starts nsense high on a fast power-up, which keeps the injector on
XCN nsense vdd sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* nmos loop test, d2_low high while d2 sits more than n U_T ln 4 under b, 69 mV at -20 C and 78 mV
* at 105 C with the pfet's slope factor of about 2.3
* the running core holds d2 within a few mV of b, but after a fast release r winds up, MN8 empties
* it and the core sinks to a fifth of its current for tens of microseconds with both path tests met
* a pmos pair of one unit against four, so the b side carries four fifths of the tail at rest
* the pair stays small, because with 32 um2 units on two tail units nsense read the nmos path
* present 6 us into a 1 us power-up at ss_cold, the injector let go early and the core took 224 us
XMLT ltail pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLA d2_low d2 ltail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB1 lgood b ltail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB2 lgood b ltail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB3 lgood b ltail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB4 lgood b ltail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the load's offset counts 1.4 times at the input, so its units are W = 2, L = 8
XMLD lgood lgood vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLM d2_low lgood vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* forcing pair test, xy_off high while x sits more than n U_T ln 1.25 over y, 11 mV at -20 C and
* 15 mV at 105 C with the pfet's slope factor of about 2.3
* below its settled current the core runs with x over y, also while d2 follows b and both paths
* agree, as after a release at ff and 105 C with pc over its settled level
* three tail units, because the larger pair and load would otherwise slow the test
XMXT1 xtail pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMXT2 xtail pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMXT3 xtail pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* five units on x against four on y
* W = 5, L = 12 units hold the pair's offset to 1.5 mV on the subthreshold set, and W = 6 units let
* xy_off leave its rail 1 mV earlier
XMXA1 xgood x xtail vdd sky130_fd_pr__pfet_01v8 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMXA2 xgood x xtail vdd sky130_fd_pr__pfet_01v8 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMXA3 xgood x xtail vdd sky130_fd_pr__pfet_01v8 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMXA4 xgood x xtail vdd sky130_fd_pr__pfet_01v8 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMXA5 xgood x xtail vdd sky130_fd_pr__pfet_01v8 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMXB1 xy_off y xtail vdd sky130_fd_pr__pfet_01v8 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMXB2 xy_off y xtail vdd sky130_fd_pr__pfet_01v8 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMXB3 xy_off y xtail vdd sky130_fd_pr__pfet_01v8 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMXB4 xy_off y xtail vdd sky130_fd_pr__pfet_01v8 W=5 L=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* one-to-one mirror load, so the trip point is set by the pair alone
* its offset counts 1.5 times at the input, the ratio of the nfet's gm / I to the pfet's, so each
* unit is W = 8, L = 8
XMXD1 xgood xgood vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXD2 xgood xgood vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXD3 xgood xgood vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXD4 xgood xgood vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXD5 xgood xgood vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXM1 xy_off xgood vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXM2 xy_off xgood vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXM3 xy_off xgood vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXM4 xy_off xgood vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXM5 xy_off xgood vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* test outputs to the rails
* d2_low and xy_off reach only 0.45 V at ff, 1.62 V and 105 C, so each drives an lvt inverter with a
* weak long pmos load, then a plain inverter
XMLI1 d2_okn d2_low vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLI2 d2_okn d2_low vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLI3 d2_bad d2_okn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLI4 d2_bad d2_okn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXI1 xy_okn xy_off vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXI2 xy_okn xy_off vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMXI3 xy_bad xy_okn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXI4 xy_bad xy_okn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector on while the nmos path lags, the pmos path is missing or the supply is under the floor
* a dip therefore always ends with the injector's kick, which lifts the core above its settled
* current before core_ok rises
Xkick nsense supply_ok psense vss vss vdd vdd kick sky130_fd_sc_hd__nand3b_1

* injectors on every gate that can hold the core off
* a switch over a long device gated by vref pulls about 1 uA from pg and 0.2 uA from pc at every
* corner; a pull of several uA drove d2 so high that MN8 emptied r after the release
* the switch sits on the gate side, so a released injector draws no current from pg while the
* node under it charges
XMI1 pg kick i1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2 i1 vref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMI3 pc kick i2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI4 i2 vref vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* core_ok, pulled up only through the floor and the released injector
* brownout also cuts the pull-up and pulls okpre down itself, so core_ok falls in a dip before the
* injector's kick can disturb the current
XMOS okpull brownout vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOK okpre kick okpull vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMON okpre brownout vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* test verdicts
XMOL okpre d2_bad vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOX okpre xy_bad vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOW1 okpre vref o1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOW2 o1 vref o2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOW3 o2 vref o3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOW4 o3 vref vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* status to the controller
* okbar rides on vdd through its cap during a fast power-up, so the kit inverter holds core_ok low
* before any of the sensing has a supply to work with
* CB is 6 um square because at 4 um okbar's drawn wiring and loads held it at 0.89 of a 0.6 V supply
* at ss_cold, and core_ok read half high
XMBN okbar okpre vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP okbar okpre vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB okbar vdd sky130_fd_pr__cap_mim_m3_1 W=6 L=6
Xok okbar vss vss vdd vdd core_ok sky130_fd_sc_hd__inv_1

.ends startup
