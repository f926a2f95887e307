Crossing corners
================

Each analog block's shortest sign-off bench was run once outside CI at the corners that the
specification's ranges allow beside its three: slow and hot, fast and cold, fast and hot at the lowest
supply, and the MIM capacitor at its high and low corners with typical transistors. The corners are in
crossings/skotem_crossings.toml, and ``make -j3 crossings`` runs every bench at every one of them into
build/crossings/ (``--samples 0``, so the mismatch rows are left to the sign-off run). The figures below
come from one run of ``make -j4 crossings`` on commit ddaaa40, in which every bench simulates the
extracted netlists (C only) of the drawn PTAT core, start-up and output mirror, with the oscillator and
its comparator as schematics. The figures that the same benches gave on the schematic blocks, before
the layouts, are given after each table for comparison.

=========== ======= ====== ====== =============
Corner      Process Supply Temp   MIM capacitor
=========== ======= ====== ====== =============
ss_hot      ss      1.62 V 105 C  high
ff_cold     ff      1.98 V -20 C  low
ff_hot_low  ff      1.62 V 105 C  low
tt_cap_high tt      1.80 V 30 C   high
tt_cap_low  tt      1.80 V 30 C   low
=========== ======= ====== ====== =============

The line-sensitivity row is taken at 30 C and the thermal bench sweeps temperature itself, so at these
two benches a crossing differs from a sign-off corner only in process, supply and capacitor.

============================== ========= ========= ========== =========== ==========
Row                            ss_hot    ff_cold   ff_hot_low tt_cap_high tt_cap_low
============================== ========= ========= ========== =========== ==========
Line sensitivity (%/V)         0.0110    0.0093    0.0093     0.0100      0.0100
RGC phase margin, least (deg)  62.2      58.1      58.3       62.3        58.2
Start-up on a ramp, worst (us) 78.4      130.8     127.8      113.5       113.6
Start-up at steady supply (us) 89.0      123.4     76.7       113.3       109.0
Settling after core_ok (us)    44.9      52.5      42.9       42.6        45.0
============================== ========= ========= ========== =========== ==========

On the schematic blocks these rows read, in the same order of corners: line sensitivity 0.0110,
0.0093, 0.0093, 0.0100 and 0.0100 %/V; least phase margin 66.4, 61.0, 61.9, 66.1 and 61.5 degrees;
start-up on a ramp 73.2, 118.9, 107.6, 106.8 and 107.3 us; start-up at steady supply 83.6, 117.2, 70.9,
110.7 and 107.0 us; settling 41.9, 55.2, 40.8, 36.4 and 33.8 us. The drawn blocks' wiring capacitance
lowers the loop's phase margin by about 3 to 4 degrees (limit 45) and slows the start-up on a ramp by
up to 20 us (limit 200 us).

The first run at ff_hot_low with a 10 us ramp read 1e6: core_ok was high for 8.5 us at 18 % of the
current, because the forcing-pair test's output reached only 0.46 V there and its pull-down on okpre
lost. Each test output now drives an inverter before it pulls okpre down, and that case and every other
crossing meet the start-up rows.

Oscillator and accuracy
-----------------------

osc_block and the thermal bench were run at the crossings with the re-sized core and the present decks
(thermal transients at a 1 ns step). The thermal bench sweeps temperature itself, so its ss_hot run is
the ss_cold sign-off case and its ff_cold run the ff_hot one (same process, supply and passives); their
figures agree with those runs to the printed digits. osc_block takes the corner's temperature.

============================== ========= ========= ========== =========== ==========
Row                            ss_hot    ff_cold   ff_hot_low tt_cap_high tt_cap_low
============================== ========= ========= ========== =========== ==========
Error after calibration (C)    -2.15     -1.23     -0.88      -0.17       -0.54
                               to 0.32   to 1.39   to 1.39    to 0.26     to 0.19
Least slope, fast (kHz/C)      4.58      6.12      6.12       4.82        5.87
Least slope, precise (kHz/C)   2.35      3.14      3.14       2.46        3.01
Model fit, worst (C)           -0.25     -0.27     0.13       -0.27       -0.35
Precise frequency (MHz)        1.319     1.290     1.706      1.159       1.427
Reset ratio, least             18.1      17.8      19.5       15.4        18.8
Ramp floor, worst (mV)         0.51      0.36      0.44       0.40        0.40
Leakage (% of precise current) 0.018     0.0047    0.023      0.0038      0.0038
============================== ========= ========= ========== =========== ==========

Every row is met at every crossing on the extracted blocks. On the schematic blocks (earlier runs, same
decks) the errors after calibration were -2.75 to 0.33, -1.28 to 1.41, -1.07 to 1.37, -0.18 to 0.37
and -0.32 to 0.23 C, the worst model fits 0.25, 0.05, 0.32, 0.18 and 0.20 C, the precise frequencies
1.367, 1.348, 1.783, 1.201 and 1.491 MHz, and the least reset ratios 18.5, 19.9, 20.5, 16.0 and 19.6.
The extracted blocks' wiring capacitance lowers the precise frequencies by 3.5 to 4.3 %.

Failures met in the schematic runs: the first osc_block run at ff_cold fell back to ngspice's
pseudo-transient operating point and ran precise mode at 0.955 MHz from an unsettled core; the bench
now has that fallback off and a .nodeset that reaches the operating point there (design failures,
Operating points at the crossings). The first thermal run at ff_hot_low stopped at the
comparator-offset operating point at -20 C and was run again with gshunt on those operating points.
Neither failure recurred on the extracted blocks. The first-cut core had missed accuracy at
ss_hot (4.20 C), ff_cold (-3.58 C) and ff_hot_low (-4.19 C).
