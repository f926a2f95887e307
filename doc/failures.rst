Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

Core latched at tens of microamperes
------------------------------------

The first core had the forcing pair's diode on the SC2 side (MN2 diode at y, MN1 at x driving the PMOS
diode). A transient start with a short kick on pg settled at 76 uA with MN1 in the triode region, MN8
off and MN7's gate at the supply. With the diode on the SC2 side, a current above the operating point
makes v(y) - v(x) grow, so MN1 demands more current than MN2 sets, and the operating point is unstable.
The diode was moved to the SC1 side (MN1 diode at x, MN2 at y feeding the PMOS diode through MN7), and
the same kick now settles at 1.7 uA of total supply current.

Line sensitivity of 1.4 %/V
---------------------------

The PMOS amplifier's sinks (MNA, MNB) had their drains on u and q, which follow the supply. Their
channel-length modulation moved 3 % of their current over 1.62 to 1.98 V, and that current is drawn
from MP1 and MP2, so the share reaching the core drifted while the mirror copies did not. The sinks and
the cascode-gate sink were cascoded from g2, and the line sensitivity fell to 0.07 %/V at tt
(``signoff sim signoff/skotem.toml linesens --corner tt``).

MN7 in the triode region at ss, 1.62 V, -20 C
---------------------------------------------

With W = 2 um, L = 2 um PMOS units in moderate inversion, V_SG was 1.09 V at ss and -20 C, pg sat at
0.53 V and MN7 had 24 mV across it. The PMOS units were widened to W = 20 um (weak inversion) and the
lvt forcing pair to W = 12 um, which lifts pg to 0.61 V and leaves MN7 99 mV above its V_DS,sat.

Start-up load stopped the ss model at -20 C
-------------------------------------------

The start-up's load stack of pfet_01v8 at W = 0.42 um, L = 20 um stops ngspice with a fatal BSIM4
parameter check (negative pclm) in the ss model at -20 C, so every bench at ss_cold failed to run. The
load devices are W = 0.5 um, which that check accepts at every corner.

Regulated-cascode loops under 45 degrees
----------------------------------------

The NMOS loop's output node r had only device capacitance, and the loop had 25 degrees at tt and
ff_hot. A MIM capacitor on r was added. After the PMOS units were widened, the PMOS loop's second pole (at u, now loaded by two W = 20 um
gates) fell, and the margin at tt was 43 degrees. The compensation capacitor on q was raised from 64 to
196 um2 and the one on r from 25 to 49 um2, giving at least 65 degrees on both loops at every corner
(``signoff sim signoff/skotem.toml rgc_loop --corner tt``, ``ss_cold``, ``ff_hot``).

Oscillator frequencies off by up to 30 % in the whole-circuit benches
---------------------------------------------------------------------

With ngspice's default trtol of 7 and a 2 ns or 10 ns maximum step, the 3 ns reset pulse fell within two
or three steps, the trapezoidal method rang, and the ramp restarted anywhere from -0.37 V to +0.19 V. The
measured frequency at tt and -20 C was 2.95 MHz against 1.87 MHz. Every transient that contains the
oscillator now sets trtol=1, and a 10 ns maximum step then agrees with a 0.5 ns step within 0.01 %.

First window after power-up read high
-------------------------------------

The core's current settles with a time constant of about 10 us at -20 C after start-up, because its
self-biased loop gain is close to one at the operating point. 38 us after a 1 us supply ramp the ramp
current at tt and -20 C was still 3.4 % above its settled value, while the controller opened its first
window 8 cycles after core_ok rose. CORE_SETTLE was raised to 64 cycles. The thermal bench now starts its
oscillator transients from the operating point instead of a supply ramp.

Start-up bench reported 400 to 1000 us at ss_cold and ff_hot
------------------------------------------------------------

The copies of the core in the start-up bench are separate circuits, but the trapezoidal method rang in
the probe currents when another copy's supply ramp or dip changed the time step, and the ringing crossed
the 1 % band hundreds of microseconds after the core had settled. The bench now integrates with the gear
method, and the zero-current copy at ss_cold and a 1 us ramp reads 61.7 us instead of 412 us
(``signoff sim signoff/skotem.toml startup --corner ss_cold --at tramp=1e-6,1e-5``).

Precise-mode curve taken from an unsettled core
-----------------------------------------------

The thermal bench first ran its oscillator transients from a 1 us supply ramp and measured 7 to 16 us into
each run, with a second copy of the blocks for the dc sweep. The core was still settling, and the precise
and fast ramp currents did not settle at the same rate, so the precise-to-fast current ratio in the
transients was not the settled one. The precise-mode curve and its least local slope were wrong (4.38 kHz/C
at tt against 6.03 kHz/C settled), and the precise-mode error at ff_hot read up to 9.7 C. The bench now has
one copy of the blocks, holds the ramp through a bench resistor for the dc sweep, and starts each transient
from the operating point with the capacitor empty. The curve in cal/ was made again from it.

Re-sized core
-------------

The notes below were met while the core was re-sized for process and mismatch (large-bin SC1, SC2 of
W = 5 um, L = 1 um units in series strings, a forcing pair of 2,880 um2 a side, 24 PMOS units per I_U),
together with a new start-up, osc_block as a sign-off bench and a thermal bench with t_o per mode. The
figures come from ``signoff sim signoff/skotem.toml BENCH --corner CORNER`` runs of the named benches on
the schematic, and from scratch decks of single copies that wrote the waveforms out.

core_ok high after the injector's release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the 1 us and 10 us supply ramps and the dip to 0.9 V left core_ok high for 24 us while the current
was under half its settled value. The injector pulls pg until b agrees with it, and by then the mirror
runs at 2.9 times its current. After the release d2 falls under b, r winds up to the supply, MN7 pulls
pg down (a 64 uA spike), and MN8 then empties r, so the core sinks to a fifth of its current for about
40 us while both path tests agree. A comparator of d2 against b (``d2_low``, about 45 mV) now pulls
okpre down. At ff_hot on the 1 us ramp core_ok was then still high for 8.7 us at 30 % of the current,
with d2 on b but x 14 to 36 mV over y and pc over its settled level, so a second comparator of x against
y (``xy_off``, about 7.5 mV) was added. Its pull-down of W = 0.5 um, L = 1 um lost against the okpre
pull-up at the comparator's 0.6 V high level (3.7 us high at 30 % of the current) and is now W = 4 um,
L = 0.5 um, as is the one of ``d2_low``.

Unstable operating point at 1.68 times the current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold an operating point from the typical .nodeset landed at 1.68 times the current, with pc at
0.19 V instead of 0.37 V, q on its sink cascode (MNBc in triode) and x 8 mV under y. A transient from it
returned to the settled current within 100 us, so it is an unstable solution of the core. The thermal
bench met the same ratio at tt and 0 C. The start-up benches now take the settled current 300 us into a
transient from the operating point.

Start-up bench reading a passing overshoot as settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up bench took the last crossings of the 1 % and 0.1 % bands as the start and settling times.
With a wrong reference current (the unstable operating point above) it reported a start at ss_cold on
a trace that only passed through the band. The bench now also requires the current at the end of the
run to lie within 0.1 % of the reference, and prints 1e6 otherwise.

Start-up bench out of memory
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the re-sized core each copy of core, start-up, mirror and comparator takes about 0.8 GB in ngspice.
The start-up deck held five copies and ran once per ramp, so three corners in parallel exhausted the
machine's 23 GB and the kernel ended runs. A deck that kept the copies for one ramp only by ``.if`` did
not load, because ngspice then reported the kit's parameters (rrdl, cp1f and others) as undefined. The
ramp now runs alone in ``benches/startup.sp``, and the steady-supply copies run once per corner in
``benches/startup_hold.sp``.

Planted fault no longer caught
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault of the first core dropped the cascodes of the PMOS amplifier's sinks. On the
re-sized core, whose sinks are long four-device stacks, it raised the line sensitivity only from 0.010
to 0.054 %/V at tt, well inside the row, so the fault was replaced by a slip that the start-up row
catches: the okbar capacitor tied to vss (``tests/faults/okbar_cap_to_ground.patch``), which read
1e6 at every ramp at tt.

Whole-circuit benches on a false operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone CI run of the re-sized design, top_tt's conversions at -20 and 105 C returned the
fault code and the power bench measured nothing: their operating points, found with device bypass,
were false states (pg at 0.595 V and core_ok low in top_tt; 0.93 A from the supply and the kit-cell
controller's nodes at 0.82 V in the power bench). Both benches, like the mode-change bench before them,
now take the operating point without bypass from ``benches/whole_op.sh`` and start their transients
clamped on it. In signoff's ngspice set-up (its ``.spiceinit`` selects the hsa compatibility mode) the
operating point at 105 C from the deck's own 30 C ``.nodeset`` went from gmin and source stepping into
one transient operating point after another for 20 minutes; top_tt now seeds the -20 and 105 C
operating points with the whole 30 C one, and the 105 C point then converged at once. The same deck run
without that set-up converged in 45 s in a scratch run.

Model fit missed at ff_hot with a 2 ns step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The thermal bench's oscillator transients at 0 and 70 C missed the model by 0.64 C at ff_hot in fast
mode (row osc_model_fit, 0.5 C) in the clean-clone CI run of 781ecca. Gear at 2 ns read the frequency
0.19 % high there, where the reset pulse is about 2.4 ns, while gear at 1 ns agreed with the
trapezoidal rule at 0.5 ns within 0.013 % (scratch runs of the deck's circuit). The transients now use 1 ns; ``signoff sim signoff/skotem.toml thermal --corner
ff_hot`` then gave 0.05 C in 13.2 minutes of one core, and the CI run of c9d8ab4 0.18, 0.25 and
0.05 C at tt, ss_cold and ff_hot.

Comparator delay not found at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

osc_block measured the comparator's delay to ``cmp`` at half the supply. At ff_hot in precise mode
``cmp`` set the reset latch below that level and fell back with the ramp, so the measure found nothing
and every row of the run went unjudged. The delay is now taken to the switch gate at half the supply,
which is the delay that adds to t_o.

Operating points at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the ff_cold crossing osc_block's operating point failed gmin stepping and ngspice's pseudo-transient
fallback left the core unsettled, so precise mode ran at 0.955 MHz against 1.348 MHz in the thermal
bench at the same process, supply and temperature. The bench now has the
fallback off, so such a case stops the run, and its .nodeset holds the start-up's nodes and the
oscillator's logic levels at an empty ramp, from which source stepping finds the operating point. At
the ff_hot_low crossing the thermal bench's comparator-offset operating point at -20 C failed; it now
runs with the 1 pS gshunt of the dc sweeps.

Earlier runs of the re-sized core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first start-up cell the re-sized core met the mismatch rows in a 30-sample run at tt (2.69
and 2.31 C). With the new start-up cell one sample read 481 C at -20 C, where the sweep started, and the
sweep now runs out from 30 C in both directions. A separate operating point of the core at tt and 0 C
gave the dc sweep's current (874.7 nA in fast mode), and a 100 us precise transient from it stayed at
437 nA, while the thermal bench's transient at 0 C started at 1.68 times that current.

Slope lost to process and mismatch in the first core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first core took its slope from SC2 units of W = L = 1 um, a bin whose mobility exponent gives a large
but process-dependent I_SQ(T). Accuracy reached 4.2 C at ss_cold and the 30-sample 3-sigma was 66 C and
244 C, because every pair that sets V_X or V_Y costs 7 to 10 C per mV and 1 um2 units have several mV of
offset. The core was rebuilt with SC1 in a large bin, SC2 of W = 5 um, L = 1 um units in long series
strings, a forcing pair of 2,880 um2 a side and 24 PMOS units per I_U.

Start-up sense half on at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A forcing pair of 16 units of W = 20 um, L = 4 um brought b down to 0.34 V at tt, and the old start-up's
sense of b sat at 0.57 V at ff with injector current flowing. The pair was rebuilt with fewer squares
(W = 40 um, L = 9 um units).

NMOS loop at -38 degrees
~~~~~~~~~~~~~~~~~~~~~~~~

MN8 built of four units at I_U / 4 put a pole of about 400 kHz at d2, under a 1.6 MHz crossing with 49 um2
on r. MN8 is now one unit at I_U / 8, a current-scaled replica of the diode, and r carries 625 um2.

Mirror V_SD of 87 mV at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PMOS cascodes ran at too high a current density, which left the mirror units 87 mV of V_SD at ss,
1.62 V, -20 C. The cascodes were widened to W = 10 um and MNC runs at 1.5 times a sink's current, which
gives 162 mV.

DC temperature sweep jumping to a wrong state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 16 or more small forcing-pair units and several MN8 units, the temperature sweep under signoff's
ngspice settings jumped at some temperatures to a state with pc at 0.09 V and five times the current, and
the typical run read a slope of 0.36 per C at 105 C. Eight large pair units and a single MN8 unit removed
it. The sweep still needs gmin or source stepping at most points, so every change of the core is followed
by a check of the typical sweep point by point.

Core left in a low-current state by an old .nodeset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the core was rebuilt, the old .nodeset values made ngspice fall back to a transient operating point
with MN7 off and x unequal to y, and at ff_hot the core settled at a tenth of its current through a whole
oscillator transient. Every bench now sets its .nodeset at the new operating point.

core_ok high with the core off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first start-up sensed b through a weak load. It read high at 0.73 V of supply with the core off at
ss_cold, stayed high through a dip that left 9 % of the current, and its injector never acted. core_ok is
now the AND of a supply floor (a divider of VDD against VREF) and two path tests of the core. The faults
met on the way were these:

- with the divider bodies on vss the tap moved from 0.538 to 0.567 of VDD across corners, so each divider
  unit has its own p-well with its body on its source;
- the floor comparator could not flag 0.9 V at ss_cold, so sinks gated by VREF now pull its verdict low;
- the comparator's low level of 0.35 to 0.42 V read as half high at ff and left the injector half on, so
  a PMOS stage restores the rails;
- the kit cells' outputs followed VDD during a 1 us power-up, so okbar has a MIM capacitor to VDD;
- a mid-rail DC state with the injector half on existed while the PMOS path's copy was smaller than its
  sinks, so the copy was enlarged;
- a one-unit NMOS path copy held the injector on at ss and -20 C through the RGC node q, so it is a
  quarter unit;
- an injector of several microamperes drove d2 so high that MN8 emptied r after the release, so the
  injector is limited to about 1 uA by a device gated by VREF.

Oscillator frequency biased by the time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt in fast mode osc_block read 2.66606 MHz with a 10 ns maximum step and 2.66406 MHz with 0.5 ns
(0.08 %). The oscillator benches that measure frequency now use a 2 ns maximum step (0.015 %).

Frequency jitter from device bypass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice's device bypass moved the oscillator frequency by up to 0.7 % from one 25-period block to the
next, against 0.05 % without it. The thermal and osc_block benches run without it. The whole-circuit
benches keep it for run time, because they compare counts over whole 240 us windows.

Ramp current read 5 % low
~~~~~~~~~~~~~~~~~~~~~~~~~

The ramp current was first averaged over the ramp alone. The mirror's output node discharges through the
ammeter only while the reset switch is closed, so the figure read 5 % low. It is now averaged over whole
periods.

Offset copy slowed the dc sweeps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The thermal bench's unity-feedback copy of the comparator needed gmin stepping at every dc point, and at
ff_hot and 1.62 V the sweep fell back to a pseudo-transient operating point. The copy is powered only in
three operating points at the corner's supply.

Layout
------

The notes below were met while the core, the start-up and the output mirror were drawn and their
extracted netlists were simulated.

Wire loads stopped LVS
~~~~~~~~~~~~~~~~~~~~~~

The schematics still held their estimated wire loads, plain capacitors to vss, and LVS refuses ideal
elements before it compares anything. The estimates were taken out of the three drawn blocks, whose
wiring now comes from the extraction.

Taps too far from the diffusion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A guard ring around a large array left inner diffusion more than 15 um from a tap, and Magic's rules
flagged it (LU.2 and LU.3) in the core and the output mirror. Tap lines now run between the rows inside
each ring.

core_ok at mid-supply on a fast ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first start-up layout ran every net on a full-width metal2 track to a packed bus of metal3 straps,
so each net carried 50 to 130 fF. okbar, which the 4 um by 4 um MIM capacitor to vdd holds up while the
supply ramps, carried 92 fF, 25 fF of it to okpre. At ff_hot on the 1 us and 10 us ramps okbar followed
the supply at about half its value, and core_ok stood at 0.44 V with vdd at 0.87 V and the current at
4 % for 36 ns, which the start-up bench counts as core_ok high under half the current. The output
logic (MOS, MOK, MON, MOL, MOX, MOW1 to MOW4, MBN, MBP, CB and the kit inverter) is now one group with
okbar a short strap between MBN and MBP, and each net that joins rows has its own strap beside its
devices. okbar carries 8.5 fF, no other signal net more than 60 fF, and the block's row is met at every
corner and ramp.

core_ok half high at 0.6 V, ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the whole circuit extracted, startup_hold's copy d read core_ok high under half the current for
11 ns of its 1 us power-up at ss_cold. At a 0.605 V supply okbar stood at 0.89 of it, the kit
inverter's transistors were both nearly off, and core_ok floated to 0.32 V. Another 40 fF from okbar
to vdd in a trial run kept core_ok low, and loading core_ok with the controller's and2_0 did not, so
CB grew from 4 um to 6 um square in the schematic and the layout.

Injector and MN7 currents lost with the device names
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up benches read the injector's current and I_U from the devices MI1, MI3 and MN7 by name,
which an extracted netlist does not keep. They now read bench replicas of MI2, MI4 and MN7 that copy the
devices' terminal voltages (benches/replicas.inc). At the operating point the replica of the injector
reads the same share of I_U as the devices did (1.2116e-5 % at tt on the schematic). During a start
MI2 and MI4 go on discharging their drains after the kick ends, so the injector reads as off later,
130 us against 116 us on a 100 us ramp at tt, which lengthens no start-up time there.

Whole-circuit operating points on the extracted blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first clean-clone CI run with the extracted blocks (commit fa92f9a) three benches lost their
operating point. thermal's first operating point at tt did not converge, and the run stopped, because
the deck's .nodeset left the start-up's logic free. It now also sets okbar, okpre, psense, kick,
supply_ok, nsense and core_ok at their running levels. top's operating point at tt, taken with device
bypass, was the false state that benches/whole_op.sh describes (pg at 0.60 V, core_ok and the
controller's reset and mode inputs near 0.84 V), and the controller returned the fault code. The same
state at ss_cold happened to recover in time. top now runs as benches/top.sh: the operating point
without bypass, then the transient clamped on it with bypass, as top_tt, power and mode_change do.

Whole-circuit conversion at 105 C read 19 C high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same run top_tt counted 549, 621 and 756 edges at -20, 30 and 105 C, and read 123.9 C at
105 C. The thermal bench's frequencies on the same extracted blocks give 544, 611 and 713 edges, so
the 105 C conversion alone was 6 % fast. The transient's 10 ns largest step is long beside the
2.4 ns reset pulse of fast mode at 105 C, and a rerun of that conversion with a 2 ns step counted 730.
top_tt's conversions now use 2 ns, but in the clean-clone CI run of d12c675 they counted 558, 614 and
730, and the row is still missed: the readings are 8.7 C high at -20 C and 8.5 C high at 105 C. This
time the 30 C conversion is the one about 2 % off the other two and the thermal bench. Each
conversion runs with device bypass, which already moved single frequencies by up to 0.7 % on the
schematic (Frequency jitter from device bypass), and on the extracted blocks one conversion in three
lands 2 to 6 % off.

Fix: the conversions now run with the mode-change bench's settings, gear integration with device
bypass at a reltol of 1e-5 (trtol and xtrtol at 1000), at a 10 ns largest step. Scratch runs of the
three conversion decks of that CI run, changed only in those settings, counted 546, 615 and 717 and
read -0.89 C at -20 C and +0.09 C at 105 C, in 24 to 26 minutes each with ten runs on the eight cores.
The same decks without bypass (trapezoidal, trtol 1, 10 ns) counted 543, 612 and 713 (-1.14 and
-0.21 C) but took 51 to 57 minutes each. In 14 us of precise mode at 105 C the period with bypass at
the default reltol spread from 656 to 669 ns, against 667.10 to 667.17 ns without bypass, at a 1 ns
gear step or a 10 ns trapezoidal one; over 81 us of fast mode without bypass the frequency was
2.96864 MHz, against 2.96977 MHz from the thermal bench. In the clean-clone CI run of ced5b93 the
conversions counted the same 546, 615 and 717, and the row is met.


A single stored count read 3.2 C high at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's long records (``make -j3 model-records``, model bench at tt, ss_cold and ff_hot on the
extracted core, start-up and mirror) first stored the one fast-mode count of the 30 C step and read
every count through the fixed curve. At ff_hot that reading was 3.18 C high at 86.5 C, outside the
+-3 C row. The ratio of the frequencies alone reads at most 2.14 C high there (the curve is the tt
one); the stored count was 693 against 693.8 edges a window, and a count can be one edge short of
f T, so the stored count alone moved every reading by up to 0.14 %, about 0.8 C near 105 C, and the
reading's own count added as much again. A second run of the same records, whose 30 C window fell at
another phase of the oscillator, stored 694 and read at most 2.54 C high, so the figure depends on
chance.

Fix: the calibration stores the mean of 16 counts at 30 C in each mode (4 ms in fast mode, 64 ms in
precise mode), whose windows fall at different phases of the oscillator. The model's records with that
mean read within -2.18 to 2.63 C at ff_hot in fast mode (Real-number model, Long records). The datasheet's
calibration procedure says so.


Mismatch samples and temperature sweeps took most of CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of 028397d did not finish within two hours on eight cores. Its run folders
showed 4 to 6 minutes for each of the 60 mismatch samples (two benches of 30), about 7 minutes for
each corner of the line-sensitivity sweep, and 17 to 19 minutes for each corner of the model bench.
One mismatch sample run again by itself, with signoff's start-up file, took 285 s: 0.9 s for the
operating point from the .nodeset at 30 C, then 135 s for the 11 points of the cold temperature sweep
and 96 s for the 16 points of the hot one. ngspice stepped gmin at most points of a temperature sweep
(60 notes in the sample's log), although each point starts next to its neighbour.

Fix: the mismatch benches take an operating point from the .nodeset at each of the seven temperatures
that their figures use (-20, -15, -10, 30, 95, 100 and 105 C); the same sample then took 36 s and
printed the same ratios, errors, injector shares and sense distances to the last digit. The
line-sensitivity bench takes operating points at 1.62, 1.8 and 1.98 V in place of a 37-point supply
sweep (30 s at tt, 0.01002 %/V against 0.01002 %/V from the sweep in that CI run). The model and
thermal benches take their fast-mode current from -20 (thermal: -25) to 105 C as one operating point
every 5 C. The model bench at tt then took 11.5 minutes and printed the same figures within 1 % of
the resolution (0.769 C/LSB against 0.776) and within 0.002 % of the frequency errors.


Whole-circuit transients took 35 to 40 minutes each
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the sweeps above were mended, the clean-clone CI run of f6344ca was stopped after 67 minutes on
eight cores: its seven whole-circuit transients then running (top at three corners, top_tt at three
temperatures, the power bench) had each run for 35 to 40 minutes of CPU, and the mode-change bench,
two more such transients under a 30-minute limit, had not started. Each transient evaluated about 1,100 kit transistors
at every time point, and 738 of them were the core's units: Magic extracts each unit of a drawn array
as a device of its own, and the core's groups are arrays of up to 48 units in parallel.

Fix: the benches of signoff/skotem.toml simulate each drawn block's extracted netlist with every group
of parallel units (same gate, body, W, L and pair of source and drain nets) merged into one instance
of m = mult = its count, whose drain and source areas and perimeters are the units' means, so that
the junctions are the units' sum (scripts/merge_parallel.py, run by make build; signoff matches each
netlist against its schematic). The core's 738 units are 124 instances, the start-up's 103 are 78 and
the mirror's 207 are 68. On copies of run folders of that CI run at tt: the line-sensitivity deck
took 3.4 s against 36 s and gave the same three currents within 1e-6; the top deck, 30 us at the
whole-circuit settings, took 58 s against 235 s, and its frequency over 40 periods read 2.1368 MHz
against 2.1353 MHz (0.07 %, within the spread of those settings' bypass); at tight settings without
bypass (gear, reltol 1e-4, trtol 7, 20 ns) it took 185 s against 552 s and read 2.12812 MHz against
2.12813 MHz. A mismatch draw gives a
merged group the spread of the mean of its units through mult, as the kit's models do for parallel
units; the mismatch benches still draw the schematic core unit by unit, and two samples with the
merged mirror and start-up read 0.774 and -0.058 C against 0.760 and -0.055 C with their units drawn
one by one.


A thermal transient's operating point failed with the merged netlists
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone CI run of 9ce388b, the first netlists with merged parallel units, the thermal
bench at tt could not find the operating point of its first oscillator transient (precise mode,
-20 C): gmin stepping and source stepping failed alike, the transient fallback is off on purpose,
and every later figure of that corner was lost, so the accuracy, slope and model-fit rows were not
measured there. The same operating point alone failed again in a copy of the run folder, and
converged with 1 fS from every node to ground (gshunt), a millionth of the least unit current per
volt.

Fix: the thermal bench keeps gshunt at 1e-15 in its transients (1e-12 in its operating points, as
before). Its rows then met at all three corners with the merged netlists (signoff sim, thermal):
accuracy -0.32 to 0.05 C at tt, -2.16 to 0.34 C at ss_cold and -1.27 to 1.38 C at ff_hot, against
-0.32 to 0.05, -2.15 to 0.32 and -1.23 to 1.39 C in the clean-clone CI run of ced5b93.
