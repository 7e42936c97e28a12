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

The rows below the band are, from the top, the feedback and reset switches
(L1), the drive resistors (L2), the kicked gate drives (K1 to K3) and the
phase logic (L3, L4). K1 holds the NMOS of the kick logic and K2 its PMOS,
among them the cascoded pull-up of each kicked gate (fb_on, read_late,
a_late, b_late) and the PMOS that takes it to about one threshold before its
kick. These gates go below ground, where an NMOS junction would conduct, so
they touch only the switch gates, their kick capacitors and PMOS diffusion in
the vdd n-well. They are drawn on the sources of the K2 PMOS, which face the
four kick capacitors in K3 across one channel. The drives sit under L2, as
near the switches they drive as the floorplan allows.

The wiring is layered. Devices use Metal1, every pin reaches its channel on a
Metal2 stub, channels carry one Metal3 track per net, and Metal4 risers join a
net's channels. Summing-side, supply, moving, logic and kicked gate nets are
ordered in that sequence in every channel with a free line between groups.
The critical nets, the C3 plates and the kicked gates get free lines on both
sides. No riser passes under a MIM plate.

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

The table gives the figures of ``signoff run signoff/filter.toml`` on the
tree of commit 3d5a3e4, which ended SIGNOFF PASS. drc found no violation,
lvs matched the schematic, and the planted fault was caught (lvs fails when
one C1 unit is moved into C3A in the map).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - core_coefficient_2 (filter_core.g1, 1.96 to 2.04)
     - 1.9891
     - 1.9910
     - 1.9797
   * - cell size
     - 193.5 um x 285.8 um
     -
     -
   * - area
     - 55,293 um2
     -
     -
   * - extracted wiring, all nets
     - 2,068 fF
     -
     -

The table gives the extracted wiring capacitance of the critical nets, summed
from the Cw elements of the same run's extracted netlist at tt, coupling to
every other net included.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Nets
     - P side (fF)
     - N side (fF)
   * - sump, sumn
     - 49.4
     - 45.0
   * - outp, outn
     - 68.7
     - 69.5
   * - topp, topn
     - 22.5
     - 16.7

The table gives the wiring of the kicked gates, summed in the same way,
beside their kick capacitors, which are sized for it. read_late, a_late and
b_late run the width of the band to reach their switches, and a_late and
b_late couple to each other and to rst_on (failure note 35).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - Wiring (fF)
     - Kick capacitor (fF)
   * - fb_on
     - 12.9
     - 97 (XCKF)
   * - read_late
     - 19.7
     - 36 (XCKR)
   * - a_late
     - 24.2
     - 57 (XCKA)
   * - b_late
     - 26.2
     - 53 (XCKB)

The table gives the impulse coefficients of the extracted core in the whole
loop, each parity's, from ``signoff sim signoff/flodex.toml impulse --corner
NAME --samples 0`` on the tree of commit a27dc5b. The kicked drives lowered
g1 at ff by about 0.5 % against the layout before them (1.9782 then).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - g1, parity 0 and 1
     - 1.9861, 1.9888
     - 1.9837, 1.9846
     - 1.9685, 1.9713
   * - g2, parity 0 and 1
     - -0.9997, -0.9947
     - -0.9937, -0.9894
     - -0.9982, -0.9900
