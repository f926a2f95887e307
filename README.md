# SKOTEM

SKOTEM is a MOSFET-only thermal sensor macro on SKY130 for the hot spots of accelerator tiles. A
regulated-cascode PTAT current core sets a unit current I_U, a cascoded mirror copies 8 I_U (fast mode)
or 4 I_U (precise mode) onto a cap_mim_m3_1 ramp, a two-stage comparator and a latched reset turn the
ramp into the clock osc_clk, and a SystemVerilog controller counts osc_clk edges in a window of 240 or
3984 cycles of the 1 MHz bench clock. The power manager divides each count by the count stored at 30 C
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

All figures are from the schematic (no block is drawn yet), from the report and run folders of a
`.ci/run` on a clean clone of commit c9d8ab4 (2538 s, SIGNOFF OPEN: 23 of 34 spec items passed, and
the 11 others are the model, logic-bench and flow rows listed in signoff/pending). The planted fault
was caught.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Line sensitivity (%/V) | +-1 | 0.010 | 0.011 | 0.009 | signoff run, linesens |
| RGC phase margin, least of both loops (deg) | >= 45 | 64.0 | 65.6 | 61.7 | signoff run, rgc_loop |
| Start-up on a ramp, worst of 1 us to 1 ms (us) | <= 200 | 106.2 | 139.9 | 75.5 | signoff run, startup |
| Start-up at a steady supply and after a dip (us) | <= 200 | 108.8 | 148.8 | 67.2 | signoff run, startup_hold |
| Settling to 0.1 % after core_ok (us) | <= 64 | 35.0 | 55.3 | 41.3 | signoff run, startup_hold |
| p of I_U(T) | | 0.725 | 0.711 | 0.741 | signoff run, thermal |
| Least local slope, fast / precise (kHz/C) | >= 4 / >= 2 | 5.46 / 2.82 | 4.66 / 2.43 | 6.24 / 3.28 | signoff run, thermal |
| Error after calibration (C) | +-3 | -0.04 to 0.18 | -2.76 to 0.32 | -1.29 to 1.40 | signoff run, thermal |
| Oscillator transients against the model (C) | +-0.5 | 0.18 | 0.25 | 0.05 | signoff run, thermal |
| Precise-mode frequency (MHz) | >= 0.65 | 1.336 | 1.045 | 1.784 | signoff run, osc_block |
| Reset pulse over the switch's time constant, least | >= 10 | 17.4 | 18.5 | 20.0 | signoff run, osc_block |
| Leakage onto the ramp (% of the precise current) | <= 0.05 | 0.0038 | 0.0038 | 0.024 | signoff run, osc_block |
| Mismatch, 3 sigma at -20 / 105 C (C) | +-4 | 2.68 / 2.43 | | | signoff run, mismatch, 30 samples |
| Start-up on a 1 us ramp, 30 mismatch samples (us) | <= 200 | 96.7 to 116.7 | | | signoff run, startup |
| Power, fast mode, logic included (uW) | <= 60 | 29.5 | | | signoff run, power |
| Count against osc_clk edges (LSB) | <= 1.5 | 0 (645 counts) | 1 (517) | 0 (857) | signoff run, top |
| Reading at -20 / 105 C, whole circuit (C) | +-4 | -0.44 / -1.31 (576, 648, 752 counts) | | | signoff run, top_tt |
| First fast count after a mode change (LSB) | +-1 | 0 (637 counts) | | | signoff run, mode_change |

The PTAT core holds 687 MOS units and 25,400 um2 of gate. Blank cells were not run for this table. The
model, logic bench and flow rows are not built yet. The crossing corners (slow and hot, fast and cold,
fast and hot at 1.62 V, the MIM capacitor high and low) were run outside CI and are in
doc/crossings.rst.

## Fresh machine

Run one whole-circuit conversion at typical (fast mode, -20, 30 and 105 C) and print the readings:

    make conversion

Pass the tests (unit tests, directed RTL tests, then `signoff run` on every configuration in signoff/):

    bash .ci/run

`make test` is the same test command without the tool checks and installs of `.ci/run`.

CI passed on c9d8ab4 in 2538 s on 8 cores (SIGNOFF OPEN). That is over its 30-minute aim, and the
case is listed in signoff/pending: nine whole-circuit transients (top at three corners, top_tt at three
temperatures, the two mode-change runs and the power bench) each ran for 13 to 26 minutes in that run,
side by side with the 30 mismatch samples and the other benches.

## Sign-off

The project needs `signoff`, the machine's sign-off command, on PATH. It judges every bench against the
rows of signoff/skotem.limits.toml at the corners tt, ss_cold and ff_hot (signoff/skotem.toml), and
checks each drawn block's DRC, LVS and extraction with one row on that block (signoff/ptat_core.toml,
startup.toml and out_mirror.toml, whose corners are in signoff/blocks.corners.toml). Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints. The tools it runs (ngspice, Magic, netgen, KLayout) must
be on PATH too.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file: ptat_core, startup, out_mirror, comparator, osc_reset |
| top/ | relax_osc, skotem_analog, the controller's cosimulation wrapper and its kit-cell netlist |
| layout/ | Magic scripts that draw ptat_core, startup and out_mirror with the PDK's device generators |
| rtl/ | skotem_ctrl.sv and its cosimulation wrapper |
| benches/ | ngspice decks of the sign-off benches and their measurement scripts |
| cal/ | fixed calibration curves, made by `make cal` |
| doc/ | PTAT core, oscillator, controller, layout, design review, design failures, layout pictures |
| tests/ | unit tests of the measurement and netlist scripts, directed RTL tests, planted faults |
| crossings/ | the crossing corners and the configuration for runs outside CI |

Targets: `make cells` types out the generated netlists, `make layout` draws the three blocks into
build/gds/ with Magic, `make layout-png` redraws the pictures in doc/ from that GDS with KLayout's Python
module (`make layout-png PYTHON_EXE=...`), `make cal` remakes the calibration curve,
`make rtl-test` runs the directed RTL tests, `make ctrl-cells` resynthesises the controller to kit cells,
and `make -j3 crossings` runs each block's shortest bench at the crossing corners outside CI (doc/crossings.rst).
