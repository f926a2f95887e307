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
--------------------------------------------------------------------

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
