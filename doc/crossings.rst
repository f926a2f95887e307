Crossing corners
================

Each analog block's shortest sign-off bench was run once outside CI at the corners that the
specification's ranges allow beside its three: slow and hot, fast and cold, fast and hot at the lowest
supply, and the MIM capacitor at its high and low corners with typical transistors. The corners are in
crossings/skotem_crossings.toml, and ``make -j3 crossings`` runs every bench at every one of them into
build/crossings/ (``--samples 0``, so the mismatch rows are left to the sign-off run). The figures below
come from those runs on the schematic of the re-sized core, the start-up with four tests in core_ok, the
output mirror and the oscillator.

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
crossing meet the start-up rows. The thermal bench has not been run at the crossings with the re-sized
core, and that case stays in signoff/pending. The first-cut core missed accuracy at ss_hot (4.20 C),
ff_cold (-3.58 C) and ff_hot_low (-4.19 C).
