PTAT core
=========

The core sets the unit current I_U that the output mirror copies onto the ramp capacitor. It is the
regulated-cascode MOSFET-only PTAT generator of "MOSFET-only PTAT current generator with regulated
cascode", section II.3, built in nfet_01v8 self-cascodes with nfet_01v8_lvt for the forcing pair and the
NMOS amplifier.

Circuit
-------

SC1 (MN5 over MN6) runs in weak inversion and sets v(x). Its top device carries I_U and its bottom
device 3 I_U, so alpha is 1 + 3 S5/S6 = 7 and v(x) is about 2.4 V_T at 30 C (63 mV). The kit's body
effect puts v(x) above the ideal V_T ln(alpha). SC2 (MN4 over MN3) runs in moderate inversion and turns
v(y) = v(x) into I_U. Its top device carries 2 I_U and its bottom device 3 I_U.

The forcing pair has its diode MN1 on the SC1 side and MN2 on the SC2 side. A current above the
operating point lifts v(y) faster than v(x), so MN2 conducts less and the loop returns. With the diode on
the SC2 side the same loop has a second stable state at tens of microamperes (see the failure notes).

Regulated cascodes hold both mirrors at equal drain voltages:

- NMOS: MN8 (gate d2, source x) drives the gate of MN7, so v(d2) - v(y) equals the V_GS of the diode MN1.
  A 49 um2 MIM capacitor on its output node r sets the dominant pole.
- PMOS: MPA, a diode from s2, shifts s2 down by one V_SG, and MPB (source s1) compares it with s1. Its
  output q drives the cascode MP8. The sinks of MPA and MPB are cascoded from g2, because u and q follow
  the supply and a drifting sink changes the share of MP1 and MP2 that reaches the core. The 196 um2
  MIM capacitor on q sets the PMOS loop's dominant pole.

The PMOS side is a low-voltage cascode. MPC, a long PMOS diode fed from an NMOS sink, sets pc about
0.2 V below a cascode's gate level, so every unit runs at a V_SD of about 0.2 V. All PMOS units are
W = 20 um, L = 2 um in weak inversion, which keeps the stack within 1.62 V at ss and -20 C.

Device choice (R1)
------------------

The self-cascode device and bin were chosen from a DC temperature sweep of a reduced core: SC1 and SC2
with ideal bench currents in the core's ratios, I_U found where v(y) = v(x). Every row below was made
with ``python3 scripts/sc_sweep.py PARAMETERS tt ss ff`` (schematic, 1.8 V). W/L are in um, and a
count a:b is the number of top and bottom units.

============== ============== ========================== ======== ========== ====== ========== ==========
Device         SC1 top:bottom SC2 top:bottom             I_U30    r105 tt    p tt   r105 ss    r105 ff   
============== ============== ========================== ======== ========== ====== ========== ==========
nfet           16:8 of 5/1    2:1 of 1/1                 145 nA   1.502      1.84   1.496      1.505     
nfet           8:4 of 5/1     4:2 of 1/1, strings of 2   170 nA   1.377      1.45   1.369      1.383     
nfet           8:4 of 5/1     8:4 of 1/1, strings of 4   163 nA   1.355      1.37   1.344      1.364     
nfet           16:8 of 5/1    3:2 of 1/1                 672 nA   1.221      0.90   1.221      1.221     
nfet           16:8 of 5/1    1:1 of 1/1                 537 nA   1.137      0.58   1.137      1.137     
nfet           16:8 of 5/1    1:1 of 1/4                 145 nA   1.119      0.51   1.117      1.120     
nfet           16:8 of 5/1    1:1 of 2/2                 740 nA   1.065      0.29   1.066      1.065     
pfet           16:8 of 5/2    1:1 of 1/0.5               628 nA   1.153      0.64   1.147      1.158     
pfet           16:8 of 5/1    1:1 of 1/4                 62 nA    0.821      -0.89  0.822      0.820     
pfet           16:8 of 5/1    1:1 of 1/1                 314 nA   0.771      -1.18  0.772      0.770     
pfet           16:8 of 5/1    2:1 of 1/1                 105 nA   0.324      -5.10  0.312      0.334     
============== ============== ========================== ======== ========== ====== ========== ==========

Every pfet_01v8 row stays under 1.20 and most fall with temperature. nfet_01v8 with every SC2 unit in
one bin (W = 1 um, L = 1 um) and a 2:1 top-to-bottom ratio gives the highest ratio. An earlier form of
the script, which could give the top and bottom SC2 devices different widths, reached ratios of 1.3 to
1.6 by mixing bins, but its shape errors against tt reached 3 to 12 C at ss and ff, because the V_T
difference between bins moves with process. Those rows are not kept, and SC2 stays in one bin. The core uses SC2 as strings of two 1 um units, 4:2, which gives I_U of 170 nA with a
ratio of 1.377 at tt in the reduced core. The built core gives 1.385 at tt, 1.403 at ss_cold and 1.370 at ff_hot
(p of 1.42 to 1.53), from the dc sweep of the thermal bench
(``signoff sim signoff/skotem.toml thermal --corner tt``, ``ss_cold``, ``ff_hot``; schematic). This is above the
1.20 that the oscillator's sizing assumed.

Operating point at ss, 1.62 V, -20 C (R2)
-----------------------------------------

Made with ``python3 scripts/op_table.py ss 1.62 -20`` (schematic, the linesens bench's circuit, fast
mode). I_U is 110 nA at this corner. Every device meant to be saturated sits at least 99 mV above its
V_DS,sat (MN7 is the least). The SC bottom devices, the lower units of each SC2 string, the start-up's
load stack and sense device and the off injectors are in the triode region by design.

========== ======= ==================== ========= ============ =========== =========
Block      Device  Model                V_DS (V)  V_DSsat (V)  Margin (V)  I_D (nA)
========== ======= ==================== ========= ============ =========== =========
ptat_core  XMP1a   pfet_01v8            0.160     0.039        0.121       110.4
ptat_core  XMP1b   pfet_01v8            0.160     0.039        0.121       110.4
ptat_core  XMP2a   pfet_01v8            0.160     0.039        0.121       110.4
ptat_core  XMP2b   pfet_01v8            0.160     0.039        0.121       110.4
ptat_core  XMP3    pfet_01v8            0.162     0.039        0.123       110.4
ptat_core  XMP4a   pfet_01v8            0.162     0.039        0.123       110.4
ptat_core  XMP4b   pfet_01v8            0.162     0.039        0.123       110.4
ptat_core  XMP5    pfet_01v8            0.161     0.039        0.122       110.4
ptat_core  XMP6    pfet_01v8            0.162     0.039        0.123       110.4
ptat_core  XMP7    pfet_01v8            0.855     0.048        0.807       116.0
ptat_core  XMP8    pfet_01v8            0.988     0.048        0.939       116.0
ptat_core  XMP3c   pfet_01v8            0.920     0.048        0.872       110.4
ptat_core  XMP4c   pfet_01v8            0.780     0.048        0.732       110.4
ptat_core  XMP4d   pfet_01v8            0.780     0.048        0.732       110.4
ptat_core  XMP5c   pfet_01v8            0.485     0.048        0.438       110.4
ptat_core  XMP6c   pfet_01v8            0.816     0.048        0.768       110.4
ptat_core  XMPA    pfet_01v8            1.052     0.039        1.012       104.8
ptat_core  XMPB    pfet_01v8            1.065     0.039        1.026       104.8
ptat_core  XMNA    nfet_01v8            0.167     0.066        0.101       104.8
ptat_core  XMNB    nfet_01v8            0.167     0.066        0.101       104.8
ptat_core  XMNAc   nfet_01v8_lvt        0.241     0.041        0.201       104.8
ptat_core  XMNBc   nfet_01v8_lvt        0.228     0.041        0.187       104.8
ptat_core  XMNN    nfet_01v8            0.643     0.066        0.576       110.4
ptat_core  XMNC    nfet_01v8            0.167     0.066        0.101       104.8
ptat_core  XMNCc   nfet_01v8_lvt        0.228     0.041        0.187       104.8
ptat_core  XMPC    pfet_01v8            1.225     0.214        1.011       104.8
ptat_core  XMN1    nfet_01v8_lvt        0.418     0.033        0.385       116.0
ptat_core  XMN2    nfet_01v8_lvt        0.411     0.033        0.378       116.0
ptat_core  XMN8    nfet_01v8_lvt        0.919     0.033        0.886       110.4
ptat_core  XMN7    nfet_01v8_lvt        0.139     0.040        0.099       116.0
ptat_core  XMN5a   nfet_01v8            0.483     0.034        0.450       13.8
ptat_core  XMN5b   nfet_01v8            0.483     0.034        0.450       13.8
ptat_core  XMN5c   nfet_01v8            0.483     0.034        0.450       13.8
ptat_core  XMN5d   nfet_01v8            0.483     0.034        0.450       13.8
ptat_core  XMN5e   nfet_01v8            0.483     0.034        0.450       13.8
ptat_core  XMN5f   nfet_01v8            0.483     0.034        0.450       13.8
ptat_core  XMN5g   nfet_01v8            0.483     0.034        0.450       13.8
ptat_core  XMN5h   nfet_01v8            0.483     0.034        0.450       13.8
ptat_core  XMN6a   nfet_01v8            0.055     0.035        0.020       84.2
ptat_core  XMN6b   nfet_01v8            0.055     0.035        0.020       84.2
ptat_core  XMN6c   nfet_01v8            0.055     0.035        0.020       84.2
ptat_core  XMN6d   nfet_01v8            0.055     0.035        0.020       84.2
ptat_core  XMN4a   nfet_01v8            0.600     0.044        0.556       55.2
ptat_core  XMN4b   nfet_01v8            0.024     0.048        -0.025      55.2
ptat_core  XMN4c   nfet_01v8            0.600     0.044        0.556       55.2
ptat_core  XMN4d   nfet_01v8            0.024     0.048        -0.025      55.2
ptat_core  XMN4e   nfet_01v8            0.600     0.044        0.556       55.2
ptat_core  XMN4f   nfet_01v8            0.024     0.048        -0.025      55.2
ptat_core  XMN4g   nfet_01v8            0.600     0.044        0.556       55.2
ptat_core  XMN4h   nfet_01v8            0.024     0.048        -0.025      55.2
ptat_core  XMN3a   nfet_01v8            0.035     0.060        -0.025      168.4
ptat_core  XMN3b   nfet_01v8            0.020     0.070        -0.050      168.4
ptat_core  XMN3c   nfet_01v8            0.035     0.060        -0.025      168.4
ptat_core  XMN3d   nfet_01v8            0.020     0.070        -0.050      168.4
startup    XMS     nfet_01v8_lvt        0.003     0.040        -0.037      69.0
startup    XML1    pfet_01v8            0.056     0.526        -0.471      69.0
startup    XML2    pfet_01v8            0.064     0.474        -0.411      69.0
startup    XML3    pfet_01v8            0.077     0.415        -0.338      69.0
startup    XML4    pfet_01v8            0.103     0.343        -0.240      69.0
startup    XML5    pfet_01v8            1.318     0.246        1.071       69.0
startup    XMI1    nfet_01v8            0.605     0.034        0.571       0.0
startup    XMI2    nfet_01v8            0.000     0.034        -0.034      0.0
startup    XMI3    nfet_01v8            0.395     0.034        0.360       0.0
startup    XMI4    nfet_01v8            0.000     0.034        -0.034      0.0
========== ======= ==================== ========= ============ =========== =========
