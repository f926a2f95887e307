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

The reference share on ``psense`` is 0.13 to 0.41 of the four-unit copy over the corners, so a
core that runs at a fraction of its current also reads as missing: under 20 % of it at ss, 1.62 V
and -20 C, and under 56 % at ff, 1.98 V and -20 C, where the reference is largest. The share's
devices are L = 8 um long. At L = 4 um the share reached 0.70 of the copy at ff and -20 C, and
``psense`` kept only 1.5 sigma of its offset there. While the injector runs, a further share is
switched onto ``psense``, which gives the release hysteresis so that the injector never sits half
on.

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
load, raises ``d2_low`` when d2 sits more than n U_T ln 4 under b. The pfet_01v8's slope factor n is
about 2.3 in weak inversion, so the trip point is 69 mV at -20 C and 78 mV at 105 C. At rest the b
side carries four fifths of the tail and ``d2_low`` sits within 10 mV of vss.

The pair's units stay at W = L = 2 um. With 32 um2 units on a doubled tail, ``nsense`` read the NMOS
path present 6 us into a 1 us power-up at ss_cold, the injector let go at 1.2 times the current,
and the core took 224 us to start. The load's offset counts 1.4 times at the input, so its units
are W = 2 um, L = 8 um.

Forcing pair test
~~~~~~~~~~~~~~~~~

Under its settled current the core runs with x above y. Held at a fixed share of its current with
pg forced, the core shows x 8 to 12 mV above y at 38 % of the current and 10 to 15 mV at 26 %.
After a release at ff and 105 C the core sat at 30 % of its current for some 10 us with d2 on b and
both paths in agreement, while pc stood above its settled level. A second PMOS pair, five units on
x against four on y, with a one-to-one NMOS mirror load and a tail of three units copied from pg,
raises ``xy_off`` when x is more than n U_T ln 1.25 above y: 11 mV at -20 C, 13 mV at 30 C and
15 mV at 105 C, which is where the held core runs at 22 to 29 % of its current.

The trip point is smallest at -20 C, so the pair is sized for the offset there. The pair's units are
W = 5 um, L = 12 um (60 um2), and the load's W = 8 um, L = 8 um (64 um2). A load offset counts 1.5
times at the input, the ratio of the nfet's gm / I_D to the pfet's in weak inversion, so the load
needs as much area as the pair. Pair units of W = 6 um let ``xy_off`` leave its rail 1 mV earlier
in simulation, so the units are 5 um wide.

Three tail units keep the test faster than the earlier one of 8 um2 units on a single tail unit, in
spite of the larger gates. With the cell's inputs held at the core's levels at ss, 1.62 V and
-20 C, a 20 mV step of x over y switches ``xy_bad`` in 22 us against 36 us before, and the step
back releases it in 14 us against 21 us. At 30 % of the current, 30 mV steps take 44 and 49 us
against 66 and 63 us. At ff and 105 C the test is faster in the same way, except for the release at
30 % of the current, which takes 54 us against 28 us. The larger loads of the loop test slow it by
about a fifth, to 9 us for a 100 mV step of d2 under b at full current and 17 us for a 150 mV step
at 30 % of it, at ss and -20 C.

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

Schematic figures from ``signoff sim signoff/skotem.toml startup --corner CORNER --schematic`` and
``signoff sim signoff/skotem.toml startup_hold --corner CORNER --schematic`` with the re-sized core
(I_U = 352 nA at tt). ``t_start_us`` of the ramps is counted from the supply crossing 1.62 V, so the
1 ms ramp, on which the core is within 1 % before that, reads 0.

=========  ===========  ===========  ===========  ===========  ===========  ==========
Corner     ramp 1 us    10 us        100 us       copy b       copy e       copy d
           t_start_us   t_start_us   t_start_us   t_start_us   t_start_us   t_start_us
=========  ===========  ===========  ===========  ===========  ===========  ==========
tt         116.8        99.4         60.8         109.8        105.8        27.0
ss_cold    141.1        137.0        99.1         149.5        120.9        37.1
ff_hot     102.0        100.6        31.4         68.2         68.2         18.9
=========  ===========  ===========  ===========  ===========  ===========  ==========

=========  ==============  ==============  ==========  ==========  ============  ============
Corner     t_settle_us     t_settle_ramp   ok_rise_v   ok_fall_v   inj_peak_ua   inj_off_pct
           (b, e, d)       _us (1 us)      (1 ms)      (dip)       (b, e)
=========  ==============  ==============  ==========  ==========  ============  ============
tt         30.9 to 35.2    32.1            1.523       1.444       1.41          1.2e-5
ss_cold    46.4 to 55.5    46.0            1.526       1.443       1.22          1.7e-7
ff_hot     36.1 to 41.2    17.9            1.523       1.438       1.68          7.0e-4
=========  ==============  ==============  ==========  ==========  ============  ============

``ok_false_us`` is 0 in every run, and every run ends within 0.1 % of ``iref``. The injector releases
(``t_release_us``) at 85.5 to 89.5 us at tt, 93.5 to 122.1 us at ss_cold and 51.0 us at ff_hot in
copies b and e. On the 1 ms ramp core_ok rises at the floor (1.52 V), under the specified supply range,
and the current reaches 0.1 % only after the ramp ends (``t_settle_ramp_us`` 166.9 at tt, 77.3 at
ss_cold, 240.7 at ff_hot), so the 64-cycle wait covers the start at a steady supply and after a dip,
but on the 1 ms ramp the first window can open before the current is within 0.1 %, with the supply
at 1.62 V and above.

On the extracted block (``signoff run signoff/startup.toml``) the row block_startup reads 114.3, 99.0
and 59.9 us at tt, 140.9, 136.6 and 99.2 us at ss_cold and 99.8, 109.5 and 31.3 us at ff_hot for the
1 us, 10 us and 100 us ramps.

On the 1 us ramp at ff_hot the core falls to about 30 % of its current after the injector's release
and climbs back by itself, with ``xy_off`` holding core_ok low, which takes 102 us. With the
reference share at L = 4 um ``psense`` fell in that state, the injector kicked again and the start
took 75 us.

Mismatch
--------

``benches/mismatch.sp`` checks the start-up at rest in every sample at -20, 30 and 105 C. It prints
``inj_pct``, the injector's current in per cent of I_U (limit 0.02), and ``sense_off_v``, the largest
distance of ``psense``, ``nsense``, ``kick``, ``d2_low``, ``xy_off`` and ``core_ok`` from the rail
that a running core gives them (limit 0.1 V), each once per temperature, so a failing sample shows
its own figures. The row ``startup_mismatch`` runs the 1 us ramp of ``benches/startup.sp`` in each of
the 30 samples at tt.

Margins of the tests
~~~~~~~~~~~~~~~~~~~~

Every test of ``core_ok`` keeps at least 4 sigma of its input-referred offset on the kit's
subthreshold mismatch set between its trip point and the running core at -20 C, where the trip
points are smallest. The set's vth0 and voff slopes act alike in weak inversion, so their root sums
are used: 17.42 mV um for pfet_01v8, 7.76 for nfet_01v8 and 7.40 for nfet_01v8_lvt
(``benches/mismatch_subvt.sp``). A pair's offset is the slope times the root of the summed inverse
areas of its sides. A mirror load's offset is referred to the input by the ratio of the load's
gm / I_D to the pair's at the trip point, which is 1.5 for the forcing-pair test and 1.4 for the loop
test. The path tests compare currents, so each device moves its side's current by its offset times
its gm / I_D, in proportion to its share of that side, and the margin is the logarithm of the ratio
of the two saturated currents at rest over the resulting sigma.

The trip points and the operating points come from the nominal models at tt and 1.8 V, ss and
1.62 V, and ff and 1.98 V. A pair test trips in two steps. Its output leaves the rail by 0.1 V,
which is the limit of the mismatch rows, and a few millivolts later the following inverter switches
and pulls ``okpre`` down. The table gives both, the trip points at tt and the least margin at -20 C
over the three processes.

=============================  ======================  ======================  ==========  ===========
Test                           Trip point at tt,       Running core at -20 C   Sigma       Margin at
                               -20 / 30 / 105 C                                             -20 C
=============================  ======================  ======================  ==========  ===========
``xy_off`` leaves its rail     7.9 / 9.9 / 11.8 mV     x - y under 0.02 mV     1.77 mV     4.5
``xy_off`` switches core_ok    11.2 / 13.2 / 15.0 mV   x - y under 0.02 mV     1.77 mV     6.3
``d2_low`` leaves its rail     65.6 / 71.5 / 75.2 mV   b - d2 2.7 to 3.0 mV    10.5 mV     6.0
``d2_low`` switches core_ok    68.5 / 74.3 / 77.9 mV   b - d2 2.7 to 3.0 mV    10.5 mV     6.3
``psense``, injector off       copy equals sinks       copy 1.79 to 5.03       8.7 to      6.7
                                                       times the sinks         9.4 %
``psense``, injector running   copy equals sinks       copy 1.39 to 4.31       8.3 to      4.0
                               and hold share          times the sinks         8.9 %
``nsense``                     b copy equals the       b copy 3.39 to 4.58     15 %        8.1
                               quarter-unit copy       times the copy
=============================  ======================  ======================  ==========  ===========

The least margins of ``xy_off`` and ``d2_low`` are the same at the three processes. That of
``psense`` is at ff, where the reference share is largest, and that of ``nsense`` at ss. With the
earlier sizes (forcing-pair units of 8 um2 with 16 um2 loads, loop-test loads of 4 um2, reference
share at L = 4 um) the margins at -20 C were 1.8 for ``xy_off``, 5.0 for ``d2_low`` and 1.5 for
``psense`` at ff.

A scratch check drew the start-up cell alone 30 times on the subthreshold set at tt and -20 C, with
its inputs held at the running core's levels, and swept x over y and d2 under b in each draw. The
standard deviations of the trip points were 2.00 mV for ``xy_off`` and 11.0 mV for ``d2_low``, 13 %
and 5 % above the estimates in the table. With them the least margins are 4.0 (``xy_off`` leaves
its rail), 5.7 (``xy_off`` switches), 5.7 and 6.0 (``d2_low``). The logarithms of the path tests'
current ratios spread by 0.105 (``psense``) and 0.143 (``nsense``), 9.9 and 9.5 sigma from the trip
point. In 10 draws of the whole core and start-up at tt and -20 C, x - y spread by 0.44 mV and b - d2
by 1.2 mV around 3.2 mV. Added to the drawn spread of the tests, they leave ``xy_off`` 4.0 sigma from
its rail and 5.6 sigma from switching, and ``d2_low`` 5.6 sigma from its rail.

Runs of the present cell
~~~~~~~~~~~~~~~~~~~~~~~~

The 1 us ramp in the 30 samples of ``signoff sim signoff/skotem.toml startup --corner CORNER
--schematic`` starts in 99.8 to 154.3 us at tt and 99.6 to 104.5 us at ff_hot. At ss_cold 28 samples
start in 137.0 to 154.3 us, and samples 20 and 23 read 1e6, with core_ok high under half the current
for 27 and 28 ns of the power-up. In sample 20 core_ok stood at 0.53 to 0.68 of a 0.57 to 0.61 V
supply with okbar at 0.99 of it, which is the kit inverter's state described in doc/failures.rst
(core_ok half high at 0.6 V, ss_cold). The same two seeds start in 143.3 and 140.8 us when the new
tail units are listed after the output stage, so that the output stage draws the same mismatch as
in the earlier cell, and in 141.2 and 140.5 us with the earlier cell. The row startup_mismatch runs
at tt only.

In ``signoff sim signoff/skotem.toml mismatch_subvt --corner tt --samples 10`` (extracted start-up,
10 samples) ``sense_off_v`` is 0.030 to 0.043 V at every temperature. ``inj_pct`` is at most
5.1e-4 % except in sample 7 at -20 C, where it reads 0.208 %. That sweep point had landed on the
core's solution at 2.3 times the current and was taken again from a 300 us transient. ``kick``
stood within 40 mV of vss at the start and at the end of that transient, so the injector's switches
were off and the reading is the replica of MI2 and MI4 while i1 and i2 settle.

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
- On the 1 ms ramp the first window can open, at 1.62 V and above, before the current is within
  0.1 %, as described under Results.
- ``ok_rise_v``, ``ok_fall_v``, ``t_release_us`` and ``inj_peak_ua`` are printed without rows.
- core_ok can stand at mid-supply for tens of nanoseconds near 0.6 V on a 1 us ramp at ss_cold,
  depending on the output stage's mismatch (2 of 30 samples), as described under Mismatch.
