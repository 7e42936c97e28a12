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
changes that follow from this; none has been simulated, so no third attempt
is recorded yet.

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
that the charge budget of 0.05 LSB allowed for. This is open for the corner
work.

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
