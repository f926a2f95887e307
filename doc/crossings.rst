Crossing corners
================

Each analog block's shortest sign-off bench was run once outside CI at the corners that the
specification's ranges allow beside its three: slow and hot, fast and cold, fast and hot at the lowest
supply, and the MIM capacitor at its high and low corners with typical transistors. The corners are in
crossings/skotem_crossings.toml, and ``make -j3 crossings`` runs every bench at every one of them into
build/crossings/ (``--samples 0``, so the mismatch rows are left to the sign-off run). The figures below
come from those runs on the schematic of the re-sized core, the start-up with four tests in core_ok, the
output mirror and the oscillator. They were not run again after the core, the start-up and the output
mirror were drawn, so none of them is from the extracted blocks.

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
RGC phase margin, least (deg)  66.4      61.0      61.9       66.1        61.5
Start-up on a ramp, worst (us) 73.2      118.9     107.6      106.8       107.3
Start-up at steady supply (us) 83.6      117.2     70.9       110.7       107.0
Settling after core_ok (us)    41.9      55.2      40.8       36.4        33.8
============================== ========= ========= ========== =========== ==========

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
Error after calibration (C)    -2.75     -1.28     -1.07      -0.18       -0.32
                               to 0.33   to 1.41   to 1.37    to 0.37     to 0.23
Least slope, fast (kHz/C)      4.66      6.24      6.24       4.94        6.06
Least slope, precise (kHz/C)   2.43      3.28      3.28       2.55        3.14
Model fit, worst (C)           0.25      0.05      0.32       0.18        0.20
Precise frequency (MHz)        1.367     1.348     1.783      1.201       1.491
Reset ratio, least             18.5      19.9      20.5       16.0        19.6
Ramp floor, worst (mV)         0.68      0.51      0.61       0.57        0.57
Leakage (% of precise current) 0.018     0.0047    0.023      0.0038      0.0038
============================== ========= ========= ========== =========== ==========

Every row is met at every crossing. The first osc_block run at ff_cold fell back to ngspice's
pseudo-transient operating point and ran precise mode at 0.955 MHz from an unsettled core; the bench
now has that fallback off and a .nodeset that reaches the operating point there (design failures,
Operating points at the crossings), and the figures above are from the run after that change. The first
thermal run at ff_hot_low stopped at the comparator-offset operating point at -20 C and was run again
with gshunt on those operating points. The other osc_block columns come from the deck before its
.nodeset was extended; none of those runs used the fallback. The first-cut core had missed accuracy at
ss_hot (4.20 C), ff_cold (-3.58 C) and ff_hot_low (-4.19 C).
