..
   ---------------------------------------------------------------------------
   filter_layout.rst  Drawn residue filter core
   ---------------------------------------------------------------------------

==============================
Flodex filter core layout
==============================

1. Design
=========

The cell flodex_filter (OTA included, flattened) is drawn by
layout/flodex_filter.py with gdstk. The script reads spice/flodex_filter.spice
and spice/flodex_ota.spice at run time, so a resized device needs no edit; a
MOS missing from its row lists is drawn in a spare row and named on the
console. MOS devices, rppd resistors and the single MIM capacitors are the
kit's PCells, written once each by KLayout (layout/pcell.py) into
build/layout/pcells/. The picture doc/flodex_filter_layout.png is generated
with the GDS by ``make layout`` (layout/render.py).

.. image:: flodex_filter_layout.png

C1, C2, C3A, C3B and CF of both sides form one array of equal 5.85 um
cap_cmim units, 9 rows of 11 inside a ring of dummies. A horizontal band of
switches splits the array between its fourth and fifth rows. Each group is a
run of units in column c above the band and one in column 10 - c below it, so
every group is centred on the array's middle row and within half a pitch of
its middle column (CF within 0.71). The rest of the core sits to the right:
the OTA above the band and the logic below it.

The wiring is layered. Devices use Metal1, every pin reaches its channel on a
Metal2 stub, channels carry one Metal3 track per net, and Metal4 risers join a
net's channels. Summing-side, supply, moving and logic nets are ordered in
that sequence in every channel with a free line between groups, and the
critical nets and the C3 plates get free lines on both sides. No riser passes
under a MIM plate.

The table lists the matched pairs.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Drawing
   * - XMIP, XMIN (input pair)
     - common-centroid quad across rows R2 and R3, halves of 3 fingers
   * - XMLP, XMLN (load driven by the common-mode loop)
     - common-centroid quad across rows R5 and R6, halves of 1 finger; a
       device with an odd finger count is drawn whole beside its partner
   * - capacitor groups
     - point-symmetric runs in the array, as above

2. Capacitor array
==================

The table gives the units of each group. Every group's two runs are joined
across the band, so the top-side plates, whose wiring lowers the read-out
attenuation s, take the inner columns and CF the outer ones.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 22 20

   * - Group
     - Units
     - Column above the band
     - Column below the band
     - Nets (top, bottom plate)
   * - C2P, C2N
     - 9 each
     - 4, 6
     - 6, 4
     - c12sp c12tp, c12sn c12tn
   * - C1P, C1N
     - 9 each
     - 3, 7
     - 7, 3
     - c12sp c12tp, c12sn c12tn
   * - C3AP, C3AN
     - 9 each
     - 2, 8
     - 8, 2
     - c3asp c3atp, c3asn c3atn
   * - C3BP, C3BN
     - 9 each
     - 1, 9
     - 9, 1
     - c3bsp c3btp, c3bsn c3btn
   * - CFP, CFN
     - 7 each
     - 0, 10
     - 10, 0
     - sump outp, sumn outn

The bottom plates (Metal5) are on the top side and share every residue read.
With 6.07 um units the extracted core read g1 = 1.957 against 1.976 on its
schematic (filter_core at tt), so the unit is 5.85 um, which centres the
extracted coefficients.

3. Results
==========

The table gives the figures of ``signoff run -j 2 signoff/filter.toml`` on
the working tree based on commit e981194, which passed drc, lvs, pex, spec and
its planted fault (lvs fails when one C1 unit is moved into C3A in the map).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - core_coefficient_2 (filter_core.g1, 1.96 to 2.04)
     - 1.9874
     - 1.9909
     - 1.9824
   * - area
     - 45,518 um2
     -
     -
   * - extracted wiring, all nets
     - 1,655 fF
     -
     -

The table gives the extracted wiring capacitance of the critical nets, from
the same run, coupling to every other net included.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Nets
     - P side (fF)
     - N side (fF)
   * - sump, sumn
     - 48.6
     - 44.4
   * - outp, outn
     - 68.8
     - 69.2
   * - topp, topn
     - 22.6
     - 16.7

The table gives the impulse coefficients of the extracted core in the whole
loop (worse parity). They come from ``signoff sim ... impulse --corner NAME
--samples 0`` on a copy of signoff/flodex.toml that gives flodex_filter its
layout key, with a copy of bench/impulse.sp that leaves out the
feedback-switch probe. bench/impulse.sp itself stops on an extracted core,
because the probe @n.xfilt.xmfbp.nsg13_lv_nmos[gds] names a schematic device,
which extraction renumbers.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - g1, extracted core
     - 1.9849
     - 1.9836
     - 1.9782
   * - g2, extracted core
     - -0.9874
     - -0.9879
     - -0.9859
   * - g1, g2 on the schematic
     - 2.0042, -1.0035
     - not run
     - not run
