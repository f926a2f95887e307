.subckt ptat_core vdd vss pg pc b x y

* pmos mirror, one unit per I_U
* wide units sit in weak inversion, which keeps V_SG low enough for the nmos stack at ss, 1.62 V, -20 C
XMP1a s1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP1b s1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2a s2 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2b s2 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP3 s3 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4a s4 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4b s4 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP5 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP6 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* low-voltage cascodes
* MP1 and MP2 carry the amplifier current too, so their cascodes see I_U of 2 I_U
XMP7 pg pc s1 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP8 b q s2 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3c g1 pc s3 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4c g2 pc s4 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4d g2 pc s4 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5c r pc s5 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP6c nb pc s6 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos rgc amplifier
* MPA level-shifts s2 by one V_SG so that MPB compares s1 against s2, never against vdd
XMPA u u s2 vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB q u s1 vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the sinks are cascoded from g2 because u and q follow vdd, and a sink's drift moves the share of MP1 and MP2 that reaches the core
XMNA ua nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB qa nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAc u g2 ua vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNBc q g2 qa vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* sink bias and cascode gate
* MPC runs at about ten times the mirror's current density, so pc sits 0.25 V below a cascode's V_SG
XMNN nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC pca nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCc pc g2 pca vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC pc pc vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* forcing pair and nmos rgc, lvt for headroom
* the diode sits on the sc1 side, so a current above the operating point lifts v(y) and throttles MN2
* MN8 matches the diode MN1 at the same current, so v(d2) - v(y) equals the diode's V_GS
XMN1 b b x vss sky130_fd_pr__nfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2 d2 b y vss sky130_fd_pr__nfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN8 r d2 x vss sky130_fd_pr__nfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN7 pg r d2 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* r is the nmos loop's dominant pole
XCR r vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* sc1, weak inversion, top 8 units over bottom 4 for alpha of 7
XMN5a g1 g1 x vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN5b g1 g1 x vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN5c g1 g1 x vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN5d g1 g1 x vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN5e g1 g1 x vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN5f g1 g1 x vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN5g g1 g1 x vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN5h g1 g1 x vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN6a x g1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN6b x g1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN6c x g1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN6d x g1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sc2, moderate inversion, strings of two 1 um units
* every unit is the same bin: mixed bins leave a process-dependent V_T difference in v(y)
XMN4a g2 g2 t1 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4b t1 g2 y vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4c g2 g2 t2 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4d t2 g2 y vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4e g2 g2 t3 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4f t3 g2 y vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4g g2 g2 t4 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4h t4 g2 y vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3a y g2 t5 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3b t5 g2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3c y g2 t6 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3d t6 g2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
CWG pg vss 10f
CWC pc vss 10f
CWB b vss 5f
CWX x vss 5f
CWY y vss 5f

.ends ptat_core
