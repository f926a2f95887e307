SKOTEM thermal sensor macro
===========================

SKOTEM is a thermal sensor macro for SKY130 built from MOSFETs and MIM capacitors alone, with no bipolar
device and no resistor. A regulated-cascode PTAT core sets a unit current I_U. A cascoded mirror copies
64 / 24 of I_U (fast mode) or 32 / 24 of I_U (precise mode) onto a cap_mim_m3_1 ramp, which a two-stage
comparator and a latched reset switch turn into the clock ``osc_clk``. The controller counts ``osc_clk``
edges in a window of the 1 MHz ``clk_ref``. The count is proportional to the oscillator frequency, which
rises with temperature, and it is read as a temperature by one calibration at 30 C.

.. code-block:: text

    startup <-b-- ptat_core --pg,pc--> out_mirror --iout--> ramp --+-- cap_mim_m3_1 -- VSS
     | +-pg,pc-->                        ^ mode_q, trim[1:0]        +-- comparator (inp) <-- VREF (inn)
     | core_ok                           +-- ibias --> comparator   +-- osc_reset (switch)
     +----------------------+                                              | osc_clk
                            +--> skotem_ctrl <-- clk_ref, rst_n, mode      |
                                    |   ^ ---------------------------------+
                                    |   +-> mode_q
                                    +-> count[15:0], count_mode, valid

Pins
----

============  =========  ===================================================================
Pin           Direction  Function
============  =========  ===================================================================
VDD, VSS      supply     1.62 to 1.98 V
VREF          input      comparator reference, 0.9 V, from the power manager
clk_ref       input      bench clock, 1 MHz
rst_n         input      asynchronous reset, active low
mode          input      1 selects fast mode, 0 precise mode
trim[1:0]     input      static slope trim, adds trim / 8 of the mode's ramp current
count[15:0]   output     edge count of the last window, 0 is the fault code
count_mode    output     mode of the window that ``count`` belongs to
valid         output     high for one ``clk_ref`` cycle when ``count`` is new
============  =========  ===================================================================

Every output is registered on ``clk_ref``. ``count`` and ``count_mode`` change only with ``valid``.

Modes
-----

==========================  =============  ===============
                            Fast           Precise
==========================  =============  ===============
``mode``                    1              0
Ramp current                64 / 24 I_U    32 / 24 I_U
Window (``clk_ref`` cycles)  240            3984
Conversion, steady mode     246 us         3.991 ms
LSB (model, worst corner)   0.90 C         0.106 C
==========================  =============  ===============

The LSB is the worst of tt, ss_cold and ff_hot, at ss_cold, from the model bench (real-number model on
parameters from the extracted blocks) in the runs of ``make model-records`` that the model document
lists; the table of characteristics below gives each corner's figure from the sign-off run.

A conversion is the window, the drain of the oscillator's counter (three to seven cycles) and three
cycles before the next window. Conversions follow each other without a gap while the mode is steady.

Operating conditions
--------------------

==================  ==============================  ==================================================
Parameter           Range                           Note
==================  ==============================  ==================================================
Supply              1.62 to 1.98 V                  calibrated at 1.8 V
Temperature         -20 to 105 C                    junction
VREF                0.9 V                           source impedance up to 10 kOhm as simulated;
                                                    present before VDD reaches 1.62 V, because the
                                                    start-up's floor and injector run from it
clk_ref             1 MHz                           the windows are counted in its cycles
Process             SKY130 tt, ss, ff               with the MIM capacitor at its corners
==================  ==============================  ==================================================

The accuracy assumes that VREF is the same at every reading as at the 30 C calibration. The ramp
reaches VREF once a period, so f is proportional to 1 / VREF, and a drift e of VREF from its value at
calibration reads as an error of about (e / VREF) T / p, where T is the absolute temperature and p
is the exponent of the unit current in T, 0.7253 at tt (thermal bench, extracted core, clean-clone CI
run of 028397d): about 0.58 C per mV at 105 C and 0.39 C per mV at -20 C. Every bench drives VREF from 0.9 V through 10 kOhm; a higher source impedance has not been
simulated.

Conversion timing
-----------------

The first window opens 69 cycles after ``rst_n`` is released (77 when the mode changes from its
reset value), whether or not ``core_ok`` is high. A window is delivered with the fault code 0 unless
``core_ok`` has been high for ``CORE_SETTLE`` (64) cycles before it opens, so after a power-up with
``rst_n`` released together with the supply the first result is the fault code, and readings begin
with the first window that opens after ``core_ok`` has been high for 64 cycles. With ``mode`` high
and ``core_ok`` already high, the first result arrives about 320 us after the release.

``CORE_SETTLE`` is 64 cycles because at a steady supply and after a dip the core settles to 0.1 %
within 43 to 51 us of ``core_ok`` rising (worst of each corner, row startup_settle, extracted core,
clean-clone CI run of 1d68dd4). On a 1 ms supply ramp ``core_ok`` rises at the 1.5 V floor and the
current settles only after the ramp ends, so the first reading after such a power-up can read high.

A change of ``mode`` is applied at the next window boundary. The window in which ``mode`` changed is
never delivered, the gate stays closed for 8 cycles after ``mode_q`` changes, and the next window runs
in the new mode. ``count_mode`` tells which mode a count belongs to, so a count is never read through
the other mode's calibration.

Calibration
-----------

Each part is calibrated once, at 30 C and 1.8 V, in each mode:

1. Hold the part at 30 C, set the mode, and store the mean of 16 valid counts after the mode is steady
   (count_30,fast and count_30,precise, 4 ms of fast and 64 ms of precise conversions). One count
   can be one edge short of f T; the mean of counts whose windows fall at different phases of the
   oscillator holds the stored value within a small part of an edge (Real-number model, Long
   records).
2. In operation, divide each count by the stored count of its ``count_mode``.
3. Read the ratio as a temperature through the fixed curve of that mode in ``cal/thermal_tt.csv``,
   interpolating linearly between its 5 C points.

The curve was found once at the typical corner (``make cal``, thermal bench, extracted layout) and
is the same for every part. A count of 0 is the fault code. It is never a reading, because it is
below every normal count, and it means that the core was not settled, ``core_ok`` fell during the
window, or the oscillator was dead or slower than 0.5 MHz. The reading after a fault code is
normal again as soon as the cause is gone and ``core_ok`` has been high for 64 cycles.

The trim pins are static and are tied to code 0 for the rows below. A code raises the ramp current,
and with it the frequency and the slope, by 1 / 8 of the mode's current per step.

Characteristics
---------------

Every row of the specification with its figure at each corner. The figures come from the sign-off run
of the clean-clone CI run of commit 1d68dd4 (``make datasheet-table``): the model rows from the real-number model whose parameters that run
took from the extracted blocks, the logic rows from Icarus, the flow rows from the routed controller,
and the rest from transistor benches that simulate the extracted core, start-up and mirror, each
group of parallel units merged into one instance, with the schematic comparator and reset switch (the
mismatch rows use the schematic core). A 3-sigma row gives the mean less and plus three sigma of its
samples. A blank cell was not run at that corner.

.. include:: datasheet_rows.rst

Curves
------

The curves were drawn by ``make datasheet-plots`` from the run folders of the clean-clone CI run of
commit 1d68dd4.

.. figure:: curve_unit_current.png

   Unit current I_U against temperature at the three corners (model bench's operating points every 5 C,
   extracted core).

.. figure:: curve_frequency.png

   Oscillator frequency in both modes at the three corners (real-number model).

.. figure:: curve_error.png

   Error after calibration at 30 C and 1.8 V, read at the corner's supply, in both modes (thermal
   bench, extracted core). The lines at +-3 C are the accuracy row.

.. figure:: curve_mismatch.png

   Error after calibration at -20 and 105 C, the worse of the two modes in each sample, 30 mismatch
   samples at tt (mismatch bench, schematic core, the combined models' draw of vth0).

.. figure:: layout_ptat_core.png

   Layout of the PTAT core (magic, the kit's device generators; the layout document gives its areas).

.. figure:: layout_startup.png

   Layout of the start-up.

.. figure:: layout_out_mirror.png

   Layout of the cascoded output mirror.

The oscillator's noise is not given:
ngspice has no periodic noise analysis and its devices are silent in a transient.
