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
ibias         input      about 1 uA from the six bias legs of the output mirror
osc_clk       output     one pulse a period, rail to rail
============  =========  =================================================

``comparator vdd vss inp inn ibias out`` and ``osc_reset vdd vss cmp ramp
osc_clk`` are the two leaf cells. Inside ``relax_osc`` the comparator's output
is node ``cmp``.

Capacitor
---------

The capacitor is 15.5 um by 15.5 um, 490 fF at the typical MIM corner, with
its top plate (c0) on the ramp and its bottom plate on vss. With the 20 fF wire
estimate and the devices on the ramp, the ramp capacitance is about 0.55 pF at
tt. The MIM corner moves it by about +11 % (ss_cold) and -11 % (ff_hot), which
is why the frequency differs between those corners at the same current. The
mirror's output node carries about 5 % of the total. Its charge reaches the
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
delay_MODE_ns         ramp crossing VREF to ``cmp`` at half supply, fourth cycle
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
a pulse of 4.74 ns. The frequencies and ``t_o`` agree with the thermal
testbench's transients at the same corner within 0.01 % and 0.02 ns.

Thermal testbench
-----------------

``benches/thermal.sp`` gives the accuracy and slope figures. It sweeps the
macro's fast-mode current in DC from -20 to 105 C with the ramp held at
0.45 V, and runs oscillator transients from the operating point in both modes.
Each transient prints its frequency, its mean ramp current and its own
``t_o``. The post-script (``benches/thermal_post.py``) splits each period into
``t_o`` and the charge term C VREF / I, joins each term over -20, 30 and 105 C
by a quadratic in each mode, and evaluates the frequency at the settled DC
current on the 5 C grid. The precise mode's current is the DC current times the
precise-to-fast ratio of the transients.

The count is stored at 30 C and 1.8 V and every reading is taken at the
corner's own supply (1.62 V at ss_cold, 1.98 V at ff_hot). ff_hot is also read
at 1.62 V. The deck changes the supply with ``alterparam`` and ``reset``, so the
``.nodeset`` lines follow it. The supply error thus enters ``err_c``, which
the accuracy row judges.

Transients at 0 and 70 C in both modes, at the corner's supply, check the
quadratics. The post-script evaluates each check at the DC current of its
temperature with its own measured ``t_o`` and charge term, prints its reading
through the curve as ``err_c``, and prints its difference from the model in C
(``fit_err_c``, row ``osc_model_fit``, within 0.5 C). The comparator's offset
comes from a copy of the comparator in unity feedback (``inp`` at VREF,
``inn`` and ``out`` joined), fed with a copy of the macro's own bias current by
a current-controlled source. It settles at VREF less its offset. The copy is
powered only for three operating points at -20, 30 and 105 C at the corner's
supply. In the DC sweeps it forced gmin or source stepping at every point (a
pseudo-transient operating point at ff_hot and 1.62 V with the resized core),
and in a transient the loop would ring.

With the first-cut core the deck took 2.3 minutes at tt, 3.3 at ss_cold and
4.6 at ff_hot of one core.

Overhead and offset
-------------------

From ``signoff sim signoff/skotem.toml thermal --corner CORNER``, schematic,
with the first-cut core (p of 1.42 to 1.53) and a 1 ns maximum step. The drift
is that of ``f t_o`` from 30 C at the same supply, and the offset is the
comparator's. The last column is the reading error that the drift causes
against the typical curve at p = 0.7, -(drift - drift at tt) x T / p.

=====================  =======  =======  ========  =========  =========  ===========  =========
Point                  Mode     f (MHz)  t_o (ns)  f t_o (%)  drift (%)  offset (mV)  error (C)
=====================  =======  =======  ========  =========  =========  ===========  =========
tt, -20 C              fast     1.8686   8.35      1.560      -0.570     1.19         0
tt, 30 C               fast     2.6644   8.00      2.131      0          1.68
tt, 105 C              fast     3.6557   8.22      3.004      +0.873     2.40         0
tt, -20 C              precise  0.9409   9.65      0.908      -0.301                  0
tt, 30 C               precise  1.3448   8.99      1.209      0
tt, 105 C              precise  1.8525   9.00      1.667      +0.458                  0
ss_cold, -20 C         fast     1.5043   10.81     1.627      -0.586     -0.55        +0.06
ss_cold, 30 C          fast     2.1883   10.11     2.213      0          -0.24
ss_cold, 105 C         fast     3.0379   10.30     3.130      +0.918     0.17         -0.24
ss_cold, -20 C         precise  0.7587   11.13     0.845      -0.269                  -0.12
ss_cold, 30 C          precise  1.1064   10.07     1.114      0
ss_cold, 105 C         precise  1.5435   10.00     1.544      +0.429                  +0.16
ff_hot, -20 C          fast     2.3064   8.75      2.019      -0.539     6.02         -0.11
ff_hot, 30 C           fast     3.2304   7.92      2.558      0          6.58
ff_hot, 105 C          fast     4.3848   7.78      3.413      +0.855     7.61         +0.10
ff_hot, -20 C          precise  1.1604   12.52     1.452      -0.314                  +0.05
ff_hot, 30 C           precise  1.6286   10.84     1.766      0
ff_hot, 105 C          precise  2.2181   10.13     2.248      +0.482                  -0.13
ff_hot, 1.62 V, -20 C  fast     2.3063   7.67      1.768      -0.676     1.97         +0.38
ff_hot, 1.62 V, 30 C   fast     3.2272   7.57      2.445      0          2.88
ff_hot, 1.62 V, 105 C  fast     4.3684   8.07      3.526      +1.082     4.21         -1.13
ff_hot, 1.62 V, -20 C  precise  1.1624   8.84      1.027      -0.375                  +0.27
ff_hot, 1.62 V, 30 C   precise  1.6307   8.60      1.402      0
ff_hot, 1.62 V, 105 C  precise  2.2197   8.77      1.947      +0.545                  -0.47
=====================  =======  =======  ========  =========  =========  ===========  =========

Against typical, the drift of ``f t_o`` costs at most 0.24 C at ss_cold and
0.13 C at ff_hot at the corner's supply, inside the budget of 1 C. Read at
1.62 V, ff_hot costs 1.13 C in fast mode at 105 C, because the comparator is
slower at the low supply when hot (``t_o`` of 8.07 ns against 7.78 ns at
1.98 V). That is the supply item of the error budget. The offset moves by 0.7
to 1.3 mV from 30 to 105 C, and its drift against tt is at most 0.6 mV (ff_hot
at 1.62 V), which is 0.07 % of VREF and 0.36 C at p = 0.7 and 105 C. The offset
acts through the slope, so it is already part of each mode's ``t_o``.

The checks at 0 and 70 C differ from the model by at most 0.05 C at every
corner (``fit_err_c``), so the quadratics in temperature hold between their
points. The accuracy row itself (first-cut core, tt curve) read -0.18 to
0.05 C at tt before the curve was made again with this model, -2.52 to
3.50 C at ss_cold and -4.60 to 2.12 C at ff_hot, where 1.62 V adds about
-1.2 C at 105 C. These belong to the core's shape, which the resized core
replaces.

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
oscillator's own testbenches (osc_block, thermal) use 2 ns, within 0.015 % of
the 0.5 ns result, because the resized core made 1 ns runs about three times
longer.

The whole-circuit benches (top, top_tt, power, mode_change) keep a 10 ns
step and set ``bypass=1`` for speed, which lets ngspice skip devices whose
terminal voltages have not moved. It raises the oscillator frequency and adds
period-to-period jitter. At tt the three top_tt counts were 452, 645 and 885
with bypass against 448, 639 and 877 without it (0.9 %), and the calibrated
readings moved by less than 0.06 C, because they are ratios to the 30 C count.
top at ss_cold counted 368 edges with bypass against 361 without it (1.9 %).
Bypass also moved the frequency by up to 0.7 % from one block of 25 periods
to the next in a whole-circuit run at tt, against 0.05 % without it, so the
mode-change bench runs without it.

Mode change
-----------

``benches/mode_change.sh`` runs the whole circuit (``skotem_analog`` and the
controller through d_cosim, as in ``top``) from precise to fast mode at tt.
It uses a cosimulation model with a 64-cycle precise window
(``benches/mode_change_ctrl.sv``, built by ``make ctrl-vvp-mode``), because
the case judges the analog settling after ``mode_q`` switches the legs, which
the window length does not touch, and a 3984-cycle window would make the run
several times longer. The run starts in precise mode from the operating
point. The mode pin rises at 40.3 us, inside the first precise window, so that
window is dropped. ``mode_q`` rises when it closes, the first fast window opens
8 cycles later, and the next fast window follows it. The deck reads both
delivered words, counts the ``osc_clk`` edges in each gate by bisection, and
measures the mean frequency over the edges of each gate.

===================  ==================================================================
Figure               Definition
===================  ==================================================================
count_first          first delivered word after the change (count_mode must be 1)
count_steady         the next word
first_err_lsb        count_first - count_steady, 1e6 if a word is missing, precise,
                     zero, off its gate's edges by more than 1, or its gate opened early
f_step_pct           mean frequency in the first fast gate against the next, in %
settle_us            ``mode_q`` rising to the first fast gate opening
===================  ==================================================================

The row ``mode_change`` (project row, tt only) holds ``first_err_lsb`` within
1 LSB, which is the quantisation of two counts of the same frequency.

With the first-cut core, a run with ``bypass=1`` counted 646 and then 645
(``f_step_pct`` of +0.29 %, which is bypass jitter). Without bypass, the
frequency over blocks of 25 periods after the change stayed within 0.05 % of
the later mean from the first block on (8 us after ``mode_q``), so the legs
settle within the 8-cycle wait. With the resized core and no bypass the run did
not finish within its 30 minutes, so the row has no figure yet.

Not covered
-----------

The block has no layout yet, so every figure is from the schematic. No
mismatch run of the oscillator has been made, so the random part of the
comparator's offset drift is not known. Every figure above comes from the core
of ``cells/ptat_core.spice`` before its resize. The new core changes I_U, p and
the ramp capacitor, and the tables must be run again then.
