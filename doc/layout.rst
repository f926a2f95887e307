Layout
======

The PTAT core, the start-up and the output mirror are drawn. Each block is one Tcl script under
layout/ that Magic runs in batch (``make layout``), and the GDS goes to build/gds/. The devices come
from the PDK's own generators in sky130A.tcl, and the vias and guard rings from its drawing
procedures. layout/common.tcl holds the few drawing primitives that the three scripts share. The
comparator, the reset switch and the controller are not drawn, so their schematics are simulated.

Every schematic instance is drawn as one single-finger device of exactly its W and L. The model card's
bin, and with it the temperature coefficient, follows each device's own size, so units are never split
into fingers or merged. Layers are used the same way in every block:

=======  ==========================================================
Layer    Use
=======  ==========================================================
metal1   source and drain strips, gate bars, guard rings over li
metal2   horizontal tracks over and between the device rows
metal3   vertical straps that join a net's tracks
metal4   MIM top plates, and the core's crossings between columns
=======  ==========================================================

Matched groups are arrays with a dummy unit at each end of every row. A dummy has its gate, source
and drain on its rail, so LVS drops it. Each array has its own guard ring, an n-tap ring in n-well
around PMOS and a p-tap ring around NMOS, and the p-tap rings tie the substrate to vss. Tap lines
run between rows wherever a ring alone would leave diffusion more than 15 um from a tap (LU.2, LU.3).
Every port is labelled on metal in the top cell. ``make layout-png`` draws the pictures below from the
GDS through KLayout's Python module.

PTAT core
---------

.. image:: layout_ptat_core.png

The figures of each block come from its own configuration in the clean-clone CI run of ced5b93; the
run of d12c675 gave the same areas and wiring.

The core covers 65,445 um2 (goal 0.05 mm2) and carries 4,893 fF of wiring, of which 2,391 fF is on vss
and 2,144 fF on vdd. Of the signal nets pg and g2 carry about 590 fF, g1 385 fF and x 372 fF, which is
small beside their device capacitance.

==============  ==============================================================================
Group           Arrangement
==============  ==============================================================================
PMOS mirror     MP1 to MP6 (27, 27, 24, 48, 3 and 3 units of W = 20 um, L = 2 um) in 6 rows of 22,
                point-symmetric about the array centre. MP1 and MP2 alternate through the middle
                of every row, MP3 takes the flanks and MP4 the flanks and outer rows. The four odd
                units sit in the four cells around the centre, MP1 and MP2 on one diagonal and MP5
                and MP6 on the other, so each of those centroids is off the centre by half a pitch
                over its unit count (under 0.5 um for MP1 and MP2).
Amplifier       MPA and MPB side by side between dummies, in a seventh row of the mirror's ring,
                with the cascodes MP7, MP8, MP3c, MP4c and MP4d beside them.
Forcing pair    Two rows of 8 lvt units, BABAABAB over ABABBABA, so MN1 and MN2 share one
                centroid. MN8 sits at the end of the top row with a dummy below it.
SC1             4 rows of 7 units. The four MN6 units take the cells around the centre, so MN5
                and MN6 share the centroid.
SC2             12 rows of 40 units: MN4 stages 1 to 20, then all of MN3, then MN4 stages 21 to
                40, so both strings have the array centre as centroid. A string's stages follow
                each other along the rows.
Sinks           One row for each 4-unit string (MNN, MNA, MNB, MNC), with MNA and MNB in adjacent
                rows and each cascode at the end of its row. MN7 sits beside the MNN row.
MIMs            CR and CQ above the NMOS column, bottom plates on vss.
==============  ==============================================================================

The two columns meet at a bus of metal3 straps. The left column reaches it on metal2, and the right one
climbs to metal4 at its edge, so the two sides never cross on metal2.

Start-up
--------

.. image:: layout_startup.png

The start-up covers 43,073 um2 (signoff run of startup.toml in the clean-clone CI run of 9ce388b). The
wiring figures that follow were read from the extraction of the earlier drawing of 34,456 um2, before
core_ok's tests were re-sized (doc/startup.rst), and have not been read again: 1,357 fF of wiring, no
signal net over 60 fF but vref, pg, pc and b, and 8.5 fF on okbar.

Only a few pairs in the start-up need matching, and each stands between dummies in a ring of its own:
the brown-out comparator's pair MFA and MFB and its load MFC and MFD, MLA in the centre of MLB1 to MLB4,
MXA1 to MXA5 alternating with MXB1 to MXB4, and the loads MXD1 to MXD5 against MXM1 to MXM5 in the
order a b b a a b b a a b. Five units against five in one row cannot share a centroid, so the MXD side
sits 0.2 of a pitch off the MXM side. The divider MD1 to MD5 is one row, MD2 to MD5 each in a p-well
of its own on deep n-well with its body on its source. The strings MSW1 to MSW4, MOW1 to MOW4 and MR1
to MR5 are rows of their own, each drawn with the end that matters next to the devices it feeds.

The output logic (MOS, MOK, MON, MOL, MOX, MOW1 to MOW4, MBN, MBP, CB and the kit inverter) is one
group, with okbar a short strap between MBN and MBP, because okbar is held up only by CB during a
power-up. Each net that joins rows has its own short metal3 strap beside its devices, with vss and vdd
straps between the sensitive nets and the rest. The two kit cells (sky130_fd_sc_hd__nand3b_1 and
inv_1) stand between kit tap cells, with their rails joined to vdd and vss.

Output mirror
-------------

.. image:: layout_out_mirror.png

The mirror covers 17,476 um2 and carries 3,960 fF of wiring, 1,725 fF of it between vdd and vss. Each
leg's source node carries 100 to 120 fF, mainly its four metal2 tracks, and iout and ibias are
below 50 fF.

The 152 mirror units (W = 20 um, L = 2 um) stand in 4 rows of 40 columns with a dummy at each end.
From an end towards the centre, half a row reads B8 B7 B6 B5 B4 B3 B2 B1 T1b T1a F4 P4 F3 P3 F2 P2 F1
P1, and the other half is its mirror image. The middle two rows hold the same order reversed, and the
centre pair of columns holds one unit each of T0a and T0b, swapped from row to row. The rows are
point-symmetric about the array centre, so every leg, each precise and each fast leg included, has
its centroid exactly there. Each row holds 2 units of every 8-unit leg.

A metal2 track for vdd and one for each leg run over every row, and a metal3 strap for each leg joins
its tracks in all four rows and lands on the source strip of the leg's cascode. The 20 cascodes
(W = 4 um, L = 1 um) stand in a row below the array, the 20 steering switches and the select
inverters' PMOS in a second row, and MD with the inverters' NMOS in a p-tap ring of their own.

Simulation of the extracted blocks
----------------------------------

In signoff/skotem.toml the three blocks carry ``layout`` and ``parasitics = "c"``, so every bench
simulates Magic's C-only extraction of them. Their estimated wire loads are gone from the schematics.
Three benches needed more than that:

- The mismatch bench instantiates ptat_core_schematic, a copy of the schematic core under another name
  (``make build``), because the mismatch rows judge the schematic.
- rgc_loop's probe copy is typed out from the core's extracted netlist (``make build`` runs
  ``signoff extract`` and scripts/gen_rgc_probe.py), with the gate leads of MN7 and MP8 split from r
  and q there. The bench still compares the probe copy against the cell it simulates.
- The extraction names no devices, so the start-up benches read the injector's current and MN7's
  current through bench replicas (benches/replicas.inc) that copy each device's terminal voltages.

Each block has a configuration of its own (signoff/ptat_core.toml, startup.toml, out_mirror.toml) with
DRC, LVS, extraction and one row on the drawn block, the blocks around it being schematics.

=====================  =========================================  ===================
Configuration          Row                                        Limit
=====================  =========================================  ===================
ptat_core              line sensitivity of I_U at 30 C            +-1 %/V
startup                start-up on ramps of 1 us to 1 ms          200 us
out_mirror             fast-to-precise current ratio              1.990 to 2.010
=====================  =========================================  ===================

The typical ratio is 2.000 on the schematic and on the extracted mirror, so the mirror's row is its
typical value within 0.5 %.

Planted fault
-------------

tests/faults/mirror_row_typo.patch types F1 for P1 in the mirror's half-row order. Every P1 unit then
joins the F1 leg, and LVS of out_mirror fails. It is entered as a fault of signoff/out_mirror.toml.

Rows after extraction
---------------------

The extraction adds wiring capacitance and no device, so the dc figures (line sensitivity, the dc
sweeps of I_U) read the same on the schematic and on the extracted blocks. The table compares the
clean-clone CI run of c9d8ab4 (schematic, estimated wire loads) with that of ced5b93 (extracted core,
start-up and output mirror; comparator, reset switch and kit cells from their netlists). Every figure
in the extracted column except the whole-circuit reading reads the same in the earlier clean-clone run
of d12c675, on the same blocks.

=============================================  ===============  ================
Row (worst corner)                             Schematic        Extracted
=============================================  ===============  ================
Start-up on a ramp (us)                        139.9            144.6
Start-up at a steady supply, dip (us)          148.8            154.4
Settling after core_ok (us)                    55.3             50.8
RGC phase margin, least (deg)                  61.7             58.1
Precise-mode frequency, tt (MHz)               1.336            1.284
Precise-mode frequency, ss_cold (MHz)          1.045            1.008
Reset ratio, least                             17.4             16.1
Error after calibration, ss_cold (C)           -2.76 to 0.32    -2.15 to 0.32
Least fast / precise slope, ss_cold (kHz/C)    4.66 / 2.43      4.58 / 2.35
Model fit, worst (C)                           0.25             -0.32
Start-up, 30 mismatch samples (us)             96.7 to 116.7    103.5 to 136.3
Whole-circuit reading, -20 / 105 C (C)         -0.44 / -1.31    -0.89 / 0.09
=============================================  ===============  ================

The core's nodes carry hundreds of fF of wiring beside their device capacitance, and r and q carry
more than the schematic's estimate, so the phase margin fell by 3.6 degrees and the start-up rows
moved by a few percent. The wiring on iout adds to the ramp's capacitance, so the oscillator runs
about 4 % slower, and the calibration curve (cal/thermal_tt.csv) was taken again from the thermal
bench at tt on the extracted blocks, which moved the error after calibration at the other corners.
The start-up benches also read the injector through a bench replica now, which reads it as off later.
The 30 mismatch samples draw the extracted start-up and mirror in another order of devices, and the
startup_mismatch spread moved with them; the cause of that move was not looked into further. In
the run of d12c675 the whole-circuit reading was missed on the extracted blocks (8.71 / 8.48 C), with
device bypass at the default tolerance; top_tt and top now run with the mode-change bench's tighter
bypass and gear integration (design failures, Whole-circuit conversion at 105 C read 19 C high).
