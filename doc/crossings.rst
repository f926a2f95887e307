Crossing corners
================

Each analog block's shortest sign-off bench was run once outside CI at the corners that the
specification's ranges allow beside its three: slow and hot, fast and cold, fast and hot at the lowest
supply, and the MIM capacitor at its high and low corners with typical transistors. The corners are in
crossings/skotem_crossings.toml, and ``make -j3 crossings`` runs every bench at every one of them into
build/crossings/. The figures below come from that run on the schematic of the first-cut core, start-up,
output mirror and oscillator (the design in the product).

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
Line sensitivity (%/V)         0.172     0.158     0.158      0.165       0.165
RGC phase margin, least (deg)  71.7      64.5      65.7       70.8        65.4
Start-up, worst case (us)      24.8      195.7     20.2       106.6       104.5
Accuracy, worst (C)            4.20      -3.58     -4.19      0.14        -0.74
Least slope, fast (kHz/C)      9.89      13.54     12.96      10.51       13.25
Least slope, precise (kHz/C)   5.24      7.01      6.85       5.42        6.68
============================== ========= ========= ========== =========== ==========

Every row but accuracy is met at every crossing. Accuracy misses at ss_hot, ff_cold and ff_hot_low by
the same amounts as at ss_cold and ff_hot, because the first-cut core's shape of I(T)/I(30) moves with
process. That case is listed in signoff/pending with the accuracy row. The start-up at ff_cold and a
1 ms ramp takes 195.7 us, 4 us inside the row, and is the least margin of any crossing. At ff_hot_low
with a 1 ms ramp the core starts 142.6 us before the supply reaches 1.62 V, so that case prints a
negative time.
