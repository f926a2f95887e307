# SKOTEM

SKOTEM is a MOSFET-only thermal sensor macro on SKY130 for the hot spots of accelerator tiles. A
regulated-cascode PTAT current core sets a unit current I_U, a cascoded mirror copies 64 / 24 I_U (fast
mode) or 32 / 24 I_U (precise mode) onto a cap_mim_m3_1 ramp, a two-stage comparator and a latched reset turn the
ramp into the clock osc_clk, and a SystemVerilog controller counts osc_clk edges in a window of 240 or
3984 cycles of the 1 MHz bench clock. The power manager divides each count by the count stored at 30 C (the mean of 16)
and maps the ratio through one fixed curve per mode (cal/thermal_tt.csv).

```
 startup ◄─b── ptat_core ──pg,pc──► out_mirror ──iout──► ramp ──┬── cap_mim_m3_1 ── VSS
  │ └─pg,pc──►                        ▲ mode_q, trim[1:0]         ├── comparator (inp) ◄── VREF (inn)
  │ core_ok                           └── ibias ──► comparator   └── osc_reset (switch)
  └──────────────────────┐                                              │ osc_clk
                         └──► skotem_ctrl ◄── clk_ref, rst_n, mode      │
                                 │   ▲ ─────────────────────────────────┘
                                 │   └─► mode_q
                                 └─► count[15:0], count_mode, valid
```

## Results

The figures are from the report and run folders of a `.ci/run` on a clean clone of commit 1d68dd4
(3143 s on 8 cores, "6 passed, 0 failed"; SIGNOFF OPEN on signoff/skotem.toml: 34 of 40 spec items
passed, SIGNOFF PASS on the three drawn blocks' configurations). The PTAT core, the start-up and the
output mirror are simulated from their extracted layouts (C only), each group of parallel units merged
into one instance (scripts/merge_parallel.py); the comparator, the reset switch and the kit cells from
their netlists; the mismatch rows use a renamed copy of the schematic core. The six items that did not
pass are listed in signoff/pending: the four error rows on the kit's subthreshold mismatch set and the
injector rows of both mismatch benches. All three planted faults of skotem.toml and the one of
out_mirror.toml were caught. The datasheet (doc/datasheet.rst) gives every row at every corner.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Line sensitivity (%/V) | +-1 | 0.010 | 0.011 | 0.009 | signoff run, linesens |
| RGC phase margin, least of both loops (deg) | >= 45 | 60.4 | 62.2 | 58.2 | signoff run, rgc_loop |
| Start-up on a ramp, worst of 1 us to 1 ms (us) | <= 200 | 127.8 | 147.2 | 118.1 | signoff run, startup |
| Start-up at a steady supply and after a dip (us) | <= 200 | 111.6 | 155.0 | 73.3 | signoff run, startup_hold |
| Settling to 0.1 % after core_ok, at a steady supply and after a dip (us) | <= 64 | 43.9 | 51.2 | 43.3 | signoff run, startup_hold |
| Least local slope, fast / precise (kHz/C) | >= 4 / >= 2 | 5.31 / 2.71 | 4.58 / 2.35 | 6.12 / 3.14 | signoff run, thermal |
| Error after calibration (C) | +-3 | -0.32 to 0.05 | -2.16 to 0.34 | -1.27 to 1.38 | signoff run, thermal |
| Oscillator transients against the model (C) | +-0.5 | -0.33 | -0.21 | -0.27 | signoff run, thermal |
| Precise-mode frequency (MHz) | >= 0.65 | 1.283 | 1.008 | 1.705 | signoff run, osc_block |
| Reset pulse over the switch's time constant, least | >= 10 | 18.6 | 17.9 | 17.8 | signoff run, osc_block |
| Leakage onto the ramp (% of the precise current) | <= 0.05 | 0.0038 | 0.0038 | 0.024 | signoff run, osc_block |
| Mismatch, 3 sigma at -20 / 105 C (C) | +-4 | -2.67 / 2.57 | | | signoff run, mismatch, 30 samples |
| Mismatch on the kit's subthreshold set, fast / precise, 3 sigma at -20 C (C) | +-4 | -6.56 / -6.58 (not met) | | | signoff run, mismatch_subvt, 30 samples |
| Start-up on a 1 us ramp, 30 mismatch samples (us) | <= 200 | 103.6 to 171.9 | | | signoff run, startup |
| Power, fast mode, logic included (uW) | <= 60 | 30.0 | | | signoff run, power |
| Count against osc_clk edges (LSB) | <= 1.5 | 0 (615 counts) | 0 (482) | 0 (820) | signoff run, top |
| Reading at -20 / 105 C, whole circuit (C) | +-4 | -0.89 / 0.09 (546, 615, 717 counts) | | | signoff run, top_tt |
| First fast count after a mode change (LSB) | +-1 | 0 | | | signoff run, mode_change |
| Model: LSB fast / precise (C) | <= 1 / <= 0.125 | 0.77 / 0.091 | 0.90 / 0.106 | 0.67 / 0.079 | signoff run, model |
| Model: conversion fast (us) / precise (ms) | <= 250 / <= 4 | 246 / 3.991 | 246 / 3.991 | 246 / 3.991 | signoff run, model |
| Model against transistors, frequency (%) | +-3 | -0.20 to 0.27 | -0.15 to 0.22 | -0.33 to 0.12 | signoff run, model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | signoff run, logic_tb |
| Controller flow: route violations, setup / hold slack slow, fast (ns) | 0, >= 0 | 0; 192.57 / 0.284, 197.58 / 0.097 | | | signoff run, flow |
| Fast-to-precise current ratio of the drawn mirror | 1.990 to 2.010 | 2.000 | 2.000 | 2.000 | signoff run of out_mirror.toml |
| Start-up through the drawn start-up block (us) | <= 200 | 114.3 | 140.9 | 109.5 | signoff run of startup.toml, worst |
| Line sensitivity of the drawn core (%/V) | +-1 | 0.010 | 0.011 | 0.009 | signoff run of ptat_core.toml |

The drawn core covers 65,445 um2, the start-up 43,073 um2 and the output mirror 17,476 um2. The
controller, through the stock OpenROAD flow (bench flow), is 451 kit cells of 4,370 um2 in a core of
9,240 um2; the flow took 219 s in that CI run, beside the other benches on 8 cores. Blank cells were
not run. The crossing corners (slow and hot, fast and cold, fast and hot at 1.62 V, the MIM capacitor
high and low) were run outside CI with the extracted blocks of an earlier design, before the start-up
was re-sized and before the merged netlists, and every row was met there (doc/crossings.rst).

## Fresh machine

Convert through the real-number model at the three corners, -20, 30 and 105 C in both modes, and print
each count and its reading after calibration at 30 C (a few seconds; needs Icarus Verilog):

    make conversion

Pass the tests (unit tests, directed RTL tests, then `signoff run` on every configuration in signoff/):

    bash .ci/run

`make test` is the same test command without the tool checks and installs of `.ci/run`. The model's
parameter files in model/params/ are copies of the model bench's parameter files from a sign-off run,
and `make -j3 model-params` makes them again (about 12 minutes a corner). `make conversion-transistor`
runs the three whole-circuit fast-mode conversions at typical instead (-20, 30 and 105 C side by side,
about half an hour on three cores) and prints their readings.

CI ran on 1d68dd4 in 3143 s on 8 cores and passed. The longest benches were power (about 32 minutes,
the controller as kit cells), the mode change's two transients side by side (13 minutes) and each
whole-circuit conversion of top and top_tt (12 to 15 minutes). CI time is listed in signoff/pending
until it is within 30 minutes on 8 cores and 100 minutes on 2; no run on 2 cores has been measured.

## Sign-off

The project needs `signoff`, the machine's sign-off command, on PATH. It judges every bench against the
rows of signoff/skotem.limits.toml at the corners tt, ss_cold and ff_hot (signoff/skotem.toml), and
checks each drawn block's DRC, LVS and extraction with one row on that block (signoff/ptat_core.toml,
startup.toml and out_mirror.toml, whose corners are in signoff/blocks.corners.toml). Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints. The tools it runs (ngspice, Magic, netgen, KLayout) must
be on PATH too, and so must those of the project's command benches: Icarus Verilog for the model
(bench model) and the logic bench (logic_tb), and OpenROAD with Yosys for the controller's flow (bench
flow, the stock flow in $FLOW_HOME).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file: ptat_core, startup, out_mirror, comparator, osc_reset |
| top/ | relax_osc, skotem_analog, the controller's cosimulation wrapper and its kit-cell netlist |
| model/ | the SystemVerilog real-number model of the macro and its temperature sweep |
| flow/ | the controller's OpenROAD flow settings, constraints and hooks (scripts/flow.sh runs them) |
| layout/ | Magic scripts that draw ptat_core, startup and out_mirror with the PDK's device generators |
| rtl/ | skotem_ctrl.sv and its cosimulation wrapper |
| benches/ | ngspice decks of the sign-off benches and their measurement scripts |
| cal/ | fixed calibration curves, made by `make cal` |
| doc/ | datasheet, PTAT core, oscillator, controller, model, layout, design review, design failures, pictures |
| tests/ | unit tests of the measurement and netlist scripts, directed RTL tests, the logic bench and reset test on the model (tests/logic/), planted faults |
| crossings/ | the crossing corners and the configuration for runs outside CI |

Targets: `make cells` types out the generated netlists, `make layout` draws the three blocks into
build/gds/ with Magic, `make layout-png` redraws the pictures in doc/ from that GDS with KLayout's Python
module (`make layout-png PYTHON_EXE=...`), `make cal` remakes the calibration curve,
`make rtl-test` runs the directed RTL tests, `make ctrl-cells` resynthesises the controller to kit cells,
`make logic-tb` runs the logic bench and reset test on the model, `make flow` takes the controller through
OpenROAD into build/flow, `make -j3 model-records` writes the model's long records at every corner
(doc/model.rst), and `make -j3 crossings` runs each block's shortest bench at the crossing corners outside
CI (doc/crossings.rst). After a sign-off run, `make datasheet-plots` draws the datasheet's curves from its
run folders and `make datasheet-table RUN_NAME=...` types out its table of rows (SIGNOFF_RUNS names another run's build/signoff). The plots need
matplotlib (`python3 -m pip install matplotlib`), which CI does not use.
