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

where ``t_o`` is the comparator delay plus the reset pulse plus the time lost to
what the switch leaves on the capacitor. Calibration removes the level of
``f t_o``. Its drift with temperature is what costs accuracy, so the blocks are
sized for a short and steady ``t_o`` rather than for low current.

Ports
-----

============  =========  =================================================
Port          Direction  Function
============  =========  =================================================
vdd, vss      supply     1.62 to 1.98 V
ramp          inout      ramp node, driven by the mirror's output leg (iout)
vref          input      reference, 0.9 V, from outside the macro
ibias         input      about 1 uA from a PMOS leg of the output mirror
osc_clk       output     one pulse a period, rail to rail
============  =========  =================================================

``comparator vdd vss inp inn ibias out`` and ``osc_reset vdd vss cmp ramp
osc_clk`` are the two leaf cells. Inside ``relax_osc`` the comparator's output
is node ``cmp``.

Capacitor
---------

The capacitor is 15.5 um by 15.5 um, 490 fF at the typical MIM corner, with
its top plate (c0) on the ramp and its bottom plate on vss. With the 20 fF wire
estimate and the devices on the ramp, the ramp capacitance seen in the testbench
is 0.524 pF at tt. The MIM corner moves it by about +11 % (ss_cold) and -11 %
(ff_hot), which is why the frequency differs between those corners at the
same current.

Comparator
----------

An nfet_01v8 pair with a PMOS mirror load drives a PMOS common-source second
stage and an output inverter. ``ibias`` flows into a diode of the same unit as
the tail and the second-stage sinks, so the currents are set by instance count.
In a DC run of the comparator alone at tt it draws 13.4 uA just below the trip
point and 4.8 uA above it (``ibias`` included). When the ramp is far below VREF
the input device is off and the tail collapses, so the average in the
oscillator is lower.

===================  ====================  ==========================================================
Devices              W/L (um)              Reason
===================  ====================  ==========================================================
XB, XT1-4, XS1-8     1/2 each              1 uA unit, 4 uA tail, 8 uA second stage
XIP, XIN             2/0.5                 weak inversion at 2 uA, small load on the ramp
XLD, XLO, XP1-4      1/0.15 each           short load keeps node ``first`` light (4.7 ns delay, 10 ns at L = 0.25 um)
XON, XOP             0.42/0.15, 0.84/0.15  drives ``cmp`` and the latch input
===================  ====================  ==========================================================

Four load units against eight bias units make the second stage trip when node
``first`` reaches the mirror's own voltage. In the same DC run the systematic
offset was 0.8, 1.7 and 2.9 mV at -20, 30 and 105 C. The short PMOS devices
raise the random offset, which calibration removes with the rest of the level
of ``t_o``.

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
XS1, XS2 in series   4/0.15 each           tau of 0.35 ns at ss, 1.62 V, 105 C
XD1 to XD4 (N, P)    0.42/1.3              pulse of 3.0 ns at tt and 4.7 ns (13 tau) at ss, 1.62 V, 105 C
XB2P                 2/0.15                switch gate rises in about 0.1 ns
XSD                  2.6/0.15              dummy on the ramp, width fitted in simulation
XB3N, XB3P           0.84/0.15, 1.68/0.15  ``osc_clk`` edge of 0.10 to 0.16 ns into the load
===================  ====================  ==========================================================

The time constant is set by the width of the switch, and the pulse by the delay
line, so a longer pulse never stands in for a narrow switch. Two devices in
series leak less than one with the switch off. In a DC run of the devices
alone at ff, 1.98 V, 105 C with 0.45 V across them, the stack leaked 0.05 nA
and one device of the same size 0.14 nA.

When the switch opens, its channel charge pulls the ramp about 12 mV below
ground, which is 5 ns of ``t_o`` in fast mode and 10 ns in precise mode. The
dummy (source and drain on the ramp) is turned on by an inverter just after the
switch gate falls and takes most of that charge back. It shortens ``t_o`` by
4.5 ns at tt in fast mode.

Testbench
---------

``benches/osc_block.sp`` is a plain deck. It has no ``.lib``, ``.temp`` or
supply value of its own. Sign-off supplies the models, ``.temp`` and ``.param
vdd`` and ``vref``, and the deck uses ``{vdd}`` and ``{vref}``. Supply,
reference and currents rise from zero in 0.5 us. The ramp current (``iramp``,
1.2 uA by default) comes from a low-voltage cascoded PMOS mirror, whose output
stays within 0.5 % from 0.05 to 0.9 V at ss_cold. ``ibias`` (1 uA) comes from a
PMOS mirror, and VREF comes through 20 kohm. ``osc_clk`` drives a
sky130_fd_sc_hd__buf_1 and 10 fF of wire. A second oscillator, with its ramp
held at 0.45 V and its switch off, gives the leakage from the operating point.
It is powered only at that point, so the transient does not pay for it. The
transient is 12 us and takes 25 to 40 s of one core.

=================  ==========================================================================
Figure             Definition
=================  ==========================================================================
f_mhz              mean frequency over eight periods (osc_clk rising edges 3 to 11)
fto_pct            f t_o in %, with t_o = period - VREF / slope and the slope taken from 0.2 to 0.7 V
delay_ns           ramp crossing VREF to ``cmp`` at half supply
pulse_ns           switch gate above half supply
tau_ns             ramp falling from 100 mV to 36.8 mV with the switch closed
reset_ratio        pulse_ns / tau_ns
ramp_floor_mv      ramp when ``stop`` rises (end of discharge), largest of eight cycles
i_osc_ua           mean supply current of the oscillator plus ``ibias``, over the eight periods
leak_na            current into the held ramp at 0.45 V with the switch off, magnitude
clk_high_pct       ``osc_clk`` mid-pulse and, as clk_low_pct, before the crossing, in % of vdd
=================  ==========================================================================

Limits
------

The block must meet the following at every corner and crossing that it is run
at. ``reset_ratio`` must be at least 10 at ss, 1.62 V, 105 C. ``ramp_floor_mv``
must stay within 1 mV. ``leak_na`` must be at most 0.3 at ff, 1.98 V, 105 C.
``i_osc_ua`` must be at most 17 at tt, of which at most 15 uA is the
comparator's. ``osc_clk`` must swing rail to rail at every point.

Results
-------

Every figure below comes from the schematic with estimated wire loads. Each
was produced by ``signoff sim CONFIG osc_block`` with the options shown, where
CONFIG lists ``comparator`` and ``osc_reset`` as cells and this deck as bench
``osc_block``. The corners are those of the sign-off configuration: tt (tt,
1.8 V, 30 C), ss_cold (ss, 1.62 V, -20 C, MIM high) and ff_hot (ff, 1.98 V,
105 C, MIM low).

=========================================  =====  =======  ===========  ==========  ========  =======
Options (fast mode, iramp = 1.2 uA)        f_mhz  fto_pct  reset_ratio  floor (mV)  i_osc_ua  leak_na
=========================================  =====  =======  ===========  ==========  ========  =======
``--corner tt``                            2.483  2.16     14.2         0.47        11.4      0.0016
``--corner ss_cold``                       2.216  2.18     16.8         0.48        10.8      0.0014
``--corner ff_hot``                        2.777  3.06     12.3         0.51        13.1      0.068
``--corner ss_cold --at temp=105``         2.204  2.58     13.4         0.68        11.1      0.037
``--corner ff_hot --at vdd=1.62``          2.783  2.81     15.3         0.55        12.1      0.068
=========================================  =====  =======  ===========  ==========  ========  =======

``osc_clk`` and the output of the load buffer were within 0.02 % of the rails
at every point, with ``osc_clk`` edges of 0.10 to 0.16 ns. In the crossing at
ss, 1.62 V, 105 C the switch has tau = 0.354 ns and the pulse is 4.75 ns.

Temperature drift at tt (``--corner tt --at temp=-20,30,105``, and for precise
mode ``--at iramp=0.6u`` as well):

=========================  ========  ========  ========
Figure                     -20 C     30 C      105 C
=========================  ========  ========  ========
fto_pct, fast (1.2 uA)     1.94      2.16      2.54
t_o_ns, fast               7.79      8.71      10.26
delay_ns, fast             4.01      4.69      5.71
pulse_ns                   2.74      2.95      3.25
fto_pct, precise (0.6 uA)  1.13      1.32      1.61
=========================  ========  ========  ========

Most of the drift is the comparator's. The testbench holds ``ibias`` constant,
so the weak-inversion input pair loses transconductance as it warms. In the
macro ``ibias`` follows the PTAT core and rises with temperature, which cuts
this part of the drift. With ``ibias`` scaled by absolute temperature
(``--at temp=-20 --at ibias=0.835u`` and ``--at temp=105 --at ibias=1.247u``)
fast-mode ``fto_pct`` was 2.07 and 2.35, against 2.16 at 30 C. The
effect of the PTAT ramp current on ``f t_o`` is measured by the thermal
testbench, not here.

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
high, and a 10 ns step gave dips to -0.37 V and a frequency 9 % low. Even a
0.5 ns step read 0.2 % low.
Every transient that contains the oscillator must therefore set ``.option
trtol=1`` (``option trtol=1`` in the control block). With it the frequency
agrees within 0.01 % for maximum steps from 0.5 to 10 ns, so a 10 ns maximum
step is sufficient. ``method=gear`` also resolves the reset but was not
checked as widely.

The whole-circuit benches (top, top_tt, power) also set ``bypass=1`` for
speed, which lets ngspice skip devices whose terminal voltages have not moved.
It raises the oscillator frequency. At tt the three top_tt counts were 452,
645 and 885 with bypass against 448, 639 and 877 without it (0.9 %), and the
calibrated readings moved by less than 0.06 C, because they are ratios to the
30 C count. top at ss_cold counted 368 edges with bypass against 361 without
it (1.9 %). The thermal bench, which sets the calibration
curve and the slope figures, runs without bypass.

In the macro
------------

The following figures come from scratch decks of the whole analog macro
(``ptat_core``, ``startup``, ``out_mirror`` and this oscillator) started from
a settled operating point, with ``trtol=1``, a 5 ns maximum step, and ``vref``
through 10 kohm. ``restart`` is the ramp line extrapolated back to the
falling edge of the switch gate, the worst of eight cycles. The cycle-to-cycle
spread of ``fto_pct`` was below 0.01 % at every point.

=========================  ==========  ======  ======  ===========  ============
Point                      Mode        I (uA)  f_mhz   fto_pct      restart (mV)
=========================  ==========  ======  ======  ===========  ============
tt, -20 C                  fast        0.932   1.868   1.56         -0.18
tt, 30 C                   fast        1.337   2.664   2.13         -0.25
tt, 105 C                  fast        1.853   3.656   3.00         0.75
ss_cold                    fast        0.837   1.512   1.09         0.40
ff_hot                     fast        1.981   4.384   3.41         -0.75
tt, -20 C                  precise     0.466   0.941   0.91         -1.10
tt, 30 C                   precise     0.669   1.345   1.21         -1.17
tt, 105 C                  precise     0.926   1.852   1.67         -1.46
ss_cold                    precise     0.419   0.759   0.74         -0.53
ff_hot                     precise     0.991   2.218   2.25         -2.75
=========================  ==========  ======  ======  ===========  ============

At tt the capacitance derived from the ramp slope is 0.546 pF at all three
temperatures, and ``t_o`` is 8.4, 8.0 and 8.2 ns at -20, 30 and 105 C in fast
mode. ``f t_o`` rises with temperature only because the PTAT current raises
``f``. The ramp capacitance in the macro is about 20 fF above the testbench
value because of the mirror's output legs.

Not covered
-----------

The block has no layout yet, so every figure is from the schematic. No
mismatch run of the oscillator has been made. The drift of ``f t_o`` against
the typical corner, which is what the accuracy budget limits, needs the
thermal testbench with the whole circuit.
