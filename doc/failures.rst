..
   ---------------------------------------------------------------------------
   failures.rst  Design failures met, with cause and fix
   ---------------------------------------------------------------------------

===========================
Flodex design failures
===========================

Each note gives what failed, its cause and the fix. Notes are in the order
the failures were met.

1. Logic outputs above bit 31 alias
===================================

With a 34-bit d_cosim output vector, the phases came out two places off
(the node wired as fb carried trk). A one-hot walking pattern showed that
bits 32 and 33 of a Verilator port land on the nodes of bits 0 and 1, so
d_cosim handles only the low 32-bit word of a wider port. The output vector
was cut to 26 bits by dropping the separate N-side DAC bits: the CDAC takes
the N-side levels from the complement of dp, which its input inverters give
anyway.

2. meas finds nothing once XSPICE devices are present
=====================================================

In a deck with adc_bridge, d_cosim and dac_bridge instances, every
``meas tran`` on a node vector (``v(a)``, ``i(vdd)``) failed with "out of
interval", while the vectors held the right waveforms. The same measure on a
copy made with ``let`` works. The converter decks measure ``let`` copies, and
the longer figures are taken by the Python post scripts from wrdata files.

3. Sizing tables with constant columns
======================================

The first gm/ID tables held the same gm and capacitances in every row.
Without a save line, ngspice evaluated the device probes only at the end of
the DC sweep. Every probe is now saved before each sweep, and the script
rejects a current that does not rise with Vgs. A first limit of a 1000-fold
rise failed for long devices at ff, 85 C, which already conduct at 0.1 V, and
was set to tenfold.

4. Top-reset leakage into a dipped top plate
============================================

A 2 um top-reset switch leaked 0.29 uA into the N top plate at ff, 85 C while
the MSB step pulled that plate to -0.2 V, losing 0.084 LSB a conversion
against the 0.05 LSB budget. With its gate at 0 V and its source below
ground the switch is on in weak inversion. It was cut to 1 um (0.042 LSB),
which makes it 4.2 kOhm at ss, so the feedback drive, not the reset, settles
a large top-plate kick.

5. Bit capacitors off their unit count at the capacitor corners
===============================================================

Near-square cap_cmim instances matched their unit count only at the typical
capacitor corner, because area and edge capacitance scale apart at the
others. The MSB was 0.33 unit short. Each bit is now a strip with exactly the
area and perimeter of its units.

6. Capacitors above the cmim cell limit
=======================================

The 9.9 pF vref and 32 pF vcm decoupling capacitors exceeded the largest
cap_cmim cell (8 pF). They are split into several instances.

7. Bias current off target
==========================

With a 40 um rppd the constant-gm reference gave 18.6 uA at tt instead of
20 uA, because its devices sit in moderate inversion, away from the square
law. The resistor was shortened to 37.5 um (20.3 uA).

8. A stuck start-up read as fast
================================

The first 2 % settling search reported almost zero for a reference stuck at
zero current, because zero is its own final value. A final current below
5 uA now counts as the whole 20 us run, so a failed start-up fails the row.

9. Comparator decision flipped by the time step
===============================================

The comparator bench with a 200 ps step flipped a 1 mV decision at ss. The
bench limits the step to 20 ps; 10 ps moves the delay by under 1 %.

10. Comparator preamplifier gain of two
=======================================

The first comparator cut had a preamplifier gain of only about two, because
the latch fell as soon as its tail turned on. The injection PMOS is now eight
times the latch NMOS and the latch tail is weak, for a gain of about four
with 74 fF integration capacitors.

11. Bootstrap transients beyond vdd
===================================

Four slips in the bootstrap each put more than vdd across a device for
nanoseconds. The bottom plate dipped to -0.46 V at track start while the gate
charged from the floating capacitor, so a hold device now keeps it until the
gate is charged. A long-channel delay inverter kicked its own output to
-0.55 V through its gate-drain capacitance, fixed with L of 0.5 um and a MIM
load. At track end the gate lagged a falling bottom plate and the cascode
opened early, leaving 1.43 V across it, so the bottom plate is pulled down
gently and the cascode and pull-down open 1.4 ns and 2 ns later, with the
boost cut to 0.8 vdd. A charge-sharing capacitor on a NAND internal node made
the pull-down grip early, and was removed.

12. Bootstrap too slow to open at ss
====================================

At ss the boosted gate was still high 7 ns after trk fell, with the reference
switches due 5 ns after it. Smaller delay capacitors and a 4 um pull-down
stack bring the gate below 0.2 V in 3.5 ns.

13. Node pairs read wrongly in the stress loop
==============================================

ngspice's foreach splits words at commas, and v(0) is no vector, so the first
stress loop read wrong values without an error. The loop walks an indexed
list, and ground is the net vss.

14. Device stress of every switching node above vdd
===================================================

The first stress figure took the instantaneous peak across each device pair
and read 40 to 90 mV over vdd at every corner. All of the excess came from
100 ps switching edges, which overshoot any CMOS node (a chain of kit
inverters at tt reaches 1.31 V and -0.09 V). The figure now counts a voltage
held for 1 ns, which still catches a boosted gate left across a device.

15. Bootstrap bottom plate released too early
=============================================

The bottom-plate hold let go 1.3 ns into the track, while the top of the
boost capacitor still shared charge with the gate and the input still settled
from the bottom-plate kick. The floating bottom plate followed to -40 mV and
the slow lift through XM9 held 1.227 V across XM11 and XMp for 4 ns at tt. The
hold now lets go 1.9 ns into the track with a slow edge, XM9 is four times
stronger, XM11 is driven by a short pulse (pk) instead of gp, and XMq keeps
pgate at or below the top plate while it recharges.

16. Held coupling of a millivolt past the rails
===============================================

After the fix above the sampling bench still reads 0.9 to 1.1 mV over vdd
held for 1 ns at every corner: a slow delay-stage edge into a NAND whose
output is held pushes that output just past the rail, and the bottom plate
dips by a few millivolts while its hold device turns off. A smaller XM11 with
a slower pulse only moved the excess to another node, and a longer delay
chain failed its operating point at ss and opened the gate late. This stays
open in signoff/pending.

Waveforms of the sampling deck at tt (conversion 5, a copy of the deck that
signoff wrote, commit cfa21a8) place the excess at tt on XMp: pgate dips below
vss while gp sits at vdd. The bottom plate falls to -19.5 mV while XM8
charges the gate through XMbs, pgate follows it through XM11, and the falling
edge of pk then pushes pgate about 10 mV below the plate, from where the weak
XM10 lets it recover in about 2 ns. With pgate mended, the delay stage XMi7
would still read 1.20048 V at each hold start, a figure close to what
reltol=1e-4 resolves on 1.2 V, and not yet run at a tighter tolerance. A wider
XMbs, a longer XMkn1 and XMkn2, a larger XCpg or a wider XM8 are the sizing
changes that follow from this; the third attempt below simulated them.

The third attempt changed one device at a time from the bootstrap of commit
e981194 and ran the sampling deck at tt (``signoff sim signoff/flodex.toml
sampling --corner tt_1p20V_27C``). The table gives the held stress and the
pair that sets it.

.. list-table::
   :header-rows: 1

   * - Change
     - max_stress_v (V)
     - Pair
   * - none
     - 1.20091
     - xbn.gp, xbn.pgate
   * - XMbs 12 um, 4 fingers
     - 1.20269
     - xbn.gp, xbn.pgate
   * - XMkn1 and XMkn2 L 2 um
     - 1.20230
     - xbn.q2, vss
   * - XCpg 20 fF (3.65 um)
     - 1.20120
     - xbn.gp, xbn.pgate
   * - XM8 8 um, 4 fingers
     - 1.20047
     - xbn.gp, xbn.pgate
   * - XM8 12 um, 6 fingers
     - 1.20052
     - xbn.gp, xbn.pgate
   * - XM8 8 um and XMbs 12 um
     - 1.20287
     - xbp.pgate, vdd
   * - XM8 8 um and XCpg 20 fF
     - 1.20091
     - xbn.gp, xbn.pgate
   * - XM8 8 um and XMkn1, XMkn2 L 2 um
     - 1.20228
     - xbn.q2, vss

XM8 of 8 um is kept. It charges the gate sooner, so bot is back within 2 mV
of ground 0.5 ns into the track (13 mV before), but the falling edge of pk
still pushes pgate about 12 mV below bot while XMbs lets go. At the other
corners it read 1.08072 V (xbn.a1 against xbn.a2) and 1.32061 V (xbp.a2
against xbp.a3). With the scratch top-reset drive of note 20 in the CDAC as
well, ``signoff sim signoff/flodex.toml sampling`` gave the figures below,
the best of the three attempts. spice/flodex_cdac.spice does not hold that
drive (note 20).

.. list-table::
   :header-rows: 1

   * - Corner
     - max_stress_v (V)
     - Pair
     - sampling_sfdr (dB)
   * - tt_1p20V_27C
     - 1.20063
     - xbn.gp, xbn.pgate
     - 106.6
   * - ss_1p08V_m40C
     - 1.08072
     - xbn.a1, xbn.a2
     - 98.6
   * - ff_1p32V_85C
     - 1.32061
     - xbn.a2, xbn.a3
     - 109.7

The row is out of reach as written. Its bound is exactly vdd, so every pair
must stay inside the rails through every 1 ns window, and the deck runs at
reltol=1e-4, which resolves about 0.12 mV on 1.2 V. A copy of the tt deck
with XM8 at 8 um and the CDAC of e981194, run at reltol=1e-5, read 1.20046 V
for the pgate pair against 1.20047 V at 1e-4, so that excess is physical.
The same copy read the delay-stage output a7 at 1.20014 V at 1e-4 and at
1.20000 V at 1e-5, so excesses near 0.1 mV are not resolved by the deck. At
1e-5, 54 of the 218 pairs still exceed vdd for 1 ns, all but the two pgate
pairs by less than 0.1 mV. Any node that a transistor holds at a rail moves
past it while a slow edge couples in. A kit NAND whose output is held high
by a 1 um PMOS, with 5 fF of load, reads 0.08, 0.42 and 0.23 mV above vdd
held for 1 ns when its other input ramps in 2, 4 or 8 ns, the same at reltol
1e-4, 1e-5 and 1e-6 (scratch deck at tt). The bootstrap needs its slow edges
(notes 11 and 15), and every sizing change of the second and third attempts
moved the excess to another node instead of removing it. The best excess is
0.6 mV at tt, 0.7 mV at ss and 0.6 mV at ff, under 0.06 % of vdd and far
below the 2.0 V BVDSS of the thin-oxide devices. The rows stay in
signoff/pending with these figures.

17. Stress pairs written by hand
================================

The stress check listed its node pairs by hand, so the pairs of the new
bootstrap devices were missing and one listed pair no longer belonged to any
device. The list is now generated from the netlists by
scripts/stress_pairs.py, and a test fails when the deck is out of date.

18. No operating point for the whole converter at ss
====================================================

At ss_1p08V_m40C every deck that holds the OTA (adc_dc, overload, power,
impulse, ota_loop) stops at its operating point with "timestep too small"
(at the vcm node in ota_loop, at vref in the converter decks). The
switched-capacitor common-mode feedback leaves the OTA's feedback gate with no
DC path, and the bench-side aid that sets it in impulse and ota_loop does not
carry the converter decks. The converter and impulse decks now start from a
supply ramp with uic and rst_n low, so they need no operating point (note 24
gives what that start then showed).

19. Impulse transients that fail or start off
=============================================

In the run of .ci/run at commit f655917, some impulse transients (one parity
at ff, at ss, and in mismatch samples 2, 4 and 9 at tt) stopped at their
first time point with "timestep too small", and at tt the nominal run's
first parity gave g1 = 1.918 and g2 = -0.947 while the second gave 1.988 and
-1.006. The deck now fires all four impulses in one transient from a supply
ramp, with a cleared conversion before each impulse, and prints no
coefficient when any reading fails. Its two parities then agree within
0.005 % (signoff sim impulse at tt_1p20V_27C and ss_1p08V_m40C).

20. Full scale short at ff
==========================

In the overload run at ff_1p32V_85C, +1.0 V in gave codes of 251 to 254
instead of 255, while tt gave 255. At 85 C the off NMOS switches on the top
plates conduct in weak inversion when the MSB step takes a plate below
ground, and the 16 um feedback-drive switches add to the top-reset leakage
that the charge budget of 0.05 LSB allowed for.

A scratch overload deck measured the leakage. It holds +1.0 V through five
conversions after the cleared one, with a 0 V source in series with every
switch on the top plates, and uses the filter and OTA of commit e981194. It
ran with signoff sim on a scratch configuration that takes copies of the
cells, changed as each table says, as their schematics. Each
figure below is the charge that a switch passes into the P top plate from 45
to 128 ns of the fifth conversion, less the same charge at ss_1p08V_m40C,
where nothing leaks and about -2 fC of capacitive displacement remains. One
LSB is 2 Cu Vref, 40 fC, so the budget is 2 fC. At ff the P plate dips to
-0.22 V, not -0.15 V, because the input switches' turn-off at 40 ns first
lowers both top plates by about 0.12 V. The table gives the share of each
switch in the design of e981194 (codes 249 and 250).

.. list-table::
   :header-rows: 1

   * - Switch
     - Cell
     - W / L (um)
     - Charge at ff (fC)
     - LSB
   * - XMFBP
     - flodex_filter
     - 16 / 0.25
     - 111.0
     - 2.78
   * - XMRTP
     - flodex_filter
     - 4 / 0.25
     - 28.1
     - 0.70
   * - XMATP, XMBTP
     - flodex_filter
     - 2 / 0.25
     - 11.9 and 7.2
     - 0.30 and 0.18
   * - XMtp
     - flodex_cdac
     - 1 / 0.13
     - 0.9
     - 0.02
   * - all
     -
     -
     - 159
     - 3.98

At tt the same switches pass 20 fC (0.50 LSB), and the codes alternate
between 254 and 255. The N plate stays above 0.2 V and passes under 0.5 fC.

A longer channel does not help (note 29), so the fix takes the gates of the
off switches below ground. A scratch copy of the CDAC pulled rsti down by a
PMOS to about one threshold and kicked it about 3 ns later through a 15 fF capacitor,
to -0.21 V at ff, -0.09 V at tt and +0.03 V at ss, where nothing leaks. Only
PMOS drains touch rsti, and its pull-up is cascoded, so no gate, drain or
source pair sees more than vdd, while two PMOS drains sit up to 1.5 V below
their wells at ff. XMtp then passed no charge beyond the ss
displacement, the coefficients stayed at g1 = 1.9851 and g2 = -0.9937 against
1.9850 and -0.9938 (signoff sim impulse at tt, scratch configuration with
the filter of e981194), and sampling_sfdr at ff rises from 90.9 dB to
109.7 dB, because the top-reset leakage no longer reached the held top plate.
This copy is not in spice/flodex_cdac.spice, because of the stall at tt
described at the end of this note.

The filter's switches remain, and the codes at ff stay at 249 and 250. The
table gives what scratch copies of flodex_filter.spice gave in the overload
deck at ff. Rows marked e981194 ran with the CDAC of that commit, whose XMtp
adds about 1.3 fC.

.. list-table::
   :header-rows: 1

   * - Filter change
     - rsti
     - Codes at ff
     - Charge (fC)
     - LSB
   * - none
     - kicked
     - 249 250 250 250 250
     - 159
     - 3.98
   * - L 0.13 um for XMFBP (20 um), XMRT (5 um), XMAT and XMBT (2.5 um)
     - e981194
     - 253 254 254 254 254
     - 61
     - 1.52
   * - as above with XMFBP at 10 um
     - e981194
     - 254 255 254 255 255
     - 33
     - 0.83
   * - ideal -0.3 V on fb_on, read_late, a_late and b_late
     - ideal -0.3 V
     - 255 255 255 255 255
     - 0.1
     - 0.003
   * - fb_on kicked below ground as rsti
     - e981194
     - 253 252 252 252 253
     - 73
     - 1.83
   * - fb_on kicked, XMRT, XMAT and XMBT at L 0.13 um
     - kicked
     - 255 255 255 255 255
     - 17
     - 0.43
   * - fb_on, read_late, a_late and b_late kicked
     - kicked
     - 242 247 255 255 255
     - 0.5
     - 0.012

The sixth row, with the kicked fb_on and short read switches, also gave 255 in
every conversion at tt and ss, with 0.6 fC at tt, and g1 = 1.9874 and
g2 = -0.9950 (impulse at tt). The kicked fb_on sits at -0.31 V through the
whole conversion at ff and XMFBP then passes nothing. Only the last row meets
the budget, and only after each read switch has been read once (note 30).
Until the filter takes one of these, full scale at ff stays short by up to
6 LSB and this note stays open.

The overload deck with that CDAC copy (filter of e981194) stopped
at tt with "timestep too small" at 110.5 ns of the fourth conversion, inside
a comparator decision as in note 27. The same deck with the CDAC of e981194
ran through (254 255 254 255 254), as did the run with the kicked fb_on and
short read switches (255 in every conversion). A copy of the deck with the
input of adc_dc, which returns to +0.3 FS 80 ns into the fourth conversion,
ran through at tt with the CDAC copy (codes 254 255 254 255 165 168). The
whole adc_dc has not been run on it.

21. Whole-converter SNDR of 53.6 dB at tt
=========================================

The adc_sine bench in the run of .ci/run at commit f655917 gave 53.6 dB over
64 codes at tt_1p20V_27C, against the 64 dB row. Bins 2 to 4 of the band sit
at -68, -58 and -55 dBc. A behavioural loop with the measured coefficients of
both ping-pong parities (1.918 and -0.947, 1.988 and -1.006) gives 78 dB, and
the same transistor SAR, CDAC, comparator and bootstraps with an ideal
stand-in filter (scratch run, coefficients near 2.05 and -1.02) gave 66.9 dB.
The excess therefore comes from the transistor filter in closed loop and not
from its small-signal coefficients. The cause was the hand-over at 145 ns:
one falling edge ended the residue read, opened the reference rails and
returned the DAC to 0x80, so C1 to C3 caught a code-dependent charge while
the DAC kicked the top plates (finding R15 in doc/design_review.rst). The
read now ends on the rising edge at 140 ns and the DAC returns at 155 ns.
adc_sine then gave 69.57 dB at tt_1p20V_27C (signoff sim adc_sine at
reltol=1e-4), and make loop-error at tt on commit 567c85d fitted g1 = 1.9845
and g2 = -0.9895 in closed loop with e(n) of 0.078 LSB rms over 24
conversions, against 0.28 LSB rms before the change.

22. Comparator held balanced by the time step
=============================================

With the converter decks at reltol=1e-3 (1,540 time points a conversion
against 2,830 at 1e-4), adc_dc at ff_1p32V_85C lost 21 of 488 comparator
decisions: neither output rose within the 5 ns pulse, the logic kept those
bits, and the codes swung by 15 LSB. The comparator bench, run with the
converter's 0.5 ns step and reltol=1e-3, gave no decision at 1 mV either,
while with its own 20 ps step limit it decides in 0.46 ns at 1 mV and 0.65 ns
at 1 uV. Gear steps of a few hundred picoseconds damp the latch's
regeneration, so a balanced latch stays balanced. The bench decided at
10 uV with reltol times trtol at 2.1e-3 or less (3e-4 with the xtrtol of 7
that the decks use) and failed at 3e-3 and above. The converter decks now
run at reltol=3e-4 (2,120 time points a conversion).

23. Common-mode reference too slow for a power-up start
=======================================================

The converter decks start from a supply ramp. With 10 kOhm divider units,
vcm charged its 32 pF through 21 kOhm (0.67 us), so the first codes of a run
saw vcm 30 to 60 mV low and the +1.0 V input read 251 to 254 at tt: the MSB
step took the N top plate further below ground, where the off switches
leak. The divider units are now 3 kOhm (33 uA from vref, 0.2 us), so vcm
settles within the 400 ns power-up hold.

24. OTA held off after a power-up at ss
=======================================

Started from a supply ramp, the impulse bench at ss_1p08V_m40C read g1 of
about 0: the OTA stayed off for 6 us. Its cascode bias took its current from
vbp, while vbp's own branch runs through the cascode XMBPC whose gate is
vcasn, so the two rested together at zero current (vbp at vdd, vcasn at 0).
The cascode branch now has its own mirror from ibias (XMCS, XMCG), and
impulse at ss reads g1 = 1.983 and g2 = -0.992.

25. Transient operating points of ota_loop at ss
================================================

In the drive configuration every filter capacitor node is held only by
switch leakage, and at ss Newton's updates on them stayed above the default
vntol of 1 uV, so ngspice fell back to a transient operating point, which
gave a common-mode margin of 44.1 degrees against 50.1 degrees at the true
DC point. The deck now sets vntol=30u (8 uV was the least that converged),
and no operating point of the deck goes through the fallback.

26. Timestep too small in adc_sine at reltol=3e-4
=================================================

At reltol=3e-4 adc_sine stopped with "timestep too small" at 7.51 us, half
a nanosecond into a comparator decision, and stopped at the same instant
with itl4=40. adc_sine keeps reltol=1e-4, where it runs through: 70.9 dB
(signoff sim at tt on the design of commit 83903be, 73 minutes).

With rshunt=1e12, which lets adc_dc run through at ss (note 27), adc_sine at
3e-4 also ran through, in 52 minutes, but gave 67.0 dB (signoff sim at tt on
commit cfa21a8). That is 3.9 dB below the run at 1e-4, far outside the 0.5 dB
allowed to a looser tolerance, so the integration error at 3e-4 is itself
near -67 dBFS in band and the deck stays at 1e-4.

A step limit of 2 ns in place of 0.5 ns at 1e-4 (tran 2n) took 188,000 time
points against 198,000 and 55 minutes, and gave 68.2 dB (signoff sim at tt on
commit cfa21a8). So the 0.5 ns limit holds the figure, and the spread of these
three runs says that the integration error at 1e-4 is not far below the
converter's own in-band error. A reference at a tighter tolerance has not
been run.

27. Timestep too small in adc_dc at ss
======================================

At ss_1p08V_m40C the adc_dc transient stops with "timestep too small": at
reltol=1e-3 at 8.15 us, 1.4 ns into a comparator decision, and at reltol=3e-4
at 10.76 us, 1.3 ns into the bit-1 decision of conversion 51 (CI run of
commit 6b534da). The 50 codes before that stop read 255 at +1.0 V and 163 to
171 at +0.3 FS. adc_dc therefore gives
no figure at ss, and its rows stand in signoff/pending. The same deck at ss
with reltol=1e-4 (signoff sim, scratch copy) stopped the same way at 6.55 us,
0.7 ns into the bit-2 decision of conversion 30, so a tighter tolerance does
not cure it: every stop falls in the comparator's regeneration at ss. The
deck at ss with reltol=3e-4 and rshunt=1e12 (a 1 TOhm conductance on every
node) ran through and gave a step error of 0.125 LSB (means 166.33 and
166.96), codes of 255 at +1.0 V, recovery in 0 conversions, 2.75 ns of
comparator slack and a 4.84 ns smallest phase gap. At reltol=2e-4 without
rshunt it also ran through (0.083 LSB, 2.81 ns of slack).

The deck now sets rshunt=1e12 at reltol=3e-4. Runs of it at all three corners
(signoff sim on the tree of commit cfa21a8 with that option) gave 0.083 LSB at
tt (means 166.46 and 166.88), 0.125 LSB at ss (166.33 and 166.96) and
0.042 LSB at ff (166.38 and 166.92), recovery in 0 conversions and a phase gap
of 4.84 ns or more everywhere. At ff every code equals that of the run without
rshunt, and at tt one code of the 24 at the upper level moved by one.

28. Common-mode margin below 50 degrees in the drive configuration
==================================================================

The common-mode loop had its least margin in the feedback-drive
configuration: 46.7 degrees at ss_rcbcs_1p20V_27C and 47.1 at ff_1p08V_85C
(doc/crossings.rst). ota_loop now cuts the loop at the XMQ gate of the
filter core's own netlist and keeps the 8 kOhm cmfb switch of the sensing
set in the loop, and it reads 45.2 and 46.0 degrees there on the old sizes.
The CMFB held half of the first-stage load (XMLP, 14 uA) through 100 fF
sense capacitors against the 42 fF gate of XMQ, so the loop crossed at 36 to
43 MHz, where the vload node and the sense switch add about 40 degrees of lag
to the first-stage pole.

Seen at the XMQ gate, the common-mode loop starts near 180 degrees. The
summing nodes carry the output common mode back into the input pair, through
CF while driving and through XMFR in reset, and the tail, which follows its
input, moves the fold currents the same way: a positive loop with a gain of
about 15 at tt, which the CMFB overrides. With the summing nodes held at vcm
by 1 uF in a scratch copy of the drive deck at tt, the CMFB loop alone read
52 dB and 51.2 degrees on the old sizes, about 3 degrees more than in place.
A tail of twice the length (XMT 96u/1u) made the margin worse (37.5 degrees
in drive at ss_rcbcs_1p20V_27C, scratch run of ``python3 -m
flodex.ota_loop``), so the tail's output resistance is not the lever.

The CMFB now holds a third of the load: XMLP and XMFP are both 12u (10 and
20 uA at tt), and the sense capacitors are 50 fF. The common-mode crossing
falls to 23 to 27 MHz in drive, and vload carries less gate. The wire loads
of the OTA were removed at the same time. A quarter of the load (XMLP 9u,
XMFP 13.5u) gave 56 to 61 degrees in drive in the same scratch runs, but the
reset operating point then failed at tt_1p20V_27C and ss_rcbcs_1p20V_27C and
ended in the transient fallback, so a third was kept.

The table gives the worse configuration of each loop before and after the
change, from ``signoff sim signoff/flodex.toml ota_loop --corner NAME`` (the
three locked corners) and ``signoff sim diagnostics/crossings.toml ota_loop
--corner NAME`` (the crossings), both with ``--schematic``, on a filter core
without wire loads and with 5.93u capacitor units. The before columns run the
OTA netlist of commit e981194 through the same bench. The ss_1p08V_m40C
crossing is the locked slow corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - DM before (deg)
     - DM after (deg)
     - CM before (deg)
     - CM after (deg)
   * - tt_1p20V_27C
     - 67.3
     - 69.4
     - 48.2
     - 57.1
   * - ss_1p08V_m40C
     - 69.4
     - 70.2
     - 47.3
     - 56.3
   * - ff_1p32V_85C
     - 62.8
     - 64.9
     - 47.5
     - 57.1
   * - ss_1p32V_m40C
     - 69.5
     - 70.4
     - 50.5
     - 59.5
   * - ff_1p08V_85C
     - 62.5
     - 64.5
     - 46.0
     - 54.4
   * - ss_rcbcs_1p20V_27C
     - 64.3
     - 66.3
     - 45.2
     - 54.6
   * - ff_rcwcs_1p20V_27C
     - 70.0
     - 71.4
     - 50.7
     - 59.2

The worst common-mode figure is in drive at every corner, and the worst
differential one is in reset or drive, never in integration. The coefficients do not move: impulse at
tt_1p20V_27C with ``--samples 0 --schematic`` on the same filter core reads
g1 = 2.0041 and g2 = -1.0037 before and g1 = 2.0042 and g2 = -1.0035 after.

On the extracted core (``signoff sim signoff/flodex.toml ota_loop --corner
NAME`` without ``--schematic``, the GDS of the new sizes) the common-mode
margin holds, at 55.5 degrees (tt), 54.4 (ss) and 55.4 (ff), but the
differential one in reset falls to 62.8 degrees at tt and 57.8 at ff, below
the 60 of ota_dm_stability: the drawn core costs the unity-feedback loop
6.6 degrees at tt and 7.1 at ff. This is open. The reset operating
point of the extracted core at ff was found on the third set of guesses, and
that run took 419 CPU-seconds.

29. A longer switch leaks more
==============================

A longer channel was the first fix considered for the top-plate leakage of
note 20, but the off current of the kit's NMOS rises with length up to about
0.5 um. The table gives operating points of a 4 um sg13_lv_nmos from
scratch ngspice decks, with its gate at 0 V, its source at -0.15 V and its
drain at 0.3 V for the leakage (ff, 85 C), and at 0.3 V with the gate at vdd
for the on-resistance (ss, -40 C).

.. list-table::
   :header-rows: 1

   * - L (um)
     - Leakage at ff (uA)
     - On-resistance at ss (Ohm)
   * - 0.13
     - 0.27
     - 615
   * - 0.25
     - 1.57
     - 496
   * - 0.5
     - 2.52
     - 664
   * - 1
     - 2.14
     - 1099
   * - 2
     - 1.43
     - 1981

The product of leakage and on-resistance is lowest at 0.13 um, 4.7 times
below 0.25 um, so a switch on a top plate is drawn at the minimum length and
widened for its on-resistance. Length alone cannot reach the budget: the
filter's switches at 0.13 um still leak 33 to 61 fC a conversion (note 20).

30. Kicked read-switch gates start at one threshold
===================================================

In a scratch copy of the filter whose read_late, a_late and b_late drivers
were built like the rsti drive of note 20, the first two overload
conversions at ff read 242 and 247. A PMOS pull-down leaves such a gate at
about one threshold (0.06 to 0.19 V at ff) until its first kick, and the kick
follows the end of the first read, so after power-up the read switches
conducted in weak inversion. Between reads each gate also rises by about
40 mV a conversion through the off devices of its driver, so a long run of
clipped conversions, which skip the read, would bring the leakage back. The drive of
fb_on and rsti does not have this flaw, because fb and rst_top pulse in
every conversion. A refresh of the read-switch gates must fall outside the
time from the read of a C3 to the end of its integration, when a weakly
conducting switch would drain the held charge, so it needs its own timing.
This is open, together with note 20.

31. Ping-pong parities apart on the extracted core
==================================================

On the schematic the two C3 parities agree within 0.005 %, but on the
extracted core (``signoff sim signoff/flodex.toml impulse --corner
tt_1p20V_27C --samples 0``, commit b8f101c) g2 reads -0.99492 with C3A and
-0.98736 with C3B, 0.76 % apart against the 0.2 % of the plan, while g1 reads
1.9849 and 1.9853. The top-side plates of C3A and C3B take different wiring to
their read switches, so the two groups see different stray capacitance on
their top side and share the residue read differently. In the extracted
netlist of that run, c3atp carries 34.3 fF and c3btp 35.4 fF, c3asp 27.7 fF
and c3bsp 31.2 fF, and c3btp couples 3.7 fF to outn, which c3atp does not,
so the held charge of C3B also follows the OTA output. The drawn core also
lowered g1 by about 1 % against the schematic, because the Metal5 plates and
their joins add about 1.3 fF a unit on the top side. The unit was reduced
from 6.07 um to 5.85 um to recentre the coefficients, and CF is 7 whole units.
Equal top-side wiring for the two C3 groups is open.

32. Differential margin in reset on the extracted core
======================================================

The extracted core reads 57.8 degrees of differential margin in reset at
ff_1p32V_85C against the 60 of ota_dm_stability (note 28): the wiring of
outp, outn and the summing nodes, about 69 fF and 46 fF a side, loads the
unity-feedback loop that XMFR closes in reset. The zero resistors XRZP and
XRZN went from 0.6 kOhm (l=4.4u) to 0.82 kOhm (l=6u), which moves the
compensation zero down and adds lead near the reset crossing. On the
extracted core of the new layout, ``signoff sim signoff/flodex.toml ota_loop
--corner NAME`` then read a differential margin of 66.9 degrees at tt, 70.0
at ss and 61.9 at ff (before 62.8, 67.5 and 57.8), and the common-mode margin
56.1, 55.0 and 56.0 degrees. impulse at tt (``--samples 0``) read g1 = 1.9847
and 1.9851 and g2 = -0.99496 and -0.98735 on the two parities, against
1.9849, 1.9853, -0.99492 and -0.98736 before.

33. Planted C3 fault lost behind the layout key
===============================================

In the CI run of commit b8f101c the planted fault c3_polarity was not
caught: its patch changes the C3 taps in spice/flodex_filter.spice, but once
the cell had its layout key the benches simulated the extracted layout,
which the patch did not touch. The layout script reads the device nets from
the netlists, so the fault now rebuilds the layout (build = "make layout").
The impulse runs of the faulted core in ``signoff run signoff/flodex.toml
--only faults`` on that change read g2 = +0.990, +0.956 and +0.982 at the
three corners. That run was stopped by a 20-minute time-out of its own
command line before it printed a verdict.

34. Integration floor of the converter decks
============================================

The plain 64-code SNDR of adc_sine read 72.1 dB and then 64.29 dB on two
designs that differed by 0.03 % in their coefficients, and adc_dc at reltol
3e-4 spread its +0.3 FS codes over 162 to 170. Two causes were found. The
64-code figure is a random draw of the loop's quantization error, so
adc_sine now judges the residue-corrected sequence (design review R37). At
3e-4 the loose gear steps also damp the comparator's regeneration, so
decisions go against inputs of a few millivolts (R41).

``make cost`` runs two conversions at +0.3 FS at four settings, each against a
reference at reltol 1e-5, on the extracted core with rshunt=1e12. The error
of a conversion is the change of its residue against the reference, less
twice that of the conversion before, because the loop feeds 2 r(n-1)
forward. The floor takes the whole error in band against a -1 dBFS tone and
must reach 70 dB, 6 dB below the 64 dB row. The table gives the figures of
``make cost`` on the tree of commit f89ac4e (tt / ss / ff).

.. list-table::
   :header-rows: 1

   * - reltol (xtrtol)
     - CPU s a conversion
     - Largest error (LSB)
     - Floor (dB)
     - Wrong decisions
   * - 1e-5 (1), reference
     - 123.8 / 94.3 / 88.9
     - reference
     - reference
     - 0 / 0 / 0
   * - 3e-5 (1)
     - 75.1 / 72.8 / 68.8
     - 0.0001 / 0.0002 / 0.0002
     - 118.9 / 112.8 / 112.1
     - 0 / 0 / 0
   * - 1e-4 (7)
     - 41.5 / 31.5 / 30.8
     - 0.0003 / 0.0015 / 0.0020
     - 109.8 / 94.4 / 92.0
     - 0 / 0 / 0
   * - 3e-4 (7)
     - 27.0 / 21.6 / 23.5
     - 2.0 / 1.0 / 0.005
     - 32.1 / 38.0 / 84.7
     - 2 / 3 / 0

At 3e-4 every wrong decision went against an input of -1.5 to -4.8 mV, and
the residue then moved by a whole LSB with the code. At 1e-4 the largest
error is 0.002 LSB, so a 24-code mean at that setting stays within 0.05 LSB
of the reference, and 1e-4 with rshunt is the setting for the agreement run.
At xtrtol 1 d_cosim printed "XSPICE time is behind vtime" 54 to 108 times a
setting, each time about 0.9 ps ahead of a rejected time point. The two
tight runs thus carry a small timing error of the logic, which was not
measured; the runs at xtrtol 7 print none.

adc_sine ran at tt at three settings (``signoff sim diagnostics/floor.toml
adc_sine -D reltol=X --corner tt_1p20V_27C``, design of commit 8fa8da1, 67 to
69 conversions a run). The table gives its figures.

.. list-table::
   :header-rows: 1

   * - reltol
     - Corrected SNDR (dB)
     - Plain SNDR (dB)
     - Residue rms (LSB)
     - Wrong decisions
     - CPU (minutes)
   * - 3e-5
     - 72.38
     - 65.73
     - 0.272
     - 0
     - 54.2
   * - 1e-4
     - 72.55
     - 64.29
     - 0.267
     - 1 (0.515 mV)
     - 40.1
   * - 3e-4
     - 69.60
     - 56.10
     - 0.761
     - 57
     - 30.8

Against the 3e-5 run, the corrected sequence of the 1e-4 run differs by
0.0032 LSB rms, an in-band floor of 100.9 dB, and that of the 3e-4 run by
0.0096 LSB rms (91.8 dB): the correction is blind to wrong decisions by
construction, and at 3e-4 the figure falls through the residue variance,
which its 57 wrong decisions raise from 0.27 to 0.76 LSB rms. The plain
figure moved by 1.4 dB between 3e-5 and 1e-4, within its draw. adc_sine and
adc_dc therefore run at reltol 1e-4 with rshunt. At 1e-4 one decision of
adc_sine's 552 went against an input of 0.515 mV (0.07 LSB), just over the
0.5 mV margin, where the 3e-5 run has none; its effect is in the residue
variance of the figure. The row decisions holds adc_dc, which gave 0 at
every corner.

The top-plate scale of the correction is fitted on conversions whose plates
stay above ground. At ff the four +1.0 V conversions of adc_dc missed the
relation v_end - v_first = a (y - 128) by about 2 LSB, because their plates
dip to -0.24 V and the off switches drain charge (note 20), and the first
fit, over every conversion, refused the record. The power deck holds seven
coded conversions, so the fit takes four or more.

35. Kicked gate drives of the top-plate switches
================================================

The off switches on the top plates conducted once the MSB trial of a
full-scale input took a plate below ground (notes 20, 29 and 30). The gates
of the feedback-drive, read and top-reset switches are now driven below the
lowest plate. A PMOS pulls each gate down to about one threshold, then a
cmim kick capacitor takes it further down, and a cascoded PMOS pull-up,
whose gate pulse waits for the kick node, drives it high. fb_on and the top
reset are kicked when trk falls at 40 ns. Each C3 read gate is kicked 5 ns
after its own read and again with trk in the conversion that integrates its
capacitor, the C1 and C2 read gate on either, and a cleared conversion
kicks both C3 gates. Four attempts were needed.

The first schematic (kick capacitors of 110, 31, 16 and 16 fF) took the
gates to -0.44 to -0.55 V at ff, and the +1.0 V conversions of adc_dc at ff
lost 0.005 LSB each, except the first one after the cleared conversion,
which read 247: sel had been high in the cleared conversion, so a_late had
not yet been kicked. The logic now kicks both C3 gates in a cleared
conversion, and the codes read 255 at every corner.

The leak bench then showed what a full-scale conversion cannot: held at
0x80 through the search, the plate lost 0.065, 0.11 and 0.34 LSB (tt, ss,
ff) with capacitors sized for -0.3 V, mostly through the read switch of the
held C3, whose gate sat at -0.27 V against a plate at -0.22 V. With the
capacitors 1.4 times larger it lost 0.0015, 0.0029 and 0.018 LSB. A copy
with the top-plate switches at L = 0.13 um lost 0.008 LSB at ff and was not
taken, because it redraws the switches.

On the first drawn core the wiring of read_late, a_late and b_late (20 to
26 fF) about equalled their kick capacitors, and the leak bench lost 17 to
20 LSB at every corner, with a_late at +0.09 V at ss. Capacitors resized for
the wiring (36, 32 and 34 fF) still lost 1.0, 0.41 and 2.2 LSB on the P
plate: a_late and b_late couple 4.7 fF to rst_on, which rises at 45 ns as
the search starts and lifts them by about 0.1 V, and each C3 gate was then
kicked only in every other conversion, so it drifted up between kicks. The
second kick of each C3 gate with trk and capacitors of 57 and 53 fF gave the
figures below (``signoff sim signoff/flodex.toml leak --corner NAME``, tree
of commit a27dc5b, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - leak_lsb
     - Lowest plate (V)
     - kick_stress_v
     - kick_junction_v
   * - tt_1p20V_27C
     - 0.0034
     - -0.272
     - 1.160
     - 1.603
   * - ss_1p08V_m40C
     - 0.0006
     - -0.297
     - 1.128
     - 1.317
   * - ff_1p32V_85C
     - 0.022
     - -0.260
     - 1.303
     - 1.877

Before the kicked drives the same bench lost 3.4, 0.13 and 11.3 LSB. The
held 0x80 keeps a plate below ground for 80 ns, where a real full-scale
conversion lifts it after the MSB trial, so the bench is the worst case.

36. Kick depth between leak and stress
======================================

The depth of a kick is bounded on both sides. The switch conducts unless its
gate is well below the lowest plate (-0.21 to -0.30 V), and its gate to the
high plate, about 0.82 V in the MSB trial, must stay within vdd, so the gate
may not go below 0.82 V - vdd: -0.50 V at ff, -0.38 V at tt and -0.26 V at
ss. The kick follows vdd while the plate dip does not, so the window closes
at low supply and high temperature.

At ff_1p08V_85C (``signoff sim diagnostics/crossings.toml leak --corner
ff_1p08V_85C``, extracted core, tree of commit 3d5a3e4) the bench lost
0.288 LSB against 0.05, and the largest held stress was 1.189 V against
1.08 V (b_late to topp). At ss_1p08V_m40C the stress reads 1.128 V against
1.08 V in the cleared conversion after reset, where fb_on is kicked while
the OTA output, whose common-mode feedback has not yet run, still sits near
1.0 V. Both stand in signoff/pending. A narrower excursion of the high
plate, switches drawn at L = 0.13 um (half the leak at ff in a scratch
copy), or a kick that tracks the plate dip rather than vdd would widen the
window; none of them is in the design yet.

37. A decision against 0.55 mV at ss
====================================

With the kicked drives, adc_dc at ss_1p08V_m40C (``signoff sim
signoff/flodex.toml adc_dc``, tree of commit a27dc5b, reltol 1e-4 with
rshunt) took one of its 200 decisions against its input: the last bit trial
of conversion 19 read 0.553 mV at the comparator's clock edge and decided
the other way, just past the 0.5 mV margin of the row decisions. tt and ff
read 0, and the same deck on the design before the kicked drives read 0 at
every corner. adc_sine at tt on that earlier design had one such decision at
0.515 mV, where a run at reltol 3e-5 had none (note 34). The comparator
bench at ss decides correctly at 0.55 mV and at 0.3 mV (``signoff sim
signoff/flodex.toml comparator --corner ss_1p08V_m40C --at
overdrive=0.55m``). adc_dc at ss at reltol 5e-5 (``signoff sim
diagnostics/floor.toml adc_dc -D reltol=5e-5``, same design) read no wrong
decision, with every row met, in 1,775 CPU-seconds against 1,617 at 1e-4.
The miss is therefore integration error at the latch, not the circuit.
Moving adc_dc to 5e-5 needs its runs at tt and ff first, and the row's miss
stands in signoff/pending until then.

38. Timestep too small in adc_sine at tt with the kicked drives
===============================================================

In the CI run of commit 1a15762 adc_sine at tt_1p20V_27C stopped with
"timestep too small" at 13.13 us, 80.6 ns into conversion 63, inside a
comparator decision, so conversion_tt gave no value. Copies of the deck at
reltol 1e-4 stopped at the same instant with itl4=100, with gmin=1e-11 and
with xtrtol=3 (``signoff sim`` at tt on the design of commit a27dc5b, about
62 CPU-minutes each). With rshunt at 1e11 Ohm in place of 1e12 it ran
through and gave 80.87 dB corrected and 67.78 dB plain, with no wrong
decision, in 66.7 CPU-minutes. At 1e11 Ohm a top plate of 5.2 pF has a time
constant of 0.5 s, 1.6e-4 of a held voltage in a search, so adc_sine now
sets rshunt=1e11. adc_dc keeps 1e12, which runs through at every corner.
