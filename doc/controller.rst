Conversion controller
=====================

The controller (``rtl/skotem_ctrl.sv``, module ``skotem_ctrl``) turns the
oscillator into a temperature reading. It opens a gate for a fixed number of
``clk_ref`` cycles, counts the rising edges of ``osc_clk`` while the gate is
open and delivers the count with a one-cycle ``valid`` pulse. It also selects
the mirror ratio of the analog core through ``mode_q`` and replaces the count
with the fault code 0 whenever the reading cannot be trusted.

The design has two clock domains. The sequencer, the synchronisers and the
output registers run on ``clk_ref`` (1 MHz). The edge counter and the two-flop
synchroniser of the gate run on ``osc_clk``. No multi-bit value crosses between
the domains while it can change.

Ports
-----

============ ========= ======================================================
Port         Direction Description
============ ========= ======================================================
clk_ref      in        Reference clock, 1 MHz
rst_n        in        Asynchronous reset, active low
mode         in        Requested mode, 1 selects fast, 0 precise
core_ok      in        Analog core started, asynchronous
osc_clk      in        Oscillator output
mode_q       out       Mode applied to the mirror legs, 1 is fast
count[15:0]  out       Edge count of the last delivered window, 0 is the fault code
count_mode   out       Mode of the window that ``count`` belongs to
valid        out       High for one ``clk_ref`` cycle when ``count`` is new
============ ========= ======================================================

All outputs are registered on ``clk_ref``. ``count`` and ``count_mode`` change
only on the edge that raises ``valid`` and hold their value until the next
delivery.

Parameters
----------

================= ======= ===================================================
Parameter         Default Description
================= ======= ===================================================
WINDOW_FAST       240     Gate length in fast mode, ``clk_ref`` cycles
WINDOW_PRECISE    3984    Gate length in precise mode, ``clk_ref`` cycles
MODE_SETTLE       8       Cycles from a ``mode_q`` change to the next gate
CORE_SETTLE       64      Cycles ``core_ok`` must be high before the gate opens
ECHO_TIMEOUT      6       Cycles after the close within which the echo must fall
MIN_COUNT_FAST    120     Lowest count accepted in fast mode
MIN_COUNT_PRECISE 1992    Lowest count accepted in precise mode
================= ======= ===================================================

The count floors are half the window length, which is an oscillator frequency
of 0.5 MHz.

Conversion
----------

A conversion has three phases.

Idle
   The edge counter is held cleared asynchronously from the ``clk_ref`` side.
   The clear is released one cycle before the gate opens, while the gate is
   still low, so every ``osc_clk`` flop that it releases already has its reset
   value at its input.

Window
   The gate is high for exactly ``WINDOW_FAST`` or ``WINDOW_PRECISE`` cycles.
   It reaches the ``osc_clk`` domain through two ``osc_clk`` flops, and the
   output of the second flop enables the counter. The enable is returned to
   the ``clk_ref`` domain through two ``clk_ref`` flops (the echo).

Drain
   After the gate closes the sequencer waits for the echo to fall. A low echo
   means that the enable has fallen and the counter is static, so the count
   is registered then. The result is delivered no earlier than the third
   cycle after the close and no later than the seventh.

With a 1.9 MHz oscillator the enable falls within two oscillator periods of
the close, and the result is delivered on the third or fourth cycle after it.
The next gate opens three cycles after ``valid``. A fast-mode conversion then
takes 246 or 247 cycles. The count equals the number of ``osc_clk`` rising
edges in one window within one edge, for example 456 for 1.9 MHz over 240 us.

After reset the gate first opens 69 cycles after ``rst_n`` is released
(two cycles of reset synchroniser, then ``CORE_SETTLE`` + 3 cycles), or 8
cycles later when the mode has to change from its reset value. With ``mode``
high the first result arrives about 320 us after the release.

``CORE_SETTLE`` is 64 cycles because the PTAT core's current settles with a
time constant of about 10 us at -20 C after ``core_ok`` rises (its self-biased
loop gain is close to one at the operating point). In a schematic transient of the
whole macro at tt and -20 C, the ramp current was still 3.4 % above its
settled value 38 us after a 1 us supply ramp, so a window opened 8 cycles
after ``core_ok`` would read high.

Fault code
----------

A window is delivered with ``count`` = 0 if any of the following holds.

* The synchronised ``core_ok`` was not high for ``CORE_SETTLE`` cycles before
  the gate opened.
* ``core_ok`` was low at any time between the opening of the gate and the
  capture of the count.
* The echo was never high while the gate was open (no ``osc_clk`` edges
  reached the counter).
* The echo was still high ``ECHO_TIMEOUT`` cycles after the close.
* The count is below the floor for the mode (oscillator slower than 0.5 MHz).

The time-out catches an oscillator that stopped during the window, because
the enable can then no longer fall. It also fires when two oscillator periods
exceed about five cycles, but whether a given slow oscillator times out
depends on its phase, so the frequency limit is set by the count floor alone.

The ``core_ok`` synchroniser is cleared directly by a low ``core_ok``, so a
dip shorter than one ``clk_ref`` period is still seen. Because of the settle
rule, the window in which the core starts gives the fault code even if the
oscillator ran for most of it. This covers the start-up case in which the
core comes up while the first window is already open, and the window that
follows a supply dip.

Note that a count of exactly 0 is never a reading, because it is below every
floor.

Mode hand-over
--------------

The ``mode`` pin is sampled by two ``clk_ref`` flops. ``mode_q`` is updated
only at a window boundary, and only when the last two synchronised samples
agree, so a pulse shorter than one ``clk_ref`` period does not reach the
mirror legs. After every change of ``mode_q`` the gate stays closed for
``MODE_SETTLE`` cycles to let the mirror settle.

A window in which ``mode`` differs from ``mode_q`` at any time while the gate
is open is never delivered, and no ``valid`` pulse is given for it. The
comparison sets a flag asynchronously, so a glitch between two ``clk_ref``
edges is caught as well. A change after the gate has closed does not affect
the window that just ended. It is applied at the next boundary, and the
following window runs in the new mode.

Reset
-----

``rst_n`` clears every ``clk_ref`` register and the counter at once and is
released through a two-flop synchroniser. ``mode_q``, ``count``,
``count_mode`` and ``valid`` are 0 during reset and stay known afterwards. A
reset during a window drops that window.

Verification
------------

The directed tests are in ``tests/rtl`` and share the testbench
``ctrl_bench.sv``. The testbench models the oscillator (halved in precise
mode, stopped while ``core_ok`` is low), counts the ``osc_clk`` edges in every
window itself and checks on every delivery that the count matches within one
edge, that ``valid`` lasts one cycle, that ``count_mode`` is the mode of the
window, that the gate length is exact, that no gate opens within 8 cycles of
a ``mode_q`` change and that no output is ever X after reset.

================= ============================================================
Test              Scenario
================= ============================================================
test_normal       456 in fast and 3785 in precise mode at 1.9 MHz, 714 at
                  2.97 MHz, back-to-back windows
test_first_window First window after reset in both modes, outputs during
                  reset, reset in the middle of a window
test_dead_osc     Oscillator stopped low and high in both modes, mode change
                  with a dead oscillator, restart
test_slow_osc     0.3 and 0.45 MHz give the fault code, 0.55 MHz converts, in
                  both modes
test_osc_stop     Oscillator stopping mid-window and just before the close
test_core_fall    ``core_ok`` dips in a window, near its start and close, a
                  0.3 us dip, a dip between windows, a supply dip across two
                  windows, ``core_ok`` held low
test_core_late    Core starting before, at and during the first window,
                  including 150 us after the reset release
test_mode_change  Mode changes 2.5 and 0.3 us before and after the close and
                  0.3 us around the opening
test_mode_glitch  0.4 us glitches on ``mode`` inside a window, across the
                  close and in the gap between windows
================= ============================================================

Run them from the project root with::

   make -f mk/rtl.mk rtl-test

Each test prints ``PASS`` or ``FAIL`` lines. The target fails if any test
fails, and the logs are left in ``build/rtl``.

Transistor-level views
----------------------

``top/ctrl_cosim.spice`` contains the subcircuit ``ctrl_cosim`` with the pins
``vdd vss clk_ref rst_n mode core_ok osc_clk mode_q count_mode valid count0``
to ``count15``. It runs the RTL in Icarus Verilog through the ngspice
``d_cosim`` model, using the wrapper ``rtl/skotem_ctrl_cosim.sv`` that packs
the inputs and outputs into one vector each. Every pin passes through a kit
buffer (``sky130_fd_sc_hd__buf_1``) powered from ``vdd`` and ``vss``. The
input bridges switch at half the supply and the output bridges drive the
buffers from rail to rail at any supply voltage. The compiled model
``build/rtl/skotem_ctrl_cosim.vvp`` must exist before a deck that uses the
subcircuit is run::

   make -f mk/rtl.mk ctrl-vvp

The model is compiled with ``CORE_SETTLE`` = 8 and the kit-cell netlist below
with ``CORE_SETTLE`` = 1. The whole-circuit benches start with the core at its
operating point, where the 64-cycle wait only adds simulated time.

``benches/ctrl_cosim_check.sp`` runs one fast-mode conversion at 1.8 V with a
1.9 MHz ``osc_clk`` and prints the count read from the analog pins. The
following target builds the model, adds the models and kit cells to a copy of
the bench and runs it::

   make -f mk/rtl.mk ctrl-cosim-check

``top/skotem_ctrl_cells.spice`` is the controller synthesised to
``sky130_fd_sc_hd`` cells, with the same pin order and the subcircuit name
``skotem_ctrl_cells``. It is generated by Yosys (``scripts/synth_ctrl.tcl``)
and ``scripts/netlist_to_spice.py``, which connects the cell supply pins to
``vdd`` and ``vss``::

   make -f mk/rtl.mk ctrl-cells

The netlist has no clock tree. ``clk_ref`` is therefore distributed by one
``clkbuf_16`` and ``osc_clk`` by one ``clkbuf_8``. Without them an external
``inv_1`` gives a clock edge of about 1.3 ns at the flops, and the sequencer
timer was seen to miscount in a SPICE run, a hold failure between flops that
sample at different points of the slow edge. The same directed tests run on the Yosys netlist with the kit's
functional cell models (zero delay, without the two clock buffers)::

   make -f mk/rtl.mk ctrl-cells-test

Logic bench on the model
------------------------

``tests/logic/logic_tb.sv`` runs the controller inside the real-number model (``skotem_model``, see the
model document) with the synthetic parameters of ``tests/cases/model/params_synthetic.txt`` (about
2.5 MHz in fast and 1.25 MHz in precise mode at 30 C). It integrates the model's ``f_hz`` over every
open gate and checks each delivery against it within one edge, together with the gate length, the
settling after a ``mode_q`` change, the delivery three to seven cycles after the close, the width of
``valid`` and the mode of the count. Each failed check is listed and counted.

=============================  ===============================================================
Case                           Expected
=============================  ===============================================================
-20 to 105 C, both modes,      every count within one edge of f_hz x window, trim codes 0 to 3
trim codes 0 to 3              in fast mode
Mode changes 0.3 to 2.5 us     the spoiled window is never delivered, the next delivery is in
around the opening and the     the new mode and correct
close, both directions, and
seeded random offsets
0.4 us mode glitches           the window is dropped
Dead oscillator, 0.3 MHz,      fault code 0 with ``valid``, normal counts after recovery
stop mid-window and 0.5 us
before the close
``core_ok`` low in a window,   fault code 0, no reading from a window that opens within
0.3 us dips, 400 us low        ``CORE_SETTLE`` cycles of its return, readings after that
=============================  ===============================================================

``tests/logic/reset_tb.sv`` asserts ``rst_n`` before the first ``clk_ref`` edge, in idle, in a window
and in the drain, in both modes, with ``mode`` and ``core_ok`` in both states and unknown, and counts
every output bit that is X or Z after reset is asserted or released.

``benches/logic_tb.sh`` compiles both from source and prints ``failures`` and ``unknown_outputs``, the
figures of the sign-off bench ``logic_tb``. Both must be 0. ``make logic-tb`` runs the same script.
Together they take about 3 s. The planted fault ``tests/faults/count_before_echo.patch`` registers the
count when the gate closes, before the echo is low, and the bench reports a failure for every reading
of that copy (158 in a run of the patched copy).

Layout flow
-----------

``scripts/flow.sh`` takes the RTL through the stock OpenROAD flow for sky130hd (``flow/config.mk``,
``make flow``) to a routed and filled layout in build/flow, and then times the final database once
per corner with one Liberty file loaded, a 5 % derate on cells and nets and the parasitics extracted
by OpenRCX. It prints ``route_violations`` and, for the slow (ss, 100 C, 1.60 V) and then the fast
(ff, -40 C, 1.95 V) corner, ``setup_slack_ns`` and ``hold_slack_ns``, the figures of the sign-off bench
``flow``.

``clk_ref`` is constrained at 1000 ns and ``osc_clk`` at 200 ns, and the two are asynchronous clock
groups, because every signal between them passes a two-flop synchroniser or is read only while it is
static. The inputs ``rst_n``, ``mode`` and ``core_ok`` have no hold or removal check for the same
reason. A ``conb_1`` tie cell keeps one site clear on each side, because next to some cells it breaks
the npc.2 rule in the GDS.
