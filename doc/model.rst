Real-number model
=================

The model (``model/skotem_model.sv``) describes the analog macro in SystemVerilog reals and runs the
controller's RTL unchanged beside it, so it gives counts, conversion times and readings at the speed of
an event simulator. Its analog part, ``skotem_osc_model``, follows the oscillator's equation:

.. math::

   I_{ramp} = k_{mode} \left(1 + \frac{trim}{8}\right) I_U(T), \qquad
   \frac{1}{f} = \frac{C \, V_{REF}}{I_{ramp}} + t_{o,mode}

which is the same as f = k I_U / (C V_REF) (1 - f t_o). I_U(T) is a table interpolated linearly. A new
period is taken at every ``osc_clk`` edge, so a change of temperature, mode or trim acts on the next
ramp. ``osc_clk`` is high for the reset pulse at the end of each ramp, and stops while ``core_ok`` is
low. The module ``skotem_model`` joins this part to ``skotem_ctrl`` with the macro's pins, and adds
``temp_c``, ``current_scale`` (the ramp current's share of its normal value, for a slow or dead
oscillator) and ``f_hz`` for testbenches.

Parameters
----------

The parameters come from block simulations at one corner, in the command bench ``model``
(``benches/model.sh``), and are written to ``model_params.txt`` in its run folder by
``benches/model.py``. The deck ``benches/model.sp`` runs the extracted core, start-up and output mirror
with the schematic comparator and reset switch, at the corner's process, supply and MIM capacitance.

=============== ================================================================================
Parameter       Source
=============== ================================================================================
I_U(T)          fast-mode ramp current at an operating point every 5 C, ramp held at 0.45 V
                from -20 to 105 C, divided by k_fast
k_fast          64 / 24, the fast-mode units of the mirror over the core's
k_precise       k_fast times the precise-to-fast current ratio at 30 C
C               fast-mode transient at 30 C, the dc current times the ramp's time from 0.2 to 0.7 V
                over 0.5 V
t_o per mode    that mode's period at 30 C less C V_REF over its current
V_REF           the corner's vref (0.9 V)
trim step       1 / 8 of the mode's current, the design value (the trim legs are not simulated)
pulse           ``osc_clk`` high time in the fast transient at 30 C
=============== ================================================================================

The transients start from the operating point with an empty capacitor and use gear integration at a
2 ns step. Each period is the mean of three, from the second ``osc_clk`` edge. A probe at 30 C in fast
mode sizes the other transients from its period, so a capacitor far from its design value still gives
complete runs.

Figures
-------

``model/skotem_model_sweep.sv`` sweeps the model from -20 to 105 C in 1 C steps, one conversion per step in steady
fast mode and then in steady precise mode, and ``benches/model.py`` reads the sweep.

================== ===========================================================================
Figure             Definition
================== ===========================================================================
lsb_fast_c         1 / (least local slope of f x 240 us), the least slope over 1 C steps
lsb_precise_c      the same with 3984 us
tconv_fast_us      the longest interval between ``valid`` pulses in steady fast mode
tconv_precise_ms   the same in precise mode
f_err_fast_pct     the model's f against the transistor transient at -20, 30 and 105 C, each
                   printed and judged
f_err_precise_pct  the same in precise mode
================== ===========================================================================

At 30 C the model matches the transient by construction, because C and t_o are taken there. The
figures at -20 and 105 C test the model's two assumptions: that C and t_o do not move with temperature,
and that the dc current held at 0.45 V is the ramp's current.

Results
-------

From ``signoff sim signoff/skotem.toml model`` at each corner, on the tree of this document's commit
(extracted core, start-up and mirror, schematic comparator and reset switch):

.. list-table::
   :header-rows: 1

   * - Corner
     - C (pF)
     - t_o fast / precise (ns)
     - LSB fast / precise (C)
     - Conversion fast (us) / precise (ms)
     - Model against transistors, fast (%)
     - Model against transistors, precise (%)
   * - tt
     - 0.399
     - 10.1 / 14.4
     - 0.776 / 0.092
     - 246 / 3.991
     - -0.20 to 0.27
     - -0.15 to 0.17
   * - ss_cold
     - 0.444
     - 11.4 / 14.9
     - 0.895 / 0.106
     - 246 / 3.991
     - -0.15 to 0.21
     - -0.11 to 0.15
   * - ff_hot
     - 0.356
     - 10.9 / 17.4
     - 0.666 / 0.079
     - 246 / 3.991
     - -0.18 to 0.03
     - -0.12 to 0.12

The runs took 7.9 (tt), 9.4 (ss_cold) and 5.7 (ff_hot) minutes on one core each, nearly all of it in
ngspice. With ``tests/faults/ramp_cap_doubled.patch`` applied to a copy, the tt run gives an LSB of
1.38 C in fast mode and fails the resolution row.

Long records
------------

``make -j3 model-records`` runs the model bench at tt, ss_cold and ff_hot and then sweeps each corner's
model at 0.1 C steps with ``scripts/model_records.py``, one conversion a step from -20 to 105 C in fast
and then in precise mode. Before each mode's sweep the model holds 30 C for 16 conversions. Every
count's ratio to a stored count is read through the fixed curve of ``cal/thermal_tt.csv``, twice: with
the one count of the sweep's 30 C step stored, and with the mean of the 16 counts stored, as the
datasheet's calibration does. ``build/records/records.csv`` holds each mode's transfer curve (f and
count against temperature) and both readings. The model holds the one supply of its corner, so
calibration and reading share that supply there, unlike the thermal bench, which calibrates at 1.8 V.
The reading includes the count's quantization, which the accuracy row, taken on frequencies, does not.

Records of the tree of this document's commit, on the model runs of the Results table (the sweeps took
2.2 minutes on one core). Error is reading less temperature, in C, over 1251 steps a mode:

=========  =======  ===========  ==========  ===========  ================  ============  ================
Corner     Mode     Count -20 C  Count 30 C  Count 105 C  Error, one count  Mean at 30 C  Error, mean of 16
=========  =======  ===========  ==========  ===========  ================  ============  ================
tt         fast     543          611         715          -1.07 to 2.18     611.50        -1.41 to 1.77
tt         precise  4537         5114        5984         -0.67 to 0.92     5113.50       -0.63 to 0.97
ss_cold    fast     480          539         627          -1.29 to 0.77     538.75        -1.05 to 0.96
ss_cold    precise  4012         4513        5266         -0.55 to 0.38     4512.69       -0.52 to 0.41
ff_hot     fast     615          694         813          -2.26 to 2.54     693.88        -2.18 to 2.63
ff_hot     precise  5131         5796        6796         -1.42 to 1.76     5795.94       -1.42 to 1.76
=========  =======  ===========  ==========  ===========  ================  ============  ================

Every reading with the mean stored is within the +-3 C row. The ratio of the model's frequencies alone,
without counts, reads within -1.69 to 2.14 C at ff_hot in fast mode and -0.87 to 1.26 C at tt: most of
the error is the tt curve read at another corner, and the rest is the count's edge. An earlier run of
the records, before the 16 calibration conversions were added, swept without them and so met each
window at another phase of the oscillator; its one stored count at ff_hot was 693 instead of 694, and
its fast-mode reading there went up to 3.18 C, outside the row (Design failures, A single stored count
read 3.2 C high at ff_hot). The one-count figure thus depends on where the 30 C window falls; the mean
of 16 holds the stored count within 0.12 of an edge of f T at every corner here.
