PTAT core
=========

The core sets the unit current I_U that the output mirror copies onto the ramp capacitor. It is the
regulated-cascode MOSFET-only PTAT generator of "MOSFET-only PTAT current generator with regulated
cascode", section II.3, with nfet_01v8 self-cascodes, an nfet_01v8_lvt forcing pair and NMOS amplifier,
and a pfet_01v8 mirror with low-voltage cascodes. The devices are sized so that the temperature slope
survives process and mismatch, not for the largest slope. The cell holds 687 MOS units and is typed out
by ``python3 scripts/gen_ptat_core.py`` from the unit counts at the top of that script.

====  ========================================================
Port  Function
====  ========================================================
vdd   supply, 1.62 to 1.98 V
vss   ground
pg    gate of the PMOS mirror, shared with the output mirror
pc    gate of the PMOS cascodes, shared with the output mirror
b     gate of the forcing pair, sensed by the start-up
x, y  self-cascode nodes, sensed by the start-up
d2    drain of MN2, sensed by the start-up
====  ========================================================

The benches and the start-up probe the inner nodes pg, pc, b, g2, x, y, s1, s2, q, u, r, d2, g1 and nb,
so those names are kept.

Circuit
-------

SC1 (MN5 over MN6) runs in weak inversion and sets v(x). MN5 carries I_U, and MN6 carries MN5's
current, the diode MN1's I_U and the amplifier MN8's I_U / 8. With 24 units over 4 of the large bin
(W = 40 um, L = 10 um) v(x) is 84 mV at 30 C (3.2 U_T), and v(x) / U_T falls by under 5 % from -20 to
105 C. SC2 (MN4 over MN3) runs in moderate inversion and turns v(y) = v(x) into I_U. MN4 carries 2 I_U
and MN3 3 I_U. SC2 is built of W = 5 um, L = 1 um units, whose bin gives the slope, as 8 over 4 units
in parallel and 40 in series.

The forcing pair MN1 (diode, source at x) and MN2 (source at y) share the gate b. A current above the
operating point lifts v(y) faster than v(x), so MN2 conducts less and the loop returns. Regulated
cascodes hold both mirrors at equal drain voltages:

- NMOS: MN8, one unit of the pair at I_U / 8 with its source at x, drives the gate of MN7, so
  v(d2) - v(x) equals the V_GS of the diode MN1. Its output r carries a 625 um2 MIM capacitor, the loop's
  dominant pole.
- PMOS: MPA, a diode from s2, shifts s2 down by one V_SG, and MPB (source s1) compares it with s1. Its
  output q drives the cascode MP8 and carries a 196 um2 MIM capacitor. Both run at I_U / 8 from
  cascoded sinks (MNA, MNB), each a stack of four W = 1 um, L = 16 um units biased from nb.

The PMOS side is a low-voltage cascode. MPC, a long diode fed by MNC at 1.5 times a sink's current,
sets pc so that every mirror unit sees about 0.16 V of V_SD at ss, 1.62 V and -20 C.

===  ===================  ========  ===============================
Leg  PMOS units (W20 L2)  Current   Feeds
===  ===================  ========  ===============================
MP1  27                   9/8 I_U   pg branch (MN7, MN2, y) and MPB
MP2  27                   9/8 I_U   b branch (MN1, x) and MPA
MP3  24                   I_U       g1 (MN5)
MP4  48                   2 I_U     g2 (MN4)
MP5  3                    I_U / 8   r (MN8, x)
MP6  3                    I_U / 8   nb (sink bias)
MPC  none (MNC sink)      3/16 I_U  pc
===  ===================  ========  ===============================

I_U is 352 nA at tt, 1.8 V and 30 C, and the core draws 5.7 I_U (2.0 uA). Each PMOS unit is the output
mirror's unit and carries I_U / 24, so the output mirror's leg currents scale with its unit count.

Sizes
-----

Every group that sets v(x) or v(y) is sized from its measured sensitivity and the kit's mismatch, so
the areas below follow from the budget further down.

=========  ====================  =========  ===========  ========================================
Group      Device                Units      Gate (um2)   Reason
=========  ====================  =========  ===========  ========================================
MN5 / MN6  nfet_01v8 W40 L10     24 / 4     9600 / 1600  large bin, nearly PTAT v(x) of 3.2 U_T
MN4 / MN3  nfet_01v8 W5 L1       320 / 160  1600 / 800   bin that carries the slope, p of 0.73
MN1, MN2   nfet_01v8_lvt W40 L9  8 each     2880 each    forcing pair, 0.10 mV sigma
MN8        nfet_01v8_lvt W40 L9  1          360          current-scaled replica of MN1
MP1, MP2   pfet_01v8 W20 L2      27 each    1080 each    set the pair's currents
MP3, MP4   pfet_01v8 W20 L2      24, 48     960, 1920    feed SC1 and SC2 at the same density
MNA, MNB   nfet_01v8 W1 L16      4 each     64 each      long stacks, small share of the b branch
=========  ====================  =========  ===========  ========================================

The gate area is 25,400 um2 (0.025 mm2) of MOS and 820 um2 of MIM capacitor.

Self-cascode choice
-------------------

The slope comes from the bin, so the candidates were run as whole cores, each written by
``python3 scripts/gen_ptat_core.py --out FILE --set NAME=VALUE ...`` and swept by
``python3 scripts/core_sensitivity.py candidate --core FILE --nodeset FILE`` (schematic, the linesens
circuit with start-up and output mirror, tt at 1.8 V, ss at 1.62 V, ff at 1.98 V, -20 to 105 C). The
shape is the calibrated ratio's departure from tt, in C. The matched area counts the SC pairs, the
forcing pair and MP1 to MP4.

=  ===========  ==========  ==========  ============  =====================  ==================  =============  =============  ==================  ========  =============
#  SC1 W40 L10  SC2 W5 L1   Pair lvt    PMOS per I_U  r105 tt / ss / ff      p tt / ss / ff      Shape ss (C)   Shape ff (C)   V_X/U_T             I_U (nA)  Matched (um2)
=  ===========  ==========  ==========  ============  =====================  ==================  =============  =============  ==================  ========  =============
1  24 / 6       8 / 4 x 32  16 x W9 L9  4             1.187 / 1.185 / 1.190  0.78 / 0.77 / 0.79  +0.85 / -0.78  -0.75 / +0.80  2.81 / 2.75 / 2.69  253       17,392
2  24 / 4       8 / 4 x 40  8 x W27 L9  16            1.174 / 1.172 / 1.176  0.73 / 0.72 / 0.73  +0.65 / -0.68  -0.68 / +0.71  3.29 / 3.21 / 3.14  352       20,848
3  24 / 4       8 / 4 x 40  8 x W40 L9  24            1.174 / 1.172 / 1.176  0.73 / 0.72 / 0.73  +0.65 / -0.69  -0.73 / +0.72  3.29 / 3.20 / 3.14  352       24,400
=  ===========  ==========  ==========  ============  =====================  ==================  =============  =============  ==================  ========  =============

SC1 and SC2 give top / bottom units, SC2 as units in parallel times units in series. Shapes are at
-20 / 105 C and V_X / U_T at -20 / 30 / 105 C. Candidate 3 is the chosen core, with sinks of four
units in place of two. Candidate 1 was swept with the first-cut output mirror (one unit a leg) and
start-up, the others with the output mirror of eight units a leg. Candidate 1 is no longer consistent with that mirror, whose 128
units would draw 32 I_U of its PMOS unit. Every candidate keeps p within 0.02 of tt at ss and ff and
the shape within 0.9 C. A larger v(x) (candidate 2) lowered p from 0.78 to 0.73 and every sensitivity
by about 15 %.

The reduced core of ``python3 scripts/sc_sweep.py`` (ideal currents in the core's ratios, 1.8 V) gave
the same choice of bins. SC1 of 24 over 8 units of W = 40 um, L = 10 um with SC2 of 8 over 4 strings of
32 W = 5 um, L = 1 um units in series gives 252 nA and a ratio of 1.191 at tt, 1.189 at ss and 1.193 at
ff (p = 0.78 to 0.80). The same SC2 in W = 6.5 um units, 6 over 3 strings, gives 1.176 (p = 0.73),
because the bin's temperature exponent falls with W and L. A larger v(x) (SC1 bottom of 4 units in
place of 6) raises I_U and lowers p from 0.78 to 0.73, but cuts every sensitivity by about 15 %.

Mismatch budget
---------------

Each line is one matched group of the chosen core. The sensitivity comes from a 1 mV source in series
with the group's gates in the full core at tt (tt curve as reference). Sigma is the kit's V_T slope over
the root of the group's gate area. Two sigmas are given. The simulated one is what the 30-sample run
draws: the kit's combined library varies delvto alone (nfet_01v8 3.356 mV um times its geometry term,
nfet_01v8_lvt 5.456, pfet_01v8 5.856 mV um). The kit's per-bin mismatch files also list a voff term for
every nfet_01v8 bin that the core uses (7.0 mV um, acting as V_T in weak inversion), which the
combined library does not draw, so the second column adds it in quadrature. Made with ``python3
scripts/core_sensitivity.py budget XMN1 XMN2 ... --nodeset FILE`` (schematic).

=======  ====================  =====  ====  =============  ==============  =============  =================  ==============  =============
Group    Device                Units  um2   C/mV -20/105   sigma sim (mV)  C sim -20/105  vth0/voff (mV um)  sigma kit (mV)  C kit -20/105
=======  ====================  =====  ====  =============  ==============  =============  =================  ==============  =============
MN1      nfet_01v8_lvt W40 L9  8      2880  -3.57 / +3.24  0.102           0.36 / 0.33    5.456 / 0.0        0.102           0.36 / 0.33
MN2      nfet_01v8_lvt W40 L9  8      2880  +3.45 / -3.10  0.102           0.35 / 0.31    5.456 / 0.0        0.102           0.35 / 0.31
MP1      pfet_01v8 W20 L2      27     1080  +1.79 / -1.71  0.178           0.32 / 0.30    5.856 / 0.0        0.178           0.32 / 0.30
MP2      pfet_01v8 W20 L2      27     1080  -1.66 / +1.72  0.178           0.30 / 0.31    5.856 / 0.0        0.178           0.30 / 0.31
MN5      nfet_01v8 W40 L10     24     9600  +3.15 / -2.84  0.033           0.10 / 0.09    3.356 / 7.0        0.079           0.25 / 0.23
MN6      nfet_01v8 W40 L10     4      1600  -3.28 / +2.98  0.081           0.27 / 0.24    3.356 / 7.0        0.194           0.64 / 0.58
MN4      nfet_01v8 W5 L1       320    1600  -2.22 / +2.01  0.091           0.20 / 0.18    3.356 / 7.0        0.194           0.43 / 0.39
MN3      nfet_01v8 W5 L1       160    800   +2.22 / -1.93  0.128           0.28 / 0.25    3.356 / 7.0        0.274           0.61 / 0.53
MP3      pfet_01v8 W20 L2      24     960   +0.22 / -0.33  0.189           0.04 / 0.06    5.856 / 0.0        0.189           0.04 / 0.06
MP4      pfet_01v8 W20 L2      48     1920  -0.14 / +0.02  0.134           0.02 / 0.00    5.856 / 0.0        0.134           0.02 / 0.00
MP5      pfet_01v8 W20 L2      3      120   -0.02 / +0.05  0.535           0.01 / 0.03    5.856 / 0.0        0.535           0.01 / 0.03
MP6      pfet_01v8 W20 L2      3      120   +0.05 / +0.00  0.535           0.03 / 0.00    5.856 / 0.0        0.535           0.03 / 0.00
MNA      nfet_01v8 W1 L16      4      64    -0.25 / +0.25  0.507           0.13 / 0.12    3.356 / 7.0        0.970           0.24 / 0.24
MNB      nfet_01v8 W1 L16      4      64    +0.36 / -0.27  0.507           0.18 / 0.13    3.356 / 7.0        0.970           0.35 / 0.26
MNN      nfet_01v8 W1 L16      4      64    +0.03 / +0.01  0.507           0.02 / 0.01    3.356 / 7.0        0.970           0.03 / 0.01
MN8      nfet_01v8_lvt W40 L9  1      360   -0.02 / +0.01  0.288           0.01 / 0.00    5.456 / 0.0        0.288           0.01 / 0.00
MPA      pfet_01v8 W20 L2      1      40    -0.03 / +0.02  0.926           0.03 / 0.02    5.856 / 0.0        0.926           0.03 / 0.02
MPB      pfet_01v8 W20 L2      1      40    +0.04 / -0.02  0.926           0.03 / 0.02    5.856 / 0.0        0.926           0.03 / 0.02
MN7      nfet_01v8_lvt W8 L1   1      8     +0.00 / +0.00  1.929           0.00 / 0.00    5.456 / 0.0        1.929           0.00 / 0.00
3 sigma  root sum                                                          2.51 / 2.31                                       3.86 / 3.47
=======  ====================  =====  ====  =============  ==============  =============  =================  ==============  =============

The forcing pair and the legs that set its currents (MP1, MP2) take about half of the budget, because
a current-ratio error between MP1 and MP2 becomes a V_GS difference of the pair, which does not scale
with temperature. MP3 and MP4, which feed the self-cascodes directly, cost under 0.1 C per mV.

Mismatch runs
-------------

The judge is ``signoff sim signoff/skotem.toml mismatch --corner tt --samples 30`` (schematic). The
figure is the larger magnitude of the mean less 3 sigma and the mean plus 3 sigma over the 30
samples.

=======  =====================  ==================  ==========  =================  ===========  =============  ===========
Attempt  Forcing pair           PMOS units per I_U  Sinks       Output mirror      Budget (C)   Mean (C)       Figure (C)
=======  =====================  ==================  ==========  =================  ===========  =============  ===========
1        8 x W27 L9 (1944 um2)  16                  2 x W1 L16  one unit a leg     3.26 / 2.74  +0.11 / -0.06  3.21 / 2.57
2        8 x W40 L9 (2880 um2)  24                  4 x W1 L16  eight units a leg  2.51 / 2.31  -0.13 / -0.01  2.69 / 2.31
=======  =====================  ==================  ==========  =================  ===========  =============  ===========

Figures are at -20 / 105 C. Attempt 1 met the 4 C row but not the 3 C aim at -20 C, where the
budget put the forcing pair at 0.45 C, MP1 and MP2 at 0.48 C and the sinks at 0.27 C each. Attempt 2
enlarged those groups and is the chosen core. A 16-unit pair of W = 9 um, L = 9 um units (the
same area as attempt 1) was dropped before its run: in the temperature sweep under signoff's ngspice
settings the operating point jumped to a state of five times the current at some temperatures (see the
failure notes), which fewer, larger units avoid.

Both runs land within 0.2 C of the budget's simulated column, so the budget is the tool for further
steps. The remaining terms are spread over six groups of 0.2 to 0.36 C each, so each further 10 % of
the 3-sigma costs roughly a fifth more matched area. Under the kit files' voff term the self-cascode
lines double, and the same core would reach about 3.9 C, so the self-cascodes are the next to grow if
that term is simulated.

Mismatch on the subthreshold set
--------------------------------

signoff's draw varies vth0 alone. The kit's subthreshold mismatch set also varies voff, which in weak
inversion shifts the current exactly as vth0 does, so ``benches/mismatch_subvt.sp`` runs the mismatch
deck with each vth0 slope raised to the root sum of the two: 17.42 mV um for pfet_01v8 (against 5.856),
7.76 for nfet_01v8 and 7.40 for nfet_01v8_lvt. Both benches share ``benches/mismatch_body.inc``, which
places one output mirror in each mode on the core's gates, so one operating point at each temperature
gives the ramp current of both modes. Each prints the error of each mode at -20 and 105 C, and ``err_m20_c`` and
``err_105_c`` carry the worse mode of the sample.

The budget below comes from ``python3 scripts/core_sensitivity.py budget GROUP ... legs --set subvt
signoff --ramp fast`` (and ``--ramp precise``), schematic, tt, 1.8 V. Sensitivities in C per mV are
those of the budget above to within the sweeps' noise of about 0.05 C per mV, so only the subthreshold
sigmas and contributions are listed, at -20 / 105 C in fast mode. Precise mode differs by under
0.05 C in every group.

=========  =====  ==============  ================  ==================  =================
Group      um2    C/mV -20/105    sigma subvt (mV)  C subvt -20/105     C signoff -20/105
=========  =====  ==============  ================  ==================  =================
MN1        2880   -3.62 / +3.24   0.138             0.50 / 0.45         0.37 / 0.33
MN2        2880   +3.49 / -3.10   0.138             0.48 / 0.43         0.35 / 0.32
MP1        1080   +1.77 / -1.71   0.530             0.94 / 0.90         0.32 / 0.30
MP2        1080   -1.68 / +1.72   0.530             0.89 / 0.91         0.30 / 0.31
MN5        9600   +3.15 / -2.84   0.077             0.24 / 0.22         0.10 / 0.09
MN6        1600   -3.37 / +2.98   0.188             0.63 / 0.56         0.27 / 0.24
MN4        1600   -2.30 / +2.01   0.210             0.48 / 0.42         0.21 / 0.18
MN3        800    +2.20 / -1.92   0.297             0.65 / 0.57         0.28 / 0.25
MNA        64     -0.34 / +0.25   1.172             0.40 / 0.29         0.17 / 0.13
MNB        64     +0.32 / -0.26   1.172             0.37 / 0.31         0.16 / 0.13
MP3        960    +0.23 / -0.33   0.562             0.13 / 0.18         0.04 / 0.06
mirror     320    -0.01 / +0.04   0.974             0.01 / 0.04         0.00 / 0.01
others                                              under 0.12 each
3 sigma    root sum                                 5.78 / 5.31         2.58 / 2.32
=========  =====  ==============  ================  ==================  =================

"mirror" is each of the output mirror's eight legs of eight units. A 1 mV offset on a leg moves the
ramp current by 0.515 % at -20 C and 0.486 % at 105 C, so the pfet's gm / I_D barely changes with
temperature at this current, and the legs cost little. The forcing pair's feeds (MP1, MP2), SC1's
bottom (MN6) and SC2 (MN3, MN4) dominate, then the forcing pair and the amplifier's sinks.

Attempts on the subthreshold set, 30 samples at tt (``signoff sim signoff/skotem.toml mismatch_subvt
--corner tt --samples 30 --schematic``), figures at -20 / 105 C:

=======  ================================================================  ==============  ===============  ===============  ==========
Attempt  Change from the drawn core                                        Added gate um2  Fast (C)         Precise (C)      Sense (V)
=======  ================================================================  ==============  ===============  ===============  ==========
0        none (the design review's run, schematic blocks of 66c84dd)       0               6.55 / 6.25      not run          0.139
1        MP1, MP2 and MN6 as 2 x 2 stacks of their unit, sinks as two      18,264          -3.15 / 3.28     -3.19 / 3.35     0.115
         strings of eight, forcing pair of 16 units (MN8 of two)
=======  ================================================================  ==============  ===============  ===============  ==========

A 2 x 2 stack keeps the unit's W / L and current density and has four times its area. Attempt 1 was
run on a scratch copy whose core was written by ``python3 scripts/gen_ptat_core.py --set feed_stack=2
--set sc1_bottom_stack=2 --set sink_strings=2 --set pair_units=16``, with the start-up of the drawn
design. Its nominal curve moved (ratio 0.8766 at -20 C against 0.8852), because the stacked MN6 changes
SC1, so the deck's typical values were those of its own nominal run. Its sense row misses in two of 90
values (sample 27), which is the start-up's test margin, not the core. Attempt 1 is not yet drawn, and
its corners, loops and start-up are not yet run.

Operating point at ss, 1.62 V, -20 C
------------------------------------

Made with ``python3 scripts/op_table.py ss 1.62 -20`` (schematic, the linesens circuit, fast mode).
I_U is 305 nA at this corner. The margin is that of each group's first unit, which is the top of a
stack, and "least" is the group's least. Every device meant to be saturated sits at least 66 mV above
its V_DS,sat (MNBc is the least, MN7 has 231 mV). MN6 and MN3 (self-cascode bottoms), the lower units
of the sink stacks and of SC2's series, the start-up's load stack and sense device and the off
injectors are in the triode region by design.

=========  =====  =====  =============  ========  ============  ==========  ========  =========
Block      Group  Units  Model          V_DS (V)  V_DS,sat (V)  Margin (V)  I_D (nA)  Least (V)
=========  =====  =====  =============  ========  ============  ==========  ========  =========
ptat_core  XMP1   27     pfet_01v8      0.162     0.035         0.127       12.7      0.127
ptat_core  XMP2   27     pfet_01v8      0.162     0.035         0.127       12.7      0.127
ptat_core  XMP3   24     pfet_01v8      0.162     0.035         0.127       12.7      0.127
ptat_core  XMP4   48     pfet_01v8      0.162     0.035         0.127       12.7      0.127
ptat_core  XMP5   3      pfet_01v8      0.206     0.035         0.171       12.8      0.171
ptat_core  XMP6   3      pfet_01v8      0.206     0.035         0.171       12.8      0.171
ptat_core  XMP7   1      pfet_01v8      0.745     0.047         0.698       305.5     0.698
ptat_core  XMP8   1      pfet_01v8      1.015     0.047         0.967       305.5     0.967
ptat_core  XMP3c  1      pfet_01v8      0.940     0.047         0.893       305.3     0.893
ptat_core  XMP4c  1      pfet_01v8      0.693     0.047         0.646       305.3     0.646
ptat_core  XMP4d  1      pfet_01v8      0.693     0.047         0.646       305.3     0.646
ptat_core  XMP5c  1      pfet_01v8      0.440     0.051         0.389       38.3      0.389
ptat_core  XMP6c  1      pfet_01v8      0.678     0.051         0.627       38.3      0.627
ptat_core  XMPA   1      pfet_01v8      1.002     0.037         0.965       38.0      0.965
ptat_core  XMPB   1      pfet_01v8      1.084     0.037         1.047       38.0      1.047
ptat_core  XMNA   4      nfet_01v8      0.199     0.074         0.125       38.0      -0.113
ptat_core  XMNB   4      nfet_01v8      0.197     0.074         0.123       38.0      -0.113
ptat_core  XMNAc  1      nfet_01v8_lvt  0.186     0.039         0.147       38.0      0.147
ptat_core  XMNBc  1      nfet_01v8_lvt  0.105     0.039         0.066       38.0      0.066
ptat_core  XMNN   4      nfet_01v8      0.663     0.073         0.589       38.3      -0.113
ptat_core  XMNC   4      nfet_01v8      0.182     0.074         0.107       64.3      -0.115
ptat_core  XMNCc  1      nfet_01v8_lvt  0.119     0.040         0.079       64.3      0.079
ptat_core  XMPC   1      pfet_01v8      1.247     0.235         1.012       64.3      1.012
ptat_core  XMN1   8      nfet_01v8_lvt  0.372     0.032         0.340       38.2      0.340
ptat_core  XMN2   8      nfet_01v8_lvt  0.369     0.032         0.337       38.2      0.337
ptat_core  XMN8   1      nfet_01v8_lvt  0.902     0.032         0.870       38.3      0.870
ptat_core  XMN7   1      nfet_01v8_lvt  0.272     0.041         0.231       305.5     0.231
ptat_core  XMN5   24     nfet_01v8      0.446     0.033         0.413       12.7      0.413
ptat_core  XMN6   4      nfet_01v8      0.072     0.037         0.035       162.3     0.035
ptat_core  XMN4   320    nfet_01v8      0.572     0.036         0.536       76.3      -0.067
ptat_core  XMN3   160    nfet_01v8      0.003     0.070         -0.067      229.0     -0.118
startup    XMS    1      nfet_01v8_lvt  0.006     0.036         -0.030      69.0      -0.030
startup    XML1   1      pfet_01v8      0.056     0.526         -0.471      69.0      -0.471
startup    XML2   1      pfet_01v8      0.064     0.474         -0.411      69.0      -0.411
startup    XML3   1      pfet_01v8      0.077     0.415         -0.338      69.0      -0.338
startup    XML4   1      pfet_01v8      0.103     0.343         -0.240      69.0      -0.240
startup    XML5   1      pfet_01v8      1.315     0.246         1.068       69.0      1.068
startup    XMI1   1      nfet_01v8      0.712     0.034         0.678       0.0       0.678
startup    XMI2   1      nfet_01v8      0.000     0.034         -0.034      0.0       -0.034
startup    XMI3   1      nfet_01v8      0.373     0.034         0.339       0.0       0.339
startup    XMI4   1      nfet_01v8      0.000     0.034         -0.034      0.0       -0.034
=========  =====  =====  =============  ========  ============  ==========  ========  =========

Loops, supply and start-up
--------------------------

Both regulated-cascode loops were run with ``signoff sim signoff/skotem.toml rgc_loop --corner
tt,ss_cold,ff_hot`` (schematic). The NMOS loop's dominant pole is the 625 um2 capacitor on r. Its second
pole is d2, which carries one unit of the pair (MN8 runs at I_U / 8), so the loop keeps its margin
although MN1 and MN2 hold 5,760 um2 of gate. With MN8 as four small units at I_U / 4 and 49 um2 on r,
the NMOS loop crossed at 1.6 MHz with -38 degrees.

=======  =================  =================  ===================
Corner   NMOS loop          PMOS loop          DC gain NMOS / PMOS
=======  =================  =================  ===================
tt       75.0 deg, 117 kHz  63.5 deg, 253 kHz  43.6 / 58.5 dB
ss_cold  76.5 deg, 105 kHz  65.2 deg, 215 kHz  43.7 / 58.1 dB
ff_hot   73.0 deg, 130 kHz  61.1 deg, 318 kHz  43.3 / 58.5 dB
=======  =================  =================  ===================

Line sensitivity of the output current at 30 C over 1.62 to 1.98 V is 0.0100 %/V at tt, 0.0110 %/V at
ss_cold and 0.0093 %/V at ff_hot (``signoff sim signoff/skotem.toml linesens --corner
tt,ss_cold,ff_hot``, schematic).

The start-up was run read-only with ``signoff sim signoff/skotem.toml startup --corner ss_cold``
(schematic, the start-up cell before its vref port was added). The slowest case is the start from the
zero-current state at 154.9 us, against 200 us. The 1 us and 10 us ramps start in 48.6 us and 48.0 us,
and the dip to 0.9 V recovers in 37.8 us. The gates to be slewed are 5,760 um2 of lvt gate on b and
about 10,400 um2 of PMOS gate on pg (core and output mirror). The sense of b stays below 21 mV at tt,
ss and ff from -20 to 105 C, so the injectors stay off, but b sits at 0.34 V at ff, 1.98 V, 105 C,
40 mV lower than in the first cut.
