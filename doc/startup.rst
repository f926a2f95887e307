Start-up
========

The start-up cell (``cells/startup.spice``) pulls the core out of its zero-current state, lets go
once the core carries its own current, and tells the controller through ``core_ok`` when the core
delivers its settled current. ``core_ok`` is the AND of two tests: the supply is above a floor, and
two different paths of the core agree. The injector is released by the same agreement, so a DC
condition turns it off and a slow ramp or a dip restarts the core as a fast ramp does.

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

core_ok
~~~~~~~

``okpre`` is pulled up through two PMOS switches (``brownout`` low and ``kick`` low) against a
vref-gated sink, and ``brownout`` also pulls it down directly, so ``core_ok`` falls in a dip before
the injector's kick reaches the current. ``okbar`` rides on vdd through a 32 fF MIM capacitor during
a fast power-up, so the kit inverter (sky130_fd_sc_hd__inv_1) holds ``core_ok`` low before any of the
sensing has a supply to work with.

Bench
-----

``benches/startup.sp`` runs five copies of core, start-up, output mirror and comparator, each with
its own vref pin behind 10 kOhm:

====  ===================================================================================
Copy  Case
====  ===================================================================================
a     supply ramp from 0 V in ``tramp`` (1 us to 1 ms), every node from 0 V
b     steady supply, zero-current state: pg, pc, q, u, s1, s2 at vdd, b, x, y at 0 V
e     steady supply, injector-carried state: pg pulled 1.1 V under vdd, pc and q held at vdd,
      b at 0 V, so that only the injector's current flows
d     second run: started, dipped from the supply to 0.9 V for 20 us with 10 us edges
c     operating point from ``.nodeset``, the reference current ``iref`` and I_U (MN7's current)
====  ===================================================================================

Copies b and e start where the core cannot start by itself within the run: with the
gates at their rails only leakage would move them. The reference is present before the supply,
so the vref pins start at vref.

Figures that the bench prints:

====================  ============================================================================
Figure                Meaning
====================  ============================================================================
t_start_us            from the supply crossing 1.62 V (copies b and e: from t = 0) until the current
                      stays within 1 % of ``iref``, the injector under 0.02 % of I_U and core_ok
                      high; 1e6 when core_ok was ever high while the current was under half
                      ``iref``. The startup row judges every print.
ok_false_us           time for which core_ok was high (over half the present supply, supply above
                      0.6 V) while the current was under half ``iref``
t_settle_us           from core_ok's last rise until the current stays within 0.1 % of ``iref``
                      (copies b, e and d); the controller's CORE_SETTLE wait must exceed it
t_settle_ramp_us      the same for copy a, which includes the rest of the supply ramp
ok_rise_v             supply at core_ok's rise on the ramp; the floor itself on the 1 ms ramp
ok_fall_v             supply at core_ok's fall in the dip
inj_peak_ua           injector's peak current in copies b and e
t_release_us          last time the injector's current crossed 0.02 % of I_U, copies b and e
inj_off_pct           injector current at the operating point, in per cent of I_U
====================  ============================================================================

Results
-------

Figures at tt (schematic, ``signoff sim signoff/skotem.toml startup --corner tt``), with the
re-sized core of 24 PMOS units per I_U (I_U = 352 nA, iref = 939 nA in fast mode):

=========  ===========  ===========  ===========  ===========  ===========  ==========
tramp      copy a       copy b       copy e       copy d       ok_rise_v    ok_fall_v
           t_start_us   t_start_us   t_start_us   t_start_us   (V)          (V)
=========  ===========  ===========  ===========  ===========  ===========  ==========
1 us       fails        100.7        95.1         fails        1.80         1.436
10 us      fails        100.7        95.1         fails        1.80         1.435
100 us     22.8         100.8        95.2         fails        1.58         1.435
1 ms       0            100.7        95.1         fails        1.52         1.435
=========  ===========  ===========  ===========  ===========  ===========  ==========

In the failing tt cases core_ok was high for 27 us (``ok_false_us`` 27.1 to 27.5) while the current was
under half of ``iref``: after the release the core rises to several times its current, x and b
overshoot, MN8 empties r, and the core falls back to about 12 % of its current for some 50 us while
r recharges. Both paths then carry the same small current, so the agreement holds, and the
reference share on ``psense`` pulls the injector back only after the current has passed under about
a third. The zero-current start (copy b) and the injector-carried state (copy e) release at 66.7 and
61.2 us and settle to 0.1 % 41.6 and 41.5 us after core_ok rises (``t_settle_us``); the dip's
settling from core_ok's rise is 38.4 us. The injector's off-current at the operating point is
1.2e-5 % of I_U (``inj_off_pct``).

At ss_cold (``signoff sim signoff/skotem.toml startup --corner ss_cold``) the fast ramps pass:

=========  ===========  ===========  ===========  ===========  ===========  ==========
tramp      copy a       copy b       copy e       copy d       ok_rise_v    ok_fall_v
           t_start_us   t_start_us   t_start_us   t_start_us   (V)          (V)
=========  ===========  ===========  ===========  ===========  ===========  ==========
1 us       71.0         138.1        110.9        32.9         1.62         1.435
10 us      67.5         138.1        110.9        32.9         1.62         1.435
=========  ===========  ===========  ===========  ===========  ===========  ==========

``ok_false_us`` is 0 in every copy there, the injector releases at 97.6 us (copy b) and 70.2 us
(copy e), and ``t_settle_us`` is 56.5 to 56.7 us in copies b and e and 48.0 us after the dip.

The copies b and e show the injector at work: with pg and pc at the supply it pulls about 1 uA from
pg until the core's two paths agree. Their ``inj_peak_ua`` of 11.6 uA in the tt runs is the charge
that the switch draws into the node under it in the first microsecond; the bench now takes the
peak from 1 us on.

Mismatch
--------

``benches/mismatch.sp`` checks the start-up at rest in every sample at -20, 30 and 105 C. It prints
``inj_pct``, the injector's current in per cent of I_U (limit 0.02), and ``sense_off_v``, the largest
distance of ``psense``, ``nsense``, ``kick`` and ``core_ok`` from the rail that a running core gives
them (limit 0.1 V), each once per temperature, so a failing sample shows its own figures.

At tt with nominal matching (``signoff sim signoff/skotem.toml mismatch --corner tt --samples 0``)
``inj_pct`` is 3.2e-7 to 4.5e-4 and ``sense_off_v`` 18 to 20 mV at the three temperatures.

Open items
----------

- The fast ramps (1 and 10 us) and the dip fail at tt with the re-sized core, as described under
  Results. The fix belongs either to the core's start-up from an overdriven state (r emptied by MN8
  while x overshoots) or to a release rule that waits for SC1's gate g1, which is not a port.
- ss_cold at 100 us and 1 ms and all of ff_hot have not been recorded with this cell and the
  re-sized core.
- The 30-sample mismatch run with the check above has not been recorded, nor a power-up transient
  of a mismatch sample.
- The divider needs five isolated p-wells on deep n-well in the layout.
- ``ok_false_us``, ``t_settle_us``, ``inj_off_pct``, ``ok_rise_v``, ``ok_fall_v`` and the mismatch
  bench's ``inj_pct`` and ``sense_off_v`` have no rows yet; ``t_start_us`` already carries a false
  core_ok as 1e6.
