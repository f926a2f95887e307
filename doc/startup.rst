Start-up
========

The start-up cell (``cells/startup.spice``) pulls the core out of its zero-current state, lets go
once the core carries its own current, and tells the controller through ``core_ok`` when the core
delivers its settled current. ``core_ok`` is the AND of four tests: the supply is above a floor,
two different paths of the core agree, the core's NMOS regulated cascode holds d2 at b, and x is
not above y. The
injector is released by the agreement of the paths under the floor, so a DC condition turns it off
and a slow ramp or a dip restarts the core as a fast ramp does.

Ports
-----

=========  =========  ======================================================================
Port       Direction  Function
=========  =========  ======================================================================
vdd, vss   supply     1.62 to 1.98 V
vref       input      the macro's VREF pin (0.9 V); floor reference and bias of the sinks
pg         inout      the core's PMOS mirror gate; sensed and pulled by the injector
pc         inout      the core's PMOS cascode gate; sensed and pulled by the injector
b          input      gate of the core's forcing pair; sensed only
x, y       input      sources of the forcing pair (SC1 and SC2 drains); sensed only
d2         input      drain of the forcing pair's second device (MN2); sensed only
core_ok    output     high when the core delivers its current; a kit inverter drives it
=========  =========  ======================================================================

Every instance of ``startup`` connects ``vref`` to the macro's VREF net, which the oscillator's
comparator already uses. The cell draws no DC current from ``vref``.

Circuit
-------

Supply floor
~~~~~~~~~~~~

Five equal nfet_01v8_lvt diodes divide vdd, and the tap at 3/5 of vdd (``div3``) is compared with
vref by an NMOS pair whose tail is a copy of the cell's current reference. The floor is therefore
vref / 0.6 = 1.5 V at every corner. Each divider unit sits in its own p-well on deep n-well with its
body on its source: with the bodies on vss the body effect moved the tap by several per cent
between corners. The divider carries well under a nanoampere at ss, 1.5 V and -20 C, so a 32 fF
MIM capacitor from the tap to vdd makes the tap fall with vdd in a dip instead of lagging it.

The comparator's output (``brownout``) only falls to its tail node, which a kit input reads as half
high at ff and 105 C. A PMOS stage restores the rails (``supply_ok``). Its sink and the sink on
``okpre`` are long NMOS stacks gated by vref. They conduct at any supply, and no PMOS in the cell
can beat them below about 1 V, so ``core_ok`` reads low in a dip or a slow ramp however the
comparator behaves there. Their current is set by vref alone and moves little over the corners,
because the higher mobility at ss and -20 C offsets the higher threshold.

Agreement of the two paths
~~~~~~~~~~~~~~~~~~~~~~~~~~

Two current comparisons read the core:

- ``psense`` (PMOS path present) is high when a copy of four mirror units through pg and pc
  sources more than a small copy of b and a share of the cell's reference (a five-unit stack of
  long PMOS with its gates on vss, in strong inversion so that it spreads by less than 3x over
  the corners) sink. The copy goes through pc,
  so a cascode gate held at the supply reads as a missing path.
- ``nsense`` (NMOS path present) is low when a copy of b sinks more than a quarter-unit copy
  through pg and pc sources. A core whose PMOS side runs while b lags reads as a missing path.

The reference share on ``psense`` is about a third of the four-unit copy at every corner, so a
core that runs at a fraction of its current also reads as missing. While the injector runs, a
further share is switched onto ``psense``, which gives the release hysteresis so that the
injector never sits half on.

Injector
~~~~~~~~

``kick`` (a kit nand3b) is high when ``nsense`` is high, ``psense`` is low or ``supply_ok`` is
low. It closes two switches over long NMOS devices gated by vref, which pull about 1 uA from pg and
0.2 uA from pc at every corner. The pull is set by vref, not by vdd: a pull of several uA drove the
re-sized core's d2 so high that MN8 emptied r after the release. The switch sits on the gate side,
so a released injector draws no current from pg while the node under it charges.

A dip under the floor turns the injector on, so every dip ends with the injector's kick, and
``core_ok`` rises only after the agreement has released it again.

NMOS loop test
~~~~~~~~~~~~~~

The running core holds d2 within a few millivolts of b, because the NMOS loop sets d2 one diode
V_GS above x. After a release from several times the settled current, r winds up while d2 is low,
MN7 then pulls pg down, and MN8 empties r again. The core then falls to a fifth of its current for
some 40 us. Both paths carry the same small current in that state, so their agreement holds. A PMOS
pair of one unit (gate d2) against four units (gate b), with a tail copied from pg and an NMOS mirror
load, raises ``d2_low`` when d2 sits more than about n U_T ln 4 (39 to 58 mV from -20 to 105 C)
under b. At rest the b side carries four fifths of the tail and ``d2_low`` sits within 10 mV of vss.

Forcing pair test
~~~~~~~~~~~~~~~~~

Under its settled current the core runs with x above y, by 10 to 36 mV at a third of the current.
After a release at ff and 105 C the core sat at 30 % of its current for some 10 us with d2 on b and
both paths in agreement, while pc stood above its settled level. A second PMOS pair, five W = 2 um,
L = 4 um units on x against four on y, with a one-to-one NMOS mirror load and a tail copied from pg,
raises ``xy_off`` when x is more than n U_T ln 1.25 (7.5 mV at 30 C) above y. The units are sized for
a 3-sigma offset of about 4 mV, which keeps the trip point above zero and below the 13 mV that x
shows at half the current.

``d2_low`` and ``xy_off`` peak at 0.6 to 1 V, which cannot cut a PMOS, so each drives a W = 4 um,
L = 0.5 um NMOS that pulls ``okpre`` down.

core_ok
~~~~~~~

``okpre`` is pulled up through two PMOS switches (``brownout`` low and ``kick`` low) against a
vref-gated sink, and ``brownout``, ``d2_low`` and ``xy_off`` also pull it down directly, so ``core_ok`` falls in a dip before
the injector's kick reaches the current. ``okbar`` rides on vdd through a 6 um by 6 um MIM capacitor (about
72 fF) during a fast power-up, so the kit inverter (sky130_fd_sc_hd__inv_1) holds ``core_ok`` low before any of the
sensing has a supply to work with.

Bench
-----

Two testbenches run core, start-up, output mirror and comparator, each copy with its own vref pin
behind 10 kOhm. ``benches/startup.sp`` holds the ramp and runs once for each ``tramp``.
``benches/startup_hold.sp`` holds the cases at a steady supply, which do not depend on the ramp:

=========================  ====  ==============================================================
Testbench                  Copy  Case
=========================  ====  ==============================================================
startup                    one   operating point at the full supply (``iref``, I_U as MN7's
                                 current), then a supply ramp from 0 V in ``tramp`` (1 us to
                                 1 ms) with every node from 0 V
startup_hold               b     steady supply, zero-current state: pg, pc, q, u, s1, s2 at vdd,
                                 b, x, y at 0 V; its operating point gives ``iref`` for all three
startup_hold               e     steady supply, injector-carried state: pg pulled 1.1 V under
                                 vdd, pc and q held at vdd, b at 0 V, so that only the injector's
                                 current flows
startup_hold               d     second transient: started, dipped from the supply to 0.9 V for
                                 20 us with 10 us edges
=========================  ====  ==============================================================

Copies b and e start where the core cannot start by itself within the run: with the
gates at their rails only leakage would move them. The reference is present before the supply,
so the vref pins start at vref. Each copy costs about 0.8 GB in ngspice, and a deck with five copies
run once per ramp at three corners exhausted the machine's memory, so no deck holds more than three.

Figures that the bench prints:

====================  ============================================================================
Figure                Meaning
====================  ============================================================================
t_start_us            from the supply crossing 1.62 V (copies b and e: from t = 0) until the current
                      stays within 1 % of ``iref``, the injector under 0.02 % of I_U and core_ok
                      high; 1e6 when core_ok was ever high while the current was under half
                      ``iref``. The startup row judges the ramps, the startup_hold row the rest.
ok_false_us           time for which core_ok was high (over half the present supply, supply above
                      0.6 V) while the current was under half ``iref``
t_settle_us           from core_ok's last rise until the current stays within 0.1 % of ``iref``
                      (copies b, e and d, row startup_settle); the controller's CORE_SETTLE wait
                      must exceed it
t_settle_ramp_us      the same on the ramp, which includes the rest of the supply ramp
ok_rise_v             supply at core_ok's rise on the ramp; the floor itself on the 1 ms ramp
ok_fall_v             supply at core_ok's fall in the dip
inj_peak_ua           injector's peak current in copies b and e
t_release_us          last time the injector's current crossed 0.02 % of I_U, copies b and e
inj_off_pct           injector current at the operating point, in per cent of I_U
====================  ============================================================================

Results
-------

Schematic figures from ``signoff sim signoff/skotem.toml startup startup_hold --corner CORNER`` with
the re-sized core (I_U = 352 nA at tt). ``t_start_us`` of the ramps is counted from the supply
crossing 1.62 V, so the 1 ms ramp, on which the core is within 1 % before that, reads 0.

=========  ===========  ===========  ===========  ===========  ===========  ==========
Corner     ramp 1 us    10 us        100 us       copy b       copy e       copy d
           t_start_us   t_start_us   t_start_us   t_start_us   t_start_us   t_start_us
=========  ===========  ===========  ===========  ===========  ===========  ==========
tt         106.1        97.7         60.1         108.7        104.5        26.9
ss_cold    139.8        136.6        98.4         148.7        120.1        37.1
ff_hot     75.6         52.7         31.1         67.0         67.0         19.0
=========  ===========  ===========  ===========  ===========  ===========  ==========

=========  ==============  ==============  ==========  ==========  ============  ============
Corner     t_settle_us     t_settle_ramp   ok_rise_v   ok_fall_v   inj_peak_ua   inj_off_pct
           (b, e, d)       _us (1 us)      (1 ms)      (dip)       (b, e)
=========  ==============  ==============  ==========  ==========  ============  ============
tt         32.9 to 35.1    33.7            1.524       1.429       1.51          1.2e-5
ss_cold    48.5 to 55.3    49.1            1.524       1.428       1.23          1.7e-7
ff_hot     38.6 to 41.3    22.3            1.523       1.429       1.65          7.0e-4
=========  ==============  ==============  ==========  ==========  ============  ============

``ok_false_us`` is 0 in every run, and every run ends within 0.1 % of ``iref``. The injector releases
(``t_release_us``) at 68.6 to 73.0 us at tt, 76.4 to 105.1 us at ss_cold and 39.6 us at ff_hot in
copies b and e. On the 1 ms ramp core_ok rises at the floor (1.52 V), under the specified supply range,
and the current reaches 0.1 % only 14 to 88 us after the ramp ends (``t_settle_ramp_us`` 167.5 at tt,
78.9 at ss_cold, 241.3 at ff_hot), so the 64-cycle wait covers the start at a steady supply but not a
conversion started while the supply is still ramping below 1.62 V.

Mismatch
--------

``benches/mismatch.sp`` checks the start-up at rest in every sample at -20, 30 and 105 C. It prints
``inj_pct``, the injector's current in per cent of I_U (limit 0.02), and ``sense_off_v``, the largest
distance of ``psense``, ``nsense``, ``kick``, ``d2_low``, ``xy_off`` and ``core_ok`` from the rail
that a running core gives them (limit 0.1 V), each once per temperature, so a failing sample shows
its own figures. The row ``startup_mismatch`` runs the 1 us ramp of ``benches/startup.sp`` in each of
the 30 samples at tt.

In the 30-sample run at tt (``signoff sim signoff/skotem.toml mismatch --corner tt``, schematic) one
sample read 206 C at -20 C with the injector at 346 % of I_U and core_ok low. Its sweep point had
landed on the core's unstable solution (pc at 0.22 V, x 13 mV under y), and a 300 us transient from
that operating point returned to the settled current. The bench now takes every point that the
figures use again from such a transient when core_ok or a sense node is off its rail, and prints
``repaired_points``. Run again alone with signoff's ngspice settings, that sample read -0.59 and
0.55 C, ``inj_pct`` at most 4.4e-4 and ``sense_off_v`` at most 39 mV, with one point repaired.

Open items
----------

- The divider needs five isolated p-wells on deep n-well in the layout.
- A conversion started while the supply still ramps under 1.62 V can see a current that is not yet
  within 0.1 %, as described under Results.
- ``ok_rise_v``, ``ok_fall_v``, ``t_release_us`` and ``inj_peak_ua`` are printed without rows.
