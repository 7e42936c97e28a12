..
   ---------------------------------------------------------------------------
   crossings.rst  Block figures at supply, temperature and RC crossings
   ---------------------------------------------------------------------------

==============================
Flodex block crossings
==============================

1. Crossings
============

The specification allows a supply of 1.08 to 1.32 V, -40 to 85 C and the
kit's process, resistor and capacitor corners, while signoff judges three
corners. Each block's shortest bench is therefore also run at the crossings
below, from diagnostics/crossings.toml, which CI does not run. Every MOS model
is the lv and hv one of the process column. The design holds no bipolar device.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 14 14

   * - Corner
     - MOS
     - Resistor, capacitor
     - Supply (V)
     - Temperature (C)
   * - ss_1p08V_m40C
     - ss
     - wcs
     - 1.08
     - -40
   * - ss_1p32V_m40C
     - ss
     - wcs
     - 1.32
     - -40
   * - ff_1p08V_85C
     - ff
     - bcs
     - 1.08
     - 85
   * - ss_rcbcs_1p20V_27C
     - ss
     - bcs
     - 1.20
     - 27
   * - ff_rcwcs_1p20V_27C
     - ff
     - wcs
     - 1.20
     - 27

The first is the locked slow corner itself and stands as the reference of the
slow column.

2. Figures
==========

The table gives each figure of ``make crossings``, run on 2026-12-22 at commit
cfa21a8 (benches and blocks unmodified, schematics, one run each, impulse with
``--samples 0``). Limits are the locked ones of signoff/flodex.limits.toml,
except device stress, whose bound is the supply of each corner as in the
project's own rows of signoff/flodex.toml. Figures that miss are marked.

.. list-table::
   :header-rows: 1
   :widths: 22 12 13 13 13 13 14

   * - Figure
     - Limit
     - ss_1p08V_m40C
     - ss_1p32V_m40C
     - ff_1p08V_85C
     - ss_rcbcs_1p20V_27C
     - ff_rcwcs_1p20V_27C
   * - comparator.delay_ns
     - <= 3.0
     - 1.011
     - 0.602
     - 0.654
     - 0.740
     - 0.552
   * - startup.settle_us
     - <= 5
     - 1.015
     - 0.967
     - 0.965
     - 0.973
     - 0.951
   * - ota_loop.dm_phase_margin_deg
     - >= 60
     - 69.29
     - 69.39
     - 62.08
     - 63.85
     - 69.49
   * - ota_loop.cm_phase_margin_deg
     - >= 45
     - 50.26
     - 51.21
     - 47.13
     - 46.74
     - 51.30
   * - sampling.sfdr_db
     - >= 74
     - 98.7
     - 109.1
     - 93.5
     - 106.0
     - 105.0
   * - sampling.max_stress_v
     - <= vdd
     - 1.08102 (miss)
     - 1.32010 (miss)
     - 1.08147 (miss)
     - 1.20237 (miss)
     - 1.20018 (miss)
   * - impulse.g1
     - 1.96 to 2.04
     - 1.9827
     - 1.9859
     - 1.9814
     - 1.9855
     - 1.9841
   * - impulse.g2
     - -1.02 to -0.98
     - -0.9918
     - -0.9932
     - -0.9942
     - -0.9940
     - -0.9937

``signoff sim --corner`` judges every row at the named corner, so its output
also lists the device-stress rows of the other crossings. Only the row whose
bound is the corner's own supply counts here.

3. Misses and margins
=====================

Every block works at every crossing, and every run ran to its end with no
ngspice error and no transient operating point. Device stress misses at each
crossing by 0.1 to 2.4 mV, as it does at the three signoff corners. The pair
that holds the largest value moves with the corner:

- xbn.pk to xbn.pgate at ss_1p08V_m40C and ss_rcbcs_1p20V_27C,
- xbn.gp to xbn.pgate at ff_1p08V_85C,
- xbp.a7 to xbp.a8 at ss_1p32V_m40C,
- xbp.a8 to vss at ff_rcwcs_1p20V_27C.

These are the bootstrap's held coupling past the rail of failures note 16,
which stays open in signoff/pending.

The common-mode phase margin is the closest met row: 46.7 deg at
ss_rcbcs_1p20V_27C and 47.1 deg at ff_1p08V_85C, both in the drive
configuration. The differential margin falls to 62.1 deg at ff_1p08V_85C, in
the reset configuration.

At both ff crossings and at ss_rcbcs_1p20V_27C, the operating points of the
ota_loop AC runs needed gmin stepping, and at ff_rcwcs_1p20V_27C six of them
needed source stepping after gmin stepping failed. Each converged, and the
rppd resistors of the bias cell warn there that V(i1,c) exceeds the model's
vmax during those steps. The same warning appears during the operating point
of the sampling run at ss_1p32V_m40C.

The leak bench, added with the kicked gate drives, ran at ff_1p08V_85C on
the extracted core (``signoff sim diagnostics/crossings.toml leak --corner
ff_1p08V_85C``, tree of commit 3d5a3e4). It lost 0.288 LSB against the 0.05
LSB row, and the largest held stress on a kicked gate was 1.189 V against
1.08 V (b_late to topp), because the kick follows the supply while the plate
dip does not (failure note 36). Both stand in signoff/pending. The other
benches were not rerun on the kicked drives, and since that change
diagnostics/crossings.toml gives the filter core its layout key, so a rerun
simulates the extracted core where the figures above came from the
schematic.

4. Cost
=======

The table gives the CPU time of each run, measured by ``/usr/bin/time``
around ``signoff sim`` (``BENCH.CORNER.cpu`` under build/signoff/crossings/).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - comparator (s)
     - startup (s)
     - ota_loop (s)
     - sampling (s)
     - impulse (s)
     - Total (s)
   * - ss_1p08V_m40C
     - 5.7
     - 3.2
     - 6.8
     - 219.1
     - 127.2
     - 362.0
   * - ss_1p32V_m40C
     - 5.5
     - 3.4
     - 6.4
     - 169.2
     - 134.2
     - 318.7
   * - ff_1p08V_85C
     - 7.1
     - 3.8
     - 11.7
     - 158.8
     - 95.5
     - 276.9
   * - ss_rcbcs_1p20V_27C
     - 6.7
     - 2.9
     - 13.9
     - 186.9
     - 133.7
     - 344.1
   * - ff_rcwcs_1p20V_27C
     - 6.0
     - 3.5
     - 27.5
     - 160.4
     - 108.0
     - 305.4

The whole target takes about 27 CPU-minutes.
