Design review
=============

The plan was reviewed before design work, again later for five further cases (C1 to C5), and once more
after the first whole circuit had landed (R11 to R21), and again after the drawn design had landed
(R22 to R28); C6 was found by the model's long records. Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it
with its status. Status names the signoff bench and whether it is met, listed in signoff/pending, or not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - I_U follows about n mu(T) T^2, so a long-channel nfet self-cascode may give I_U(105)/I_U(30) of
       only 1.02 to 1.06, far below the slope rows.
     - blocks slope, resolution, accuracy
     - DC temperature sweep of nfet and pfet self-cascodes before sizing the oscillator; nfet SC2 in one
       bin (W = L = 1 um) at a 2:1 ratio gives 1.385 at tt.
     - Sweep recorded in the PTAT core document. The thermal bench prints iu_ratio_105 and p at every
       corner.
   * - R2
     - PMOS-side RGC at 1.62 V, ss, -20 C puts the cascode gate below ground.
     - blocks phase margin, line sensitivity
     - Low-voltage PMOS cascode at about 0.2 V of V_SD, amplifier referenced to the other drain through
       a matched level shift (MPA, MPB), wide PMOS units in weak inversion.
     - Operating-point table at ss, 1.62 V, -20 C in the PTAT core document (every saturated device at
       least 99 mV above V_DS,sat); rgc_loop prints both loops at every corner, met.
   * - R3
     - Start-up reaches only pg; pc held up by its capacitance keeps the core off with the injector on.
     - blocks start-up
     - Stacked long-channel injectors pull pg and pc, released by the DC sense of b.
     - startup bench: ramps of 1 us to 1 ms, a dip from 1.8 to 0.9 V and a start from pg = pc = VDD,
       judged against the .nodeset operating point.
   * - R4
     - Resolution rows bind harder than the slope rows, and the end-to-end slope hides a smaller local
       slope.
     - risks resolution
     - Least local slope targets of 4.2 and 2.1 kHz/C; precise window of 3984 cycles.
     - thermal prints the least local slope per mode. The model bench computes each mode's LSB from the
       least slope of the model's frequency over 1 C steps from -20 to 105 C (rows resolution_fast and
       resolution_precise), at every corner.
   * - R5
     - Pair offsets referred to V_Y are amplified by SC2 and divided by p; the planned areas give tens of C.
     - blocks mismatch rows
     - Budget rewritten with every pair; areas to be set from the kit's Pelgrom coefficients.
     - mismatch bench, 30 samples at tt. Open: the first cut is far from the rows (pending).
   * - R6
     - The count crosses domains while the oscillator is slow, dead or stopping, and a partial window
       reads with valid.
     - risks logic bench
     - Asynchronous clear from clk_ref, echo of the enable, capture after the echo is low, 6-cycle
       time-out, core_ok fault code.
     - Directed Icarus tests (make rtl-test): dead, slow and stopping oscillator, core_ok falling, first
       window after reset. logic_tb on the real-number model: the same cases with counts checked against
       the model's frequency (row logic_bench), and the reset test (row logic_reset). top bench at every
       corner.
   * - R7
     - A mode change near the gate lets the old mode's count out; a glitch switches legs without abort.
     - minor
     - Controller owns the mode: mode_q at a window boundary, 8 cycles of settling, no count of a window
       in which the mode changed.
     - Directed Icarus tests: mode change near the gate's edge and a 0.4 us glitch. logic_tb: changes
       0.3 to 2.5 us around the opening and the close in both directions, seeded random offsets and
       glitches (row logic_bench). mode_change bench at tt (row mode_change) for the first fast count
       after a change.
   * - R8
     - Leakage into the ramp at ff, 1.98 V, 105 C amounts to 0.45 to 1.6 C in precise mode.
     - risks accuracy
     - Stacked reset switch, steering switches with small V_DS, injector stacks of long devices.
     - osc_block measures the ramp leakage at every corner (row osc_leak_pct): 0.024 % of the precise
       current at ff_hot, and 0.023 % at the ff_hot_low crossing (doc/crossings.rst). thermal at ff_hot.
   * - R9
     - f t_o drifts with temperature, and its drift costs accuracy.
     - risks accuracy
     - Reset of at least 10 time constants at ss, 1.62 V, 105 C; comparator near 13 uA.
     - thermal prints f t_o at -20, 30 and 105 C in both modes at every corner.
   * - R10
     - The controller as kit cells is too slow for a whole conversion in the power bench.
     - minor
     - 20 us stretch with the gate open. The run starts from the operating point, and the bench's
       netlist waits 1 cycle for the core instead of 64.
     - power bench at tt, met; CI wall time in the README.
   * - C1
     - A window that opens before the core has started delivers a partial count as a valid reading.
     - wrong readings
     - A nonzero count is delivered only if synchronised core_ok was high for a settling time before
       the gate opened and stayed high until it closed; otherwise the fault code.
     - Directed Icarus test of a late core start and of a supply dip.
   * - C2
     - Each thermal corner calibrates and reads at one supply, so supply drift of the current and of
       f t_o cancels and is never judged.
     - risks accuracy
     - Calibrate at 1.8 V and read at 1.62 and 1.98 V; add a supply item to the error budget.
     - thermal calibrates at 30 C and 1.8 V and reads at the corner's supply, and at 1.62 V as well at
       ff_hot; the supply term is a column of the error budget in doc/oscillator.rst. Row accuracy.
   * - C3
     - Switching mirror legs at their gates disturbs pg for longer than the 8-cycle wait.
     - risks accuracy after a mode change
     - Every leg keeps its current and is steered below its cascode, to the ramp or to a dump load.
     - out_mirror is built that way. mode_change bench at tt: the first fast count after a change
       against a steady fast count (row mode_change, within 1 LSB). Its checks have known-answer tests
       (tests/test_mode_change_checks.py).
   * - C4
     - The function row passes with a dead oscillator or a counter that never sees the gate.
     - blocks the function row's meaning
     - The figure is the magnitude of count minus the osc_clk edges counted by the bench in the gate,
       and a missing valid, a zero count, an implausible edge count or window reads as 1e6.
     - top bench at every corner.
   * - C5
     - The start-up bench never puts the core in its zero-current state.
     - risks start-up
     - A run at constant supply that starts from pg = pc = VDD and b = 0, held to the same 200 us.
     - startup_hold bench, copy b, at every corner (row startup_hold, 200 us).
   * - C6
     - The calibration stores one count at 30 C, which can be an edge short of f T, so every reading
       moves by up to 0.14 % (about 0.8 C near 105 C in fast mode) on top of the curve's error.
     - risks accuracy in fast mode
     - The calibration stores the mean of 16 counts at 30 C in each mode (datasheet, Calibration).
     - model records (``make -j3 model-records``, outside CI): one stored count read up to 3.18 C at
       ff_hot in fast mode in one run and 2.54 C in another; the mean of 16 reads within -2.18 to
       2.63 C, every corner within +-3 C. Recorded in the Real-number model document.
   * - R11
     - 30 mismatch samples spread I_U(105)/I_U(30) from 1.12 to 2.71, because SC2 is built of 1 um2
       units and every pair that sets V_X or V_Y costs 7 to 10 C per mV.
     - blocks mismatch rows
     - Every matched group sized for a 3-sigma root sum of about 3 C, with a budget per group.
     - mismatch bench, 30 samples at tt, and the sensitivity runs of doc/ptat_core.rst.
   * - R12
     - The slope comes from the W = L = 1 um bin, whose I_SQ(T) moves with process, so the shape
       misses by up to 1.8 C at ss and ff.
     - blocks accuracy
     - SC1 in the W = 40 um, L = 10 um bin for a nearly PTAT V_X, SC2 of W = 5 um, L = 1 um units in
       series strings, p of about 0.73.
     - thermal at every corner: error within 3 C at tt, ss_cold and ff_hot with p of 0.711 to 0.741.
   * - R13
     - core_ok from the voltage of b reads high at 0.73 V of supply and through a dip that leaves 9 %
       of the current, and the injector never acts.
     - wrong readings
     - core_ok as a supply floor AND two path tests of the core; a start-up case that needs the
       injector.
     - startup and startup_hold read 1e6 when core_ok is high under half the current; copy e needs
       the injector. core_ok also needs d2 on b and x not above y (doc/startup.rst).
   * - R14
     - Two mismatch samples sit in an injector-held state, and the mismatch bench does not look.
     - blocks mismatch rows
     - Injector release with margin at every temperature.
     - mismatch bench: rows mismatch_injector_off and mismatch_sense_rail in every sample;
       startup_mismatch runs the 1 us ramp in every sample.
   * - R15
     - The thermal bench prints one t_o for both modes, and osc_block is not a sign-off bench.
     - risks accuracy
     - t_o measured in each mode; osc_block biased from the macro's own mirror leg.
     - thermal prints t_o per mode at every corner; osc_block in signoff/skotem.toml at every corner.
   * - R16
     - Between -20, 30 and 105 C the accuracy comes from an interpolated overhead that no run checks.
     - risks accuracy
     - Oscillator transients at intermediate temperatures in both modes, read through the curve.
     - thermal transients at 0 and 70 C in both modes, row osc_model_fit. With a 1 ns step met at tt,
       ff_hot and the ss_hot crossing (0.18, 0.05 and 0.25 C); at 2 ns ff_hot read 0.64 C.
   * - R17
     - The offset rule counted vth0 alone and left out voff and the PMOS legs.
     - blocks mismatch rows
     - Rule corrected; V_X, G and p chosen before the areas.
     - Budget with vth0 and voff in doc/ptat_core.rst; the mismatch bench varies vth0 only, as the
       kit's sampling does.
   * - R18
     - Large matched devices put tens of pF on b, d2 and pg, which slows start-up and the NMOS loop.
     - blocks start-up, phase margin
     - Injector sized for the larger gates; MN8 a current-scaled replica.
     - startup, startup_hold and rgc_loop at every corner and at the crossings.
   * - R19
     - Precise mode at ss, 1.62 V, -20 C falls under the controller's 0.5 MHz floor once p is lower.
     - blocks precise mode at ss_cold
     - Ramp current and capacitor set for at least 0.65 MHz there.
     - osc_block row osc_precise_mhz (0.65 MHz) at every corner.
   * - R20
     - core_ok from a copy of I_U against a sink cannot see a dip, and a window opens while the core is
       3 % high.
     - wrong readings
     - core_ok = supply floor AND agreement of two paths; the controller waits the measured settling to
       0.1 %.
     - row startup_settle (64 us) on startup_hold at every corner.
   * - R21
     - After layout, rgc_loop's probe copy no longer matches the cell and mismatch runs on the
       extracted core.
     - blocks phase margin after layout
     - Probe typed from the extracted netlist by scripts/gen_rgc_probe.py (make build); mismatch on
       ptat_core_schematic, a renamed copy of the schematic core.
     - rgc_loop at every corner on the extracted core, with its check of the probe copy against the
       cell; mismatch, 30 samples.
   * - R22
     - signoff's mismatch draw varies vth0 alone, but the core's PMOS units and forcing pair run in weak
       inversion, where the kit's subthreshold mismatch set also varies voff. With those slopes the
       drawn core read 6.55 C of 3 sigma at -20 C and 6.25 C at 105 C; precise mode was not judged.
     - blocks the mismatch rows on the kit's weak-inversion data
     - A second mismatch bench on the subthreshold set, both modes; groups re-sized from a budget on
       that set (doc/ptat_core.rst, Mismatch on the subthreshold set).
     - mismatch_subvt, 30 samples at tt, both modes, six project rows. Built; the four error rows are
       listed in signoff/pending: the drawn core read -6.56 / 6.24 C in fast mode and -6.58 / 6.33 C in
       precise mode (clean-clone CI run of 9ce388b). Attempt 1 (stacked feeds and SC1 bottom, 16-unit
       pair) read -3.15 / 3.28 C on the schematic and is not yet drawn.
   * - R23
     - core_ok's test of x over y tripped at n U_T ln 1.25 with a W 2, L 4 pair whose offset was about
       4 mV on the subthreshold set, so some parts would hold core_ok low in the cold.
     - blocks start-up and every reading in the cold for a share of parts
     - Pair of W 5, L 12 units with W 8, L 8 loads and a three-unit tail; d2_low's loads W 2, L 8;
       psense's reference share at L = 8 (doc/startup.rst). About 4 sigma or more at -20 C on the
       subthreshold set in the cell's own Monte Carlo.
     - mismatch_subvt_sense_rail and mismatch_subvt_injector_off in every sample at -20, 30 and 105 C;
       startup and startup_hold at every corner. In the clean-clone CI run of 9ce388b the sense nodes
       sat within 0.049 V of their rails in every sample on the subthreshold set (0.115 V before) and
       0.044 V on signoff's draw, met; the injector read 0.08 to 0.13 % at -20 C in two samples on the
       subthreshold set and one on signoff's draw, each at a point taken again in a transient after
       its operating point left the rails, listed in signoff/pending; startup met (worst 147 us at ss_cold,
       172 us in the mismatch samples at tt), and so did startup_hold (155 us at ss_cold).
   * - R24
     - No bench drives trim above code 0; at code 3 the thermal bench, read through the one typical
       curve, gave -0.71 C at tt and -3.20 C at ss_cold.
     - blocks accuracy for every part whose trim pins are used
     - Not built yet: each code through its own curve, or f t_o made independent of the code.
     - Listed in signoff/pending (trim-codes).
   * - R25
     - A change from precise to fast mode waits out the open precise window (4241 us in Icarus).
     - blocks fast mode's purpose
     - Not built yet: a caught mode change closes and drops the open window.
     - Listed in signoff/pending (mode-change-latency).
   * - R26
     - CI took 3634 s on 8 cores, about 350 core-minutes, and more with the model, flow and
       subthreshold benches; CI may run on 2 cores within 2 hours.
     - blocks landing within the CI limit on a small machine
     - Mismatch, line-sensitivity, model and thermal benches take operating points in place of
       temperature and supply sweeps that stepped gmin at most points (doc/failures.rst); sign-off
       runs on every core of the machine; the extracted blocks are simulated with their parallel units
       merged into one instance a group; the mode change's row comes first among the project's rows.
     - CI wall time in the README; listed in signoff/pending (ci-time) until it is within 30 minutes on
       8 cores and 100 on 2. The clean-clone CI run of 9ce388b, the first with merged parallel units
       (scripts/merge_parallel.py), took 2699 s on 8 cores; no run on 2 cores has been measured. Its
       longest bench was power (32 minutes); a copy of its deck read the mean power over the first 13,
       27, 40 and 54 periods as 29.977, 29.983, 29.995 and 30.004 uW, so a stretch of 13 periods would
       hold within 0.1 %; the stretch is not yet shortened.
   * - R27
     - The whole-circuit decks count more edges than the thermal bench's frequencies give (+0.57, +0.36
       and +1.14 % at tt, ss_cold and ff_hot in the clean-clone run of 66c84dd), which does not cancel
       in the ratio.
     - risks every whole-circuit reading away from tt
     - Not built yet. Measured at tt and 30 C on scratch copies of the top deck of the CI run of
       028397d, 30 us each, frequency over osc_clk's rises 10 to 50: gear without bypass at reltol
       1e-3 and a 1 ns step, at 1e-4 and 2 ns, and at 1e-4 with trtol 7 and 20 ns agree within 0.01 %.
       The whole-circuit settings (bypass at reltol 1e-5) read 0.34 % higher in 235 s; bypass at reltol
       1e-4 read 0.05 % higher (10 ns) and 0.10 % lower (50 ns) in 380 s; gear at 1e-3 with trtol 7
       without bypass 0.11 % higher in 329 s; bypass at 1e-3 read 1.2 to 1.3 % higher and the
       trapezoidal rule without bypass 1.6 % higher. With the blocks' parallel units merged
       (scripts/merge_parallel.py) the whole-circuit settings took 58 s, bypass at reltol 1e-4 and
       10 ns 129 s (0.06 % high), and the tight settings 185 s (2.12812 against 2.12813 MHz).
     - Listed in signoff/pending (whole-circuit-agreement).
   * - R28
     - The skewed corners are not among the three corners: the thermal bench at fs, calibrated at 1.8 V
       and read at 1.62 V from a 1.98 V lot, read -3.59 C near 95 C in fast mode.
     - risks accuracy for a skewed lot
     - Not built yet: sf and fs at both supply ends join the crossings.
     - Listed in signoff/pending (skewed-corners).
