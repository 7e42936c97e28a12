..
   ---------------------------------------------------------------------------
   design_review.rst  Findings of the plan review and their cover
   ---------------------------------------------------------------------------

=========================
Flodex design review
=========================

1. Findings
===========

The plan was reviewed before design by reviewers who had no part in it and
worked concrete cases by hand. A second reading of the plan added case S1.
The table gives each failing case, its severity, the fix taken into the design
and the bench or run that covers it. Runs at the slow and fast corners that
still miss are listed in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Every switch at a Vcm of 0.6 V is at or below threshold at ss,
       1.08 V, -40 C, so 10 to 40 ns slots fail by an order of magnitude.
     - serious
     - Vcm = 0.3 V from an rppd divider of vref, NMOS switches with gates at
       vdd, PMOS input pairs in the OTA and the comparator.
     - impulse and adc_dc at ss_1p08V_m40C. impulse printed ron_fb_ohm,
       the on-resistance of the feedback-drive switch, until it ran the
       extracted core, whose devices are renumbered.
   * - R2
     - The feedback drive had 25 ns at a feedback factor of 0.2, so the top
       plates landed 3 to 12 % short of vf.
     - serious
     - Tracking and top reset run under the integration, C1 to C3 leave the
       summing node before the drive, and the drive lasts 40 ns at a
       feedback factor of about 0.8.
     - impulse reads vf on the top plates at the sampling instant.
   * - R3
     - Phases changed on one clock edge, so 100 ps overlaps cost about 2 %
       of both coefficients and shorted the input to vref.
     - serious
     - A 5 ns break-before-make gap at every hand-over that moves charge,
       made by ending the outgoing phase on the falling edge.
     - adc_dc prints min_gap_ns (row phase_gap, 4 ns or more); impulse at
       every corner.
   * - R4
     - 1 ns bridge and d_cosim delays left the comparator 2.3 ns of its
       5 ns window, and a late decision kept the old level silently.
     - serious
     - Bridge and d_cosim delays of 1 ps, dac_bridge edges of 100 ps, real
       delays in kit buffers and the blocks' input inverters.
     - adc_dc prints cmp_slack_ns (row comparator_slack, 0 or more); the
       flow's input delays on outp and outn come with the OpenROAD flow.
   * - R5
     - An overload clear of the -r(n-1) term alone doubled the residue each
       conversion (25.8 dB at 0 dBFS in a behavioural model).
     - serious
     - That clear was dropped. Case S1 below brings a full clear of the
       filter on a clipped code instead.
     - adc_dc opens with six codes at +1.0 V and prints
       recovery_conversions (row overload_recovery); the 0 dBFS and +1 dBFS
       model runs come with the error and noise model.
   * - R6
     - d_cosim outputs start at zero, so the first conversion after power-up
       put an uncleared OTA output on the top plates.
     - moderate
     - While rst_n is low the sequencer holds the filter in reset, the top
       plates at Vcm and valid low. Release is synchronised, starts on a
       conversion boundary and is followed by one cleared conversion.
       Benches discard the first 4 codes.
     - adc_dc, adc_sine and power start from reset; logic_reset comes with
       the Icarus reset test.
   * - R7
     - The impulse bench was ill-defined (3 instead of -1 for the second
       response, offset of tens of percent, one C3 tested).
     - moderate
     - g1 and g2 from top-plate readings, +delta and -delta subtracted,
       impulses at both ping-pong parities, the worse printed.
     - impulse (rows coefficient_2 and coefficient_minus1).
   * - R8
     - A symmetric dummy put the transfer 0.5 LSB off the planned map.
     - moderate
     - P dummy to ground and N dummy to vref, so code 128 is zero input.
     - adc_dc prints the mean code of each level; the agreement bench comes
       with the model.
   * - R9
     - A 128-code whole-converter spectrum would pass an hour of CPU.
     - serious
     - One cap_cmim per bit, kit buffers only where a logic output feeds
       several inputs, 64 coherent codes, decks budgeted in slots.
     - README.md records each bench's CPU time.
   * - R10
     - The logic in d_cosim draws no supply current.
     - moderate
     - The power deck gets the synthesised netlist on kit cells once the
       flow exists.
     - power; listed in signoff/pending until then.
   * - R11
     - The bootstrapped gate reaches about 2.25 V at ff, beyond vdd across
       an uncascoded pull-down.
     - minor
     - Cascoded pull-down.
     - sampling prints max_stress_v (rows device_stress_tt, _ss and _ff,
       at most the corner's vdd).
   * - R12
     - A comparator bench at 0.5 V tests it away from its working point.
     - minor
     - The comparator bench drives it from Vcm through the top-plate
       capacitance.
     - comparator.
   * - R13
     - The unity-feedback reset configuration has the lowest phase margin
       and was not in the stability plan.
     - minor
     - ota_loop covers reset, integration and feedback drive.
     - ota_loop.
   * - R14
     - The noise budget overstated comparator noise and understated the OTA.
     - minor
     - Budget corrected, power re-split.
     - model noise terms, labelled as .noise estimates, come with the model.
   * - S1
     - With the top code at +127 LSB and +1.0 V applied, the clipped loop is
       a double integrator: the residue reaches 55 LSB after ten conversions
       and six codes after a return to 120 LSB are wrong.
     - serious
     - A conversion whose code is 0 or 255 skips its residue read and
       integration and keeps the filter in reset, so the next conversion
       starts from a cleared filter.
     - adc_dc: +1.0 V, then +0.3 FS, prints recovery_conversions (row
       overload_recovery, 2 or fewer).

2. Findings on the first converter
==================================

The first converter that ran was reviewed from its netlists, benches, failure
notes and a clean CI run. The table continues the numbering above.
Findings marked open belong to the corner and mismatch work and stand in
signoff/pending where they hold a row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - adc_sine gave 53.6 dB at tt. One falling edge at 145 ns ended the
       residue read, opened the reference rails and returned the DAC to
       0x80, so C1 to C3 caught a code-dependent charge while a top plate
       dipped to -0.40 V.
     - serious
     - The read now ends on the rising edge at 140 ns, conv falls at
       145 ns and the DAC returns at 155 ns, under the top-plate reset.
     - adc_sine (row conversion_tt); adc_dc's min_gap_ns includes rs
       against conv and against every DAC bit; the impulse deck steps its
       DAC by about 40 LSB on the 155 ns edge; make loop-error prints the
       closed-loop error e(n).
   * - R16
     - Every deck that holds the OTA had no operating point at ss, and at tt
       the converter fell back to a transient operating point.
     - serious
     - Every converter deck and the impulse deck start from a 100 ns
       supply and reference ramp with uic and rst_n low, as at power-up.
       The sequencer runs frst in the cleared conversion, so the
       switched-capacitor CMFB settles before the first kept code. The
       OTA's cascode bias got its own mirror, because from a power-up it
       rested at zero current at ss, and ota_loop sets vntol=30u, so its
       floating filter nodes no longer force a transient operating point.
     - adc_dc, adc_sine, power and impulse at every corner; their logs
       show the uic start and no transient operating point; ota_loop's log
       shows none either.
   * - R17
     - impulse printed g1 = 2 and g2 = -1 when its transients failed, and
       ota_loop printed 180 degrees at ss when every AC run failed.
     - serious
     - Worst-of trackers start empty, and a failed run or measure prints no
       figure.
     - impulse and sampling decks and the ota_loop command;
       tests/test_failed_runs.py runs patched copies of the decks with one
       run or reading made to fail, tests/test_ota_loop.py runs ota_loop on
       a core that fails in integration, and each checks that no figure is
       printed.
   * - R18
     - About 300 whole-converter conversions at 60 CPU-seconds each pass
       CI's 120 minutes on a machine with 2 cores.
     - serious
     - reltol=3e-4 on adc_dc and 1e-3 with a 2 ns step limit on impulse,
       each chosen against a run at 1e-4 (adc_sine keeps 1e-4, see
       doc/failures.rst notes 22 and 26), the overload run merged into
       adc_dc, a 400 ns power-up hold, a four-conversion power average, one
       impulse transient, a 35-conversion sampling deck. adc_sine stays at
       1e-4, because 3e-4 moved it by 3.9 dB (note 26).
     - README.md, CPU table; make cost for the CPU of one conversion.
   * - R19
     - The impulse bench's first transient read 1.918 and -0.947 while the
       second parity read 1.987 and -1.006.
     - moderate
     - One transient fires every impulse from the same cleared state. On
       the extracted core the C3 parities of g2 are 0.76 % apart through
       unequal top-side wiring, which is open (failure note 31).
     - impulse prints each parity's pair.
   * - R20
     - The common-mode loop has no margin over 45 degrees at ss and tt.
     - moderate
     - The CMFB holds a third of the first-stage load and senses through
       50 fF: 54.4 degrees or more at the corners and crossings
       (doc/failures.rst note 28).
     - ota_loop at every corner.
   * - R21
     - ota_loop builds its own copy of the filter network.
     - moderate
     - ota_loop is a command (flodex/ota_loop.py) that takes flodex_filter
       from the configuration, schematic or extracted, and cuts the loops
       at the gates on sump, sumn and cmfb. The extracted core runs
       through it since the layout key was added (R29).
     - ota_loop.
   * - R22
     - At ff a full-scale input reads 251 to 254, through weak-inversion
       leakage of the off top-plate switches.
     - minor
     - Rated too low: the leak was the converter's main distortion at ff
       (R30), where it is now mended by kicked gate drives.
     - adc_dc prints clipped_code (row full_scale); the leak bench (row
       leak).
   * - R23
     - device_stress misses by about 1 mV held for 1 ns.
     - minor
     - Kept as a row. Three attempts are recorded, the best at 0.5 mV over
       vdd, with the analysis that finds the row out of reach as written
       (failure note 16).
     - sampling.
   * - R24
     - The CPU budget was out of reach with the first levers.
     - serious
     - As R18, with the budget table of runs, conversions and the CPU a
       conversion of a two-conversion deck (make cost) in README.md. The
       locked records took 306 CPU-minutes in the CI run of commit 5120d72
       and 171 in that of b8f101c on a faster machine, where adc_sine still
       took 41.5 minutes, more than the 40 of a run; this stands in
       signoff/pending as cpu_budget.
     - README.md against the CI run.
   * - R25
     - Capacitor values read from the netlist text carry no mismatch.
     - moderate
     - The model will measure the CDAC bit weights in each sample's run.
     - comes with the error and noise model.
   * - R26
     - The overload clear fires on code 255 within one LSB of the rail
       without clipping.
     - minor
     - The usable range is stated as +125 and -126 LSB.
     - logic bench at both rails and the model's 0 dBFS case, which come
       with the model.
   * - R27
     - With 257 units a side, +0.3 FS gives a mean code of 166.55.
     - minor
     - /257 in the model's map and in README.md.
     - agreement bench, with the model.
   * - R28
     - On the extracted core the two C3 parities of g2 are about 0.8 %
       apart (-0.9950 and -0.9874 at tt), against 0.005 % on the schematic.
     - moderate
     - Open. C3B's top-side plate carries 1.1 fF more wiring than C3A's and
       couples 3.7 fF to outn (failure note 31); the two groups need equal
       top-side wiring.
     - impulse prints each parity's pair on the extracted core.
   * - R29
     - The extracted core gave 57.8 degrees of differential margin in reset
       at ff against 60.
     - moderate
     - The OTA zero resistors went from 0.6 to 0.82 kOhm: 66.9, 70.0 and
       61.9 degrees at tt, ss and ff on the extracted core (failure note
       32).
     - ota_loop at every corner.

3. Findings on the drawn core
=============================

The drawn core was reviewed from its netlists, the codes of the converter
benches at each corner and a clean CI run of commit 6fa2a00, with reruns of
adc_sine that saved the top plates. The table continues the numbering. R32
concerns the error and noise model, which is not built yet, and stands with
it in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R31
     - conversion_tt was met by 0.29 dB (64.29 dB) and had read 72.1 dB on
       a design that differed only in the OTA zero resistors.
     - serious
     - The row reads the residue-corrected figure of R37, and the floor of
       each converter deck's setting is measured against tighter ones
       (failure note 34).
     - adc_sine at tt in CI; make cost (two-conversion floor study) and
       adc_sine at reltol 3e-5 (diagnostics/floor.toml), note 34.
   * - R33
     - adc_dc at reltol 3e-4 spread its +0.3 FS codes over 162 to 170 and
       moved its 24-code means by 0.3 LSB between runs.
     - moderate
     - adc_dc runs at reltol 1e-4 with rshunt, where its codes span 165 to
       168, and judges the step on corrected means. The setting for a
       24-code mean within 0.05 LSB of a tighter reference is named in
       note 34.
     - adc_dc at every corner; note 34.
   * - R34
     - The model, agreement and logic benches would take CI past 200
       CPU-minutes, with adc_sine at the 40-minute cap.
     - moderate
     - adc_dc now holds 25 conversions instead of 59 (about 15 CPU-minutes
       a run, 27 with the kicked gate drives). adc_sine at 3e-4 fails the
       floor study (57 wrong decisions), so it stays at 1e-4. The README
       gives the time of each bench from the CI run; the kicked drives took
       adc_sine to about 65 CPU-minutes, over the 40 of a run (pending as
       cpu_budget).
     - README.md, CPU table.
   * - R36
     - The README gave conversion_tt from the CI run of an older design.
     - minor
     - Every figure of the results table comes from the CI run of the
       commit that it describes, and names it.
     - README.md against the CI run.
   * - R37
     - The plain 64-code SNDR is a random draw of the loop's quantization
       error: an ideal loop reads 61 to 89 dB with tone phase and offset.
     - serious
     - adc_sine judges y(n) + r(n) - 2 r(n-1) + r(n-2), with r read from
       the top plates and scaled by a fit of the DAC's own steps, against
       its in-band error plus the shaped quantization noise of the
       record's residue variance. The plain figure is printed as
       sndr_plain_db. On a behavioural loop the corrected figure spans
       79.5 to 83.2 dB over 2,000 draws (81.2 dB in theory), against 61.1
       to 89.1 dB for the plain one; the review's 0.2 dB was not found,
       because the variance of 64 residues is itself a draw of about
       0.5 dB rms.
     - tests/test_residue.py (ideal loop, compressed peaks, sign and
       scale of r, bad input); adc_sine at tt: 72.55 dB corrected, 64.29
       dB plain.
   * - R41
     - At reltol 3e-4 the comparator decided against inputs of up to
       5.1 mV (43 of 400 decisions at tt).
     - serious
     - Every converter deck prints wrong_decisions (decisions against the
       sign of the input at the clock edge by more than 0.5 mV) and
       residue_rms_lsb. The row decisions holds adc_dc at 0. adc_dc moved
       to reltol 1e-4 with rshunt.
     - adc_dc at every corner (row decisions); tests/test_converter.py
       (a planted wrong decision, a late decision, missing outputs).
   * - R30
     - The top-plate leak was the converter's main distortion: adc_sine
       read 44.6 dB at ff on the corrected figure, with bin 3 at -44.7 dBc,
       because the MSB trial takes a plate to -0.24 V and the off switches
       on it conduct.
     - serious
     - Every off switch on a top plate (feedback drive, C1 and C2 read, C3A
       and C3B read, top reset) has a kicked gate drive that takes its gate
       to about -0.3 V at tt and -0.45 V at ff for the search, from the
       first conversion after reset and in clipped conversions (failure
       note 35).
     - leak bench at every corner (row leak); adc_dc (row full_scale);
       adc_sine at tt in CI and at ss and ff with make sine-corners.
   * - R35
     - Full scale at ff read 249 with no row to hold it.
     - moderate
     - Row full_scale holds adc_dc's clipped_code at 255 at every corner. It
       is a coarse check: 255 holds while the shortfall stays under about
       1.5 LSB, which the leak row covers.
     - adc_dc at every corner.
   * - R38
     - A DC sweep cannot measure the leak of a kicked gate, which is
       negative only in a transient.
     - serious
     - The leak bench is a transient with the real drivers and phases, and
       reads the plate voltage from the same run.
     - leak bench at every corner.
   * - R39
     - A clipped code of 255 is blind to a leak under about 1.5 LSB.
     - serious
     - The leak bench runs the core and the CDAC as impulse does, after
       power-up and four running conversions, holds each plate at the MSB
       trial of a full-scale input (0x80 at +1.0 V and -1.0 V) through the
       search, and prints the charge lost in LSB, scaled by a 64-code DAC
       step of the same run. Row leak holds it at 0.05 LSB or less.
     - leak at every corner; tests/test_leak.py.
   * - R40
     - A kicked gate puts its devices beyond vdd, and the kick is smaller at
       ff and 1.08 V while the plate dip is not.
     - moderate
     - The leak bench prints the largest voltage from a kicked gate to a
       terminal of its devices while the gate is below ground, held 1 ns,
       and the reverse bias of the PMOS drains on it, within BVPNW (12 V)
       of the SG13G2 Process Specification Rev. 1.2, Section 2.2. Rows
       kick_stress_tt, _ss and _ff and kick_junction hold them. At ss the
       stress misses in the cleared conversion after reset, and at the ff,
       1.08 V crossing the leak misses (failure note 36).
     - leak at every corner; make crossings (leak at ff_1p08V_85C).
