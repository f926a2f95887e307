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

All figures are from the schematic (no block is drawn yet), from `signoff run signoff/skotem.toml` in
CI on a clean clone. Rows that are not met are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Line sensitivity (%/V) | +-1 | 0.165 | 0.172 | 0.158 | signoff run, linesens |
| RGC phase margin, NMOS / PMOS loop (deg) | >= 45 | 78.8 / 68.3 | 83.7 / 71.3 | 72.5 / 65.5 | signoff run, rgc_loop |
| Start-up, worst of ramps, dip and zero-current start (us) | <= 200 | 105.5 | 68.9 | 182.6 | signoff run, startup |
| I_U(105)/I_U(30), p | R1: >= 1.20 | 1.385, 1.47 | 1.403, 1.53 | 1.370, 1.42 | signoff run, thermal |
| Least local slope, fast / precise (kHz/C) | >= 4 / >= 2 | 11.60 / 6.03 | 9.89 / 5.24 | 13.54 / 7.01 | signoff run, thermal |
| Error after calibration (C) | +-3 | 0 (defines the curve) | -2.3 to 4.2, unmet | -3.6 to 2.1, unmet | signoff run, thermal |
| Mismatch, 3 sigma at -20 / 105 C (C) | +-4 | 66.5 / 244.3, unmet | | | signoff run, mismatch, 30 samples |
| Power, fast mode, logic included (uW) | <= 60 | 30.3 | | | signoff run, power (20.3 us with the gate open) |
| Count against osc_clk edges (LSB) | <= 1.5 | 0 (645 counts) | 0 (368) | 0 (1058) | signoff run, top |
| Reading at -20 / 105 C, whole circuit (C) | +-4 | -0.10 / -0.05 | | | signoff run, top_tt (counts 452, 645, 885) |

Blank cells were not run for this table. The model, logic bench and flow rows are not built yet.

## Fresh machine

Run one whole-circuit conversion at typical (fast mode, -20, 30 and 105 C) and print the readings:

    make conversion

Pass the tests (unit tests, directed RTL tests, then `signoff run` on every configuration in signoff/):

    bash .ci/run

`make test` is the same test command without the tool checks and installs of `.ci/run`.

CI is within its 30-minute aim. On a clean clone on 8 cores it took 1546 s (SIGNOFF OPEN). The power
bench, with the controller as about 300 kit cells at transistor level, is the longest run at about 25
minutes, and every other bench had ended 15 minutes into the run.

## Sign-off

The project needs `signoff`, the machine's sign-off command, on PATH. It judges every bench against the
rows of signoff/skotem.limits.toml at the corners tt, ss_cold and ff_hot. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file: ptat_core, startup, out_mirror, comparator, osc_reset |
| top/ | relax_osc, skotem_analog, the controller's cosimulation wrapper and its kit-cell netlist |
| rtl/ | skotem_ctrl.sv and its cosimulation wrapper |
| benches/ | ngspice decks of the sign-off benches and their measurement scripts |
| cal/ | fixed calibration curves, made by `make cal` |
| doc/ | PTAT core, oscillator, controller, design review, design failures |
| tests/ | unit tests of the measurement scripts, directed RTL tests, planted faults |
| crossings/ | the crossing corners and the configuration for runs outside CI |

Targets: `make cells` types out the generated netlists, `make cal` remakes the calibration curve,
`make rtl-test` runs the directed RTL tests, `make ctrl-cells` resynthesises the controller to kit cells,
and `make -j3 crossings` runs each block's shortest bench at the crossing corners outside CI (doc/crossings.rst).
