Relaxation oscillator
=====================

The oscillator (``top/relax_osc.spice``) turns the mirror's output current into
the clock ``osc_clk`` that the controller counts. The current charges a
cap_mim_m3_1 capacitor on node ``ramp``. When the ramp crosses VREF, the
comparator sets the reset latch, which closes a stacked NMOS switch across the
capacitor for a fixed pulse and raises ``osc_clk`` for the same time. The ramp
then starts again from ground. The frequency is

.. math::

   f = \frac{I}{C \, V_{REF}} \cdot \frac{1}{1 + f t_o}

where ``t_o`` is the part of the period that the ramp's slope does not
account for: the comparator delay, the reset pulse, and the time lost to what
the switch leaves on the capacitor. It is measured as the period less VREF over
the slope of the ramp from 0.2 to 0.7 V, in each mode separately. Calibration
removes the level of ``f t_o``. Its drift with temperature, compared with the
typical corner, is what costs accuracy: a fractional frequency error e reads
as an error of e T / p in temperature, so the blocks are sized for a short and
steady ``t_o`` rather than for low current.

Ports
-----

============  =========  =================================================
Port          Direction  Function
============  =========  =================================================
vdd, vss      supply     1.62 to 1.98 V
ramp          inout      ramp node, driven by the mirror's output leg (iout)
vref          input      reference, 0.9 V, from outside the macro
ibias         input      about 1 uA from the eight bias legs of the output mirror
osc_clk       output     one pulse a period, rail to rail
============  =========  =================================================

``comparator vdd vss inp inn ibias out`` and ``osc_reset vdd vss cmp ramp
osc_clk`` are the two leaf cells. Inside ``relax_osc`` the comparator's output
is node ``cmp``.

Capacitor
---------

The capacitor is 12.7 um by 12.7 um, 330 fF at the typical MIM corner, with
its top plate (c0) on the ramp and its bottom plate on vss. With the 20 fF wire
estimate and the devices on the ramp, the ramp capacitance is 0.387 pF at tt,
0.432 pF at ss_cold and 0.344 pF at ff_hot (the thermal testbench's fast-mode
charge term at 30 C over VREF, schematic, runs below). The MIM corner thus
moves it by +11.6 % and -11.0 %, which is why the frequency differs between
those corners at the same current. The mirror's output node carries about 5 %
of the total. Its charge reaches the
ramp through the ammeter only when the switch closes, so the benches take the
ramp current as the mean over whole periods.

Comparator
----------

An nfet_01v8 pair with a PMOS mirror load drives a PMOS common-source second
stage and an output inverter. ``ibias`` flows into a diode of the same unit as
the tail and the second-stage sinks, so the currents are set by instance count.
In a DC run of the comparator alone at tt it draws 13.4 uA just below the trip
point and 4.8 uA above it (``ibias`` included). When the ramp is far below VREF
the input device is off and the tail collapses, so the average in the
oscillator is lower (11.5 uA in fast mode at tt, ``i_osc_fast_ua``).

===================  ====================  ==========================================================
Devices              W/L (um)              Reason
===================  ====================  ==========================================================
XB, XT1-4, XS1-8     1/2 each              1 uA unit, 4 uA tail, 8 uA second stage
XIP, XIN             2/0.5                 weak inversion at 2 uA, small load on the ramp
XLD, XLO, XP1-4      1/0.15 each           short load keeps node ``first`` light (4.7 ns delay, 10 ns at L = 0.25 um)
XON, XOP             0.42/0.15, 0.84/0.15  drives ``cmp`` and the latch input
===================  ====================  ==========================================================

Four load units against eight bias units make the second stage trip when node
``first`` reaches the mirror's own voltage. The short PMOS devices raise the
random offset, which calibration removes with the rest of the level of
``t_o``. The systematic offset and its drift are measured in the thermal
testbench (below) and depend strongly on the supply.

Reset
-----

``osc_reset`` contains a NOR set-reset latch, a delay line, the switch driver,
the stacked switch, a charge-compensation dummy and the clock buffer. The
comparator sets the latch. Its output ``q`` runs through four inverters with
L = 1.3 um to node ``stop``, which clears the latch. The pulse therefore lasts
one delay-line time whatever the comparator does. The comparator falls 0.5 to
1.1 ns after the switch closes, well inside the pulse. If it were still high
when ``stop`` falls again, the latch would simply start another pulse. The same
behaviour lets the oscillator recover from a ramp left above VREF, or from a
missing VREF, at power-up.

===================  ====================  ==========================================================
Devices              W/L (um)              Reason
===================  ====================  ==========================================================
XS1, XS2 in series   4/0.15 each           tau of 0.37 ns at ss, 1.62 V, 105 C
XD1 to XD4 (N, P)    0.42/1.3              pulse of 3.0 ns at tt and 4.7 ns (13 tau) at ss, 1.62 V, 105 C
XB2P                 2/0.15                switch gate rises in about 0.1 ns
XSD                  2.6/0.15              dummy on the ramp, width fitted in simulation
XB3N, XB3P           0.84/0.15, 1.68/0.15  ``osc_clk`` edge of 0.10 to 0.16 ns into the load
===================  ====================  ==========================================================

The time constant is set by the width of the switch, and the pulse by the delay
line, so a longer pulse never stands in for a narrow switch. Two devices in
series leak less than one with the switch off.

While the switch is closed the mirror's current flows through it, so the ramp
settles at I R_on rather than at ground (about 1 mV at ss, 1.62 V, 105 C). The
time that this saves the next ramp is R_on C, about one tau, whatever the
current, and it is part of the measured ``t_o``. A larger ramp current raises
the floor in proportion, and the switch must then be widened to keep it within
its row.

When the switch opens, its channel charge pulls the ramp about 12 mV below
ground, which is 5 ns of ``t_o`` in fast mode and 10 ns in precise mode. The
dummy (source and drain on the ramp) is turned on by an inverter just after the
switch gate falls and takes most of that charge back. It shortens ``t_o`` by
4.5 ns at tt in fast mode. What is left depends on the supply. At ff_hot the
precise mode's ``t_o`` is 12.5 ns at 1.98 V against 8.8 ns at 1.62 V, while the
fast mode's moves by 1.1 ns.

Block testbench
---------------

``benches/osc_block.sp`` runs the oscillator inside the analog macro
(``ptat_core``, ``startup``, ``out_mirror`` and ``relax_osc``, as in the
thermal testbench), so the ramp current and ``ibias`` come from the mirror's
own legs and follow the core over process, supply and temperature. It holds
no current value, so a resized core needs no change beyond its ``.nodeset``
line. VREF comes through 10 kohm, ``mode_q`` through a kit buffer, and
``osc_clk`` drives a sky130_fd_sc_hd__buf_1 and 10 fF of wire. Every run starts
from the operating point with an empty capacitor.

The deck makes three transients: precise mode at the corner, fast mode at the
corner, and fast mode at 105 C, which at ss_cold is the crossing of ss,
1.62 V and 105 C where the reset is shortest against its time constant. The
precise run lasts 21 us, enough for nine periods at the controller's floor
of 0.5 MHz after 1.5 us, and the fast runs take their length from its period.
The maximum step is 2 ns (see Time step). A copy of the mirror and oscillator,
powered only at the operating point, gives the leakage onto the ramp. The
copy's mirror units are held off with pg and pc at its supply in precise mode,
so every leg on the ramp is off and the off switches see more voltage than in
operation. Its ramp is held at 0.45 V with the reset switch off. The leakage of
the legs (which charge the ramp) and of the switch (which drains it) are added
as magnitudes. The deck took 1.3 to 1.6 minutes of one core with the first-cut
core and 6.2 minutes at ff_hot with the resized core (1 ns step).

====================  ==========================================================================
Figure                Definition
====================  ==========================================================================
f_MODE_mhz            mean frequency over eight periods after 1.5 us (MODE is precise, fast or hot)
t_o_MODE_ns           period less VREF over the mean slope from 0.2 to 0.7 V of the same eight cycles
fto_MODE_pct          f t_o in %
delay_MODE_ns         ramp crossing VREF to the switch gate at half supply, fourth cycle
pulse_MODE_ns         switch gate above half supply
tau_MODE_ns           ramp falling from 100 mV to 36.8 mV with the switch closed
i_ramp_MODE_ua        mean ramp current over the eight periods
i_osc_MODE_ua         mean supply current of the comparator and reset plus ``ibias``
reset_ratio           pulse over tau, printed for each run
ramp_floor_mv         ramp when ``stop`` rises (end of discharge), largest of eight cycles, each run
leak_na, leak_pct     leakage onto the held ramp, and its share of ``i_ramp_precise_ua``
clk_high_pct          ``osc_clk`` mid-pulse and, as clk_low_pct, before the crossing, in % of vdd
====================  ==========================================================================

Rows
----

The block's rows are project rows in ``signoff/skotem.toml`` and hold at every
corner, each on every value printed under its figure.

=================  ======================  ===============  =================================================
Row                Figure                  Limit            Reason
=================  ======================  ===============  =================================================
osc_reset_ratio    reset_ratio             at least 10      residue of e^-10 of VREF at the shortest reset
osc_ramp_floor_mv  ramp_floor_mv           within 2 mV      0.2 % of VREF, holds I R_on at the present current
osc_leak_pct       leak_pct                at most 0.05 %   about 0.3 nA, well under the accuracy budget
osc_precise_mhz    f_precise_mhz           at least 0.65    margin over the controller's floor of 0.5 MHz
=================  ======================  ===============  =================================================

Results
-------

Every figure comes from the schematic with estimated wire loads, from
``signoff sim signoff/skotem.toml osc_block --corner CORNER`` with a 1 ns
maximum step. The tt and ss_cold columns were run with the first-cut core and
mirror, the ff_hot column with the resized core and mirror and the capacitor
not yet scaled to them.

=======================  ========  ========  ========
Figure                   tt        ss_cold   ff_hot
=======================  ========  ========  ========
f_precise_mhz            1.3446    0.7586    1.8897
t_o_precise_ns           8.98      11.14     11.05
fto_precise_pct          1.207     0.845     2.088
f_fast_mhz               2.6639    1.5041    3.7366
t_o_fast_ns              7.99      10.83     8.62
fto_fast_pct             2.129     1.629     3.221
delay_fast_ns            4.49      6.56      5.79
pulse_fast_ns            2.96      4.21      2.38
tau_fast_ns              0.218     0.257     0.198
reset_ratio, fast        13.6      16.4      12.0
reset_ratio, 105 C       12.1      12.8      12.0
ramp_floor_mv, worst     0.93      1.07      0.77
i_osc_fast_ua            11.5      7.0       14.0
leak_na                  0.018     0.015     0.133
leak_pct                 0.0027    0.0037    0.0158
=======================  ========  ========  ========

``osc_clk`` was within 0.001 % of the rails at every corner, with edges of
0.12 to 0.16 ns. The 105 C run at ss_cold (the crossing) had tau = 0.37 ns and
a pulse of 4.74 ns. With the first-cut core the frequencies and ``t_o`` agreed
with the thermal testbench's transients at the same corner within 0.01 % and
0.02 ns.

Thermal testbench
-----------------

``benches/thermal.sp`` gives the accuracy, slope and model-fit figures. It
sweeps the macro's fast-mode current in DC with the ramp held at 0.45 V, in 5 C
steps out from 30 C to -25 C and to 105 C. At ff_hot, 1.98 V and -15 C a sweep
lost its operating point in either direction, and every fallback failed, so the
DC sweeps run with 1 pS from every node to ground (``gshunt``, the size of the
gmin that ngspice puts across every junction). It is off again for the
operating points and transients that follow. The deck then runs
oscillator transients in both modes from the operating point with the
capacitor empty. Each transient measures three periods from the second rising
edge of ``osc_clk``, with gear integration and a 1 ns maximum step (see Time
step): the frequency, the mode's own ``t_o`` and the mean ramp current. The
mean current is taken between crossings of 0.45 V in the middle of the ramp,
because the mirror's output node discharges through the ammeter as the switch
closes, just when ``osc_clk`` rises. Each run lasts 5.2 periods, predicted from
the DC current at its temperature and the charge term of the run before it, so
the number of periods is fixed and not the time. A short probe in precise mode
at 30 C gives the first charge term.

The post-script (``benches/thermal_post.py``) writes each period as
K / I + ``t_o``, where I is the DC sweep's current at the transient's
temperature and supply and K = I (1 / f - ``t_o``) is the mode's charge term
referred to it. K and ``t_o`` are joined over -20, 30 and 105 C by a
quadratic in each mode and evaluated at the DC current on the 5 C grid. The
transient's own mean current serves only to show that the transient ran at the
DC sweep's operating point: in fast mode it must equal the DC current and in
precise mode half of it, each within 2 %, or the post-script stops with an
error and the bench gives no figure. The mean current includes a spike at every
reset. In the runs below it came within 0.03 % of the DC current at tt and
ss_cold but only within 0.82 % at ff_hot (1.98 V, 105 C, fast mode), where the
step also moves the frequency (see Accuracy at the corners), so it cannot serve
as the charging current itself. Smaller
departures of a transient from its operating point show in ``fit_err_c``.

Every transient starts from a freshly loaded circuit (``reset``), so that its
operating point owes nothing to the analyses before it. The
``.nodeset`` holds the typical operating point of the core at 30 C, with the
PMOS side referred to vdd so that it follows the supply, and the states of the
reset latch and of the start-up's path tests. Without the start-up's nodes the
operating point at ff, 1.62 V and -20 C did not converge. ngspice's transient
fallback for a failed operating point is turned off (``optran 1 1 1 0 0 0``),
so a failed operating point stops the run with an error. The fallback
integrates for 10 us, and with a ``.nodeset`` from an earlier sizing of the core
it left the transient at tt and 0 C at 1.5 to 1.7 times the DC current, with pc
at 0.39 V instead of 0.58 V.

The count is stored at 30 C and 1.8 V and every reading is taken at the
corner's own supply (1.62 V at ss_cold, 1.98 V at ff_hot). ff_hot is also read
at 1.62 V. The deck changes the supply with ``alterparam`` and ``reset``, so the
``.nodeset`` lines follow it. The supply error thus enters ``err_c``, which
the accuracy row judges.

Transients at 0 and 70 C in both modes, at the corner's supply, check the
quadratics. The post-script prints each check's reading through the curve as
``err_c``, and the difference of its measured frequency from the model in C
(``fit_err_c``, row ``osc_model_fit``, within 0.5 C). The comparator's offset
comes from a copy of the comparator in unity feedback (``inp`` at VREF,
``inn`` and ``out`` joined), fed with a copy of the macro's own bias current by
a current-controlled source. It settles at VREF less its offset. The copy is
powered only for three operating points at -20, 30 and 105 C at the corner's
supply. In the DC sweeps it forced gmin or source stepping at every point, and
in a transient the loop would ring.

With the resized core the deck took 9.6 minutes at tt, 9.7 at ss_cold and
12.4 at ff_hot (three supplies) on one core of a machine shared with other runs.

Overhead and offset
-------------------

From ``signoff sim signoff/skotem.toml thermal --corner CORNER``, schematic,
with the resized core (p of 0.71 to 0.74). The drift is that of ``f t_o`` from
30 C at the same supply, and the offset is the comparator's at the corner's
supply. The last column is the reading error that the drift causes against the
typical curve, -(drift - drift at tt) x T / p, with the corner's own p.

=====================  =======  =======  ========  =========  =========  ===========  =========
Point                  Mode     f (MHz)  t_o (ns)  f t_o (%)  drift (%)  offset (mV)  error (C)
=====================  =======  =======  ========  =========  =========  ===========  =========
tt, -20 C              fast     2.3532   6.73      1.585      -0.433     1.03         0
tt, 30 C               fast     2.6445   7.63      2.018      0          1.76
tt, 105 C              fast     3.0783   9.15      2.817      +0.799     2.76         0
tt, -20 C              precise  1.1861   6.72      0.797      -0.244                  0
tt, 30 C               precise  1.3350   7.80      1.041      0
tt, 105 C              precise  1.5592   9.27      1.446      +0.404                  0
ss_cold, -20 C         fast     2.0678   8.71      1.802      -0.370     -0.69        -0.22
ss_cold, 30 C          fast     2.3197   9.36      2.172      0          -0.24
ss_cold, 105 C         fast     2.6905   10.95     2.947      +0.775     0.36         +0.13
ss_cold, -20 C         precise  1.0446   7.82      0.816      -0.156                  -0.31
ss_cold, 30 C          precise  1.1736   8.29      0.973      0
ss_cold, 105 C         precise  1.3670   9.45      1.292      +0.319                  +0.45
ff_hot, -20 C          fast     2.6779   7.22      1.933      -0.509     5.84         +0.26
ff_hot, 30 C           fast     3.0159   8.10      2.442      0          6.86
ff_hot, 105 C          fast     3.5298   8.67      3.061      +0.620     8.41         +0.92
ff_hot, -20 C          precise  1.3476   9.52      1.283      -0.329                  +0.29
ff_hot, 30 C           precise  1.5201   10.61     1.612      0
ff_hot, 105 C          precise  1.7822   11.13     1.984      +0.372                  +0.17
ff_hot, 1.62 V, -20 C  fast     2.6769   6.44      1.725      -0.548                  +0.39
ff_hot, 1.62 V, 30 C   fast     3.0143   7.54      2.273      0
ff_hot, 1.62 V, 105 C  fast     3.5088   9.56      3.353      +1.081                  -1.44
ff_hot, 1.62 V, -20 C  precise  1.3502   6.41      0.866      -0.319                  +0.26
ff_hot, 1.62 V, 30 C   precise  1.5227   7.78      1.185      0
ff_hot, 1.62 V, 105 C  precise  1.7829   9.42      1.679      +0.494                  -0.46
=====================  =======  =======  ========  =========  =========  ===========  =========

At the corner's supply the drift of ``f t_o`` against typical costs at most
0.45 C at ss_cold and 0.92 C at ff_hot, inside the budget of 1 C. Read at
1.62 V, ff_hot costs 1.44 C in fast mode at 105 C, because ``t_o`` rises more
with temperature at the low supply (9.56 ns at 105 C against 8.67 ns at
1.98 V). The offset moves by 1.0 to 1.6 mV from 30 to 105 C at tt and ff_hot
and by 0.6 mV at ss_cold. It acts through the slope, so it is already part of
each mode's ``t_o``. The ff_hot figures at 1.98 V carry the integration error
described under Accuracy at the corners.

Accuracy at the corners
-----------------------

The curve in ``cal/thermal_tt.csv`` comes from ``make cal``, the tt run of the
thermal bench. Every figure is from the schematic and ``signoff sim
signoff/skotem.toml thermal --corner CORNER`` with the former 2 ns step, with
``err_c`` read through that curve, except the fit_err_c row, which is from the
1 ns step in the clean-clone CI run of c9d8ab4. In that run the accuracy row
read -0.04 to 0.18 C at tt, -2.76 to 0.32 C at ss_cold and -1.29 to 1.40 C at
ff_hot.

=========================  ============  ============  ============  ==============
Figure                     tt            ss_cold       ff_hot        ff_hot, 1.62 V
=========================  ============  ============  ============  ==============
iu_ratio_105               1.1739        1.1701        1.1781        1.1781
p                          0.7253        0.7107        0.7414        0.7414
slope_fast_khz_per_c       5.459         4.656         6.479         6.235
slope_precise_khz_per_c    2.822         2.430         3.306         3.282
err_c, fast (C)            0             -2.75/-0.28   -0.91/+2.31   -1.06/+0.01
err_c, precise (C)         0             -1.65/+0.33   -1.27/+1.19   -0.51/+1.38
err_c, checks (C)          -0.04/0.18    -2.00/0.07    -0.91/2.02
fit_err_c (C)              -0.04/0.18    -0.08/0.25    -0.05/0.05
=========================  ============  ============  ============  ==============

The accuracy row is met at every corner, with 0.25 C of margin at ss_cold in
fast mode. The model fit (``osc_model_fit``) was missed at ff_hot in fast mode
at 70 C (0.64 C) with the deck's former 2 ns step. That was the integration,
not the circuit: at ff_hot, 1.98 V and 70 C the gear method with a 1 ns step
and the trapezoidal rule with 0.5 ns agree within 0.013 % in fast mode, while
2 ns read 0.19 % higher (``t_o`` of 8.18 ns against 8.77 ns), and in precise
mode 2 ns read 0.11 % above 1 ns (scratch runs of the deck's circuit,
schematic). The reset pulse is shortest there (2.4 ns), close to the step. The
deck now uses 1 ns. With it ``signoff sim signoff/skotem.toml thermal --corner
ff_hot`` gave a fit of -0.05 to 0.05 C and took 13.2 minutes of one core, the
tt run of ``make cal`` -0.04 to 0.18 C, and the ss_hot crossing run (the same
process, supply and passives as ss_cold, and the bench sweeps temperature
itself) -0.08 to 0.25 C, all on the schematic. The fit_err_c row of the table
above is from the 1 ns deck.

The error splits into three terms, found by replacing the corner's parts of the
reading with typical ones one at a time: the shape of the DC current I(T)/I(30)
against tt, the DC current's step from the calibration supply to the reading
supply, and the oscillator (``t_o``, offset and charge term, with their own
change between the two supplies).

=====================  =======  ============  =============  ==========  =====
Point                  Mode     shape (C)     supply (C)     oscillator  total
=====================  =======  ============  =============  ==========  =====
ss_cold, -20 C         fast     +1.02         -0.01          -1.29       -0.28
ss_cold, 30 C          fast     0             -0.01          -1.13       -1.14
ss_cold, 105 C         fast     -1.35         -0.01          -1.23       -2.58
ss_cold, -20 C         precise  +1.02         -0.01          -0.67       +0.34
ss_cold, 105 C         precise  -1.33         -0.01          -0.19       -1.53
ff_hot, -20 C          fast     -1.08         -0.02          +0.18       -0.91
ff_hot, 105 C          fast     +1.48         -0.02          +0.85       +2.31
ff_hot, -20 C          precise  -1.08         -0.02          -0.18       -1.27
ff_hot, 105 C          precise  +1.46         -0.02          -0.25       +1.19
ff_hot, 1.62 V, 105 C  fast     +1.48         -0.03          -1.70       -0.25
=====================  =======  ============  =============  ==========  =====

The shape term reaches 1.35 C at ss_cold and 1.48 C at ff_hot, with opposite
signs, because p moves from 0.711 to 0.741 across process. It is inside its
budget of 1.5 C. The DC current's own supply step is at most 0.03 C. The
oscillator term at ss_cold is mostly a level: the comparator is 0.75 ns faster
at 1.8 V than at 1.62 V at 30 C (``t_o`` of 8.61 ns against 9.36 ns in fast
mode), which moves the stored count 0.25 % and every reading by about -1.1 C.
The same difference read 8.59 ns and 9.35 ns with a 1 ns step and 8.57 ns and
9.34 ns with 0.5 ns (scratch runs of the deck's circuit, schematic).

Time step
---------

The reset is a 3 ns event with a 0.35 ns discharge time constant inside a
period of 0.2 to 1.3 us, and ngspice must resolve it. With the default
``trtol`` of 7 the truncation-error control lets the step stay at the maximum
step across the whole reset. The trapezoidal rule then integrates the switch
discharge with a step several times the time constant, which leaves the ramp
ringing from step to step instead of settling. The ramp is released from
wherever the last step left it. In the whole macro at tt, -20 C, fast mode, a
2 ns maximum step gave restarts at +0.15 to +0.19 V and a frequency 11 to 23 %
high, and a 10 ns step gave dips to -0.37 V and a frequency 9 % low.
Every transient that contains the oscillator must therefore set ``.option
trtol=1`` (``option trtol=1`` in the control block).

``trtol=1`` alone still leaves a bias that grows with the maximum step. The
fast run of ``osc_block`` at tt read 2.66606 MHz with a 10 ns maximum step,
2.66369 MHz with 2 ns, 2.66394 MHz with 1 ns and 2.66406 MHz with 0.5 ns. The
oscillator's own testbenches first used 2 ns, within 0.015 % of the 0.5 ns
result there, because the resized core made 1 ns runs of osc_block about three
times longer; osc_block still does. The error of a larger step does not fall smoothly with the step, so it
does not cancel in the ratio to 30 C. With the resized core at ss_cold, 10 ns
read 0.20 % above 2 ns in fast mode at 30 C but within 0.03 % at -20, 0, 70 and
105 C, and 4 ns read 0.20 % above 2 ns in precise mode at -20 C, where 10 ns,
2 ns and 1 ns agreed within 0.004 %. At tt even 2 ns read 0.12 % (0 C) and
0.08 % (70 C) above a 0.5 ns step in fast mode, while the gear method at 2 ns
agreed with the trapezoidal rule at 0.5 ns within 0.003 %, and cost less than
the trapezoidal rule at 2 ns. The thermal testbench therefore integrates with
gear, at 2 ns at first and now at 1 ns, since gear at 2 ns still read 0.19 %
high in fast mode at ff_hot (see Accuracy at the corners). These comparisons are scratch runs of the thermal testbench's
circuit (schematic). At p = 0.7, 0.1 % is 0.4 C.

The whole-circuit benches top, top_tt and power keep a 10 ns step. ngspice's
device bypass lets it skip devices whose terminal voltages have not moved.
At the default tolerance it raises the oscillator frequency and adds
period-to-period jitter. At tt the three top_tt counts were 452, 645 and 885
with bypass against 448, 639 and 877 without it (0.9 %), and the calibrated
readings moved by less than 0.06 C, because they are ratios to the 30 C count.
top at ss_cold counted 368 edges with bypass against 361 without it (1.9 %).
These counts are from the first-cut core. Bypass also moved the frequency by
up to 0.7 % from one block of 25 periods to the next in a whole-circuit run at
tt, against 0.05 % without it, and by up to 2 % on the re-sized core, so the
mode-change bench sets its own tighter bypass tolerance (see below). On the
extracted blocks one top_tt conversion in three landed 2 to 6 % off the
thermal bench's frequency at the default tolerance (design failures,
Whole-circuit conversion at 105 C read 19 C high), so top_tt and top now use
the mode-change bench's settings as well; power keeps bypass at the default
tolerance, since its row is an average supply current with a wide margin.
In scratch runs of top's decks from the clean-clone CI run of d12c675 (extracted
blocks) those settings counted 615, 482 and 820 edges at tt, ss_cold and ff_hot,
against 621, 492 and 858 at the default tolerance, each with the count equal to
its edges; the clean-clone CI run of ced5b93 counted the same 615, 482 and 820. With
bypass the operating point of the whole circuit converged to false states
(design failures, Whole-circuit benches on a false operating point), so top,
top_tt, power and the mode-change bench take it without bypass
(``benches/whole_op.sh``) and start their transients clamped on it.

Mode change
-----------

``mode_q`` never switches a leg's current. Each fast leg keeps its current and
is steered below its cascode, to the ramp in fast mode and to the dump load in
precise mode, so pg and pc carry the same load in both modes. In a scratch run
of the macro with the ramp held at 0.45 V (schematic, tt), the ramp current
was within 0.03 % of its settled value from 0.1 us after ``mode_q`` rose, pg
moved by 1 uV and pc by 40 uV, and the fast-to-precise current ratio was
1.9999. The dump node falls from 0.61 to 0.57 V when the fast legs leave it,
and only the trim legs see it.

``benches/mode_change.sh`` checks the change on the whole circuit
(``skotem_analog`` and the controller through d_cosim, as in ``top``) at tt. It
builds two decks from ``benches/mode_change.sp`` and runs them side by side,
each on one thread. In both the mode pin is high from the start, so the
controller raises its ``mode_q`` at its first window boundary and opens the
first window 8 cycles later.

* The change run starts from the precise-mode operating point with the legs
  on the controller's ``mode_q``, so its first window is the first count after
  the change.
* The steady run starts from the fast-mode operating point with the legs held
  fast by a kit buffer, so its first window counts a settled oscillator.

Each run reads its first word against the ``osc_clk`` edges in the gate, with
the edge count of the ``top`` bench, and measures the mean frequency over
those edges.

The script first finds each run's operating point without device bypass and
with the ramp at 0 V, and the transient starts clamped there on every node of
the macro through ``.ic``. With bypass on, the deck's own operating point
converged to a state with pg near 0.6 V and tens of mA in the mirror. A run
whose operating point fails or has ``core_ok`` low fails the bench.

The transients use gear integration and device bypass at a reltol of 1e-5,
with trtol and xtrtol at 1000. At the default reltol a bypassed device may
stay 1 mV off its terminals. In scratch runs of the macro with bypass at the
default reltol (schematic, tt, trapezoidal, trtol=1), pg wandered between
1.0084 and 1.0113 V against 1.0107 V at the operating point, and the frequency
in blocks of 25 periods by -2.3 to +2.1 %, over a cycle of about 100 us and
with or without a mode change. Without bypass the blocks stayed within 0.05 %
of the mean from the first block after ``mode_q`` rose. This wander, not a
settling error, explains the -5 LSB of the earlier run of this bench with
bypass at the default reltol (build/me-mc, schematic). With the bench's
settings a 100 us run in fast mode stayed within 0.08 % in blocks of 25
periods and within 0.003 % between its halves. Both runs use the same
settings, so the level that the settings give the frequency cancels. With
xtrtol at 2000 the period spread by 10 % (standard deviation), so 1000 is kept.

===================  ==================================================================
Figure               Definition
===================  ==================================================================
count_first          word of the change run (``count_mode`` must be 1)
count_steady         word of the steady run
first_err_lsb        count_first - count_steady, 1e6 if a run fails, or if a word is
                     missing, precise, zero or off its gate's edges by more than 1, its
                     window is not 240 us, or its gate opened less than 8 cycles after
                     ``mode_q`` rose
f_step_pct           mean frequency in the change run's gate against the steady run's, in %
f_start_pct          frequency over the first 25 periods of the change run's gate against
                     the steady run's mean, in %
settle_us            ``mode_q`` rising to the gate opening in the change run
===================  ==================================================================

The row ``mode_change`` (project row, tt only) holds ``first_err_lsb`` within
1 LSB, which is the quantisation of two counts of the same frequency.

From ``signoff sim signoff/skotem.toml mode_change --corner tt --out
build/h_mode_tt``, schematic:

===================  ========
Figure               tt
===================  ========
count_first          637
count_steady         637
first_err_lsb        0
f_first_mhz          2.65433
f_steady_mhz         2.65463
f_step_pct           -0.011
f_start_pct          -0.065
settle_us            8.0
===================  ========

The change run's first 25 periods are within the spread of 25-period blocks in
a steady run, so the legs settle within the controller's 8-cycle wait, and a
change of mode costs no conversion time beyond it. The bench took 16.7 minutes of wall time with
other runs on the machine, nearly all of it in the two transients.

Not covered
-----------

The block has no layout yet, so every figure is from the schematic. No
mismatch run of the oscillator has been made, so the random part of the
comparator's offset drift is not known. The thermal testbench's figures come
from the resized core. The block testbench's results (osc_block) and the
mode-change run still come from the first-cut core and were not run again.
