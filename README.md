<!--
  ---------------------------------------------------------------------------
  README.md  Flodex noise-shaping SAR ADC
  ---------------------------------------------------------------------------
-->

# Flodex

Flodex is a 5 MS/s second-order noise-shaping SAR ADC for the front end of an
acoustic-emission sensor on IHP SG13G2. An 8-bit fully differential SAR
quantizer samples a 2.0 Vpp differential input, and a residue filter built
around a single OTA adds G(z) = 2 z^-1 - z^-2 of each residue to the next
conversion, so the quantization error is shaped by (1 - z^-1)^2. A decimator
outside the IP recovers the 312.5 kHz band (OSR 8). The core runs from 1.2 V
(1.08 to 1.32 V, -40 to 85 C) with a 1.0 V reference and a 100 MHz master
clock, and delivers one offset-binary code every 20 clock cycles.

The filter is the technique of Martinez Jimenez, thesis (INAOE, 2024),
Section 4.3: charge redistribution around one OTA, with an extra capacitor
switched on the input capacitor's phases giving the weight of 2. The changes
from that 65 nm design are in doc/port_note.rst.

## 1. Block diagram

```
 vinp/vinn --[bootstrapped bottom-plate switches]--+  CDAC P/N, 8 b + dummy (cap_cmim)
                                                    |  top plates = quantizer input, Vcm = 0.3 V
 vref ----[reference switches]----------------------+------------+------------------+
                                                    |            |                  |
                                           [comparator: PMOS preamp + latch]  [residue filter core]
                                                    |            C1, C2 (+2), C3a/C3b (-1, ping-pong),
 clk --[kit buffer]--> [SAR logic and phase         |            CF, two-stage Miller OTA,
                        sequencer, SystemVerilog] <-+            SC CMFB, drives the top plates
                        -> phases, dp, code[7:0], valid          before the sampling instant
 [bias: constant-gm current with start-up, Vcm = 0.3 vref from an rppd divider]
```

## 2. Results

Every figure below comes from one run of `.ci/run` (which runs `signoff run`
on signoff/filter.toml and signoff/flodex.toml) on a clean clone of commit
1a15762 with an empty HOME, at the corner of its column, except
conversion_tt. In that run adc_sine stopped with "timestep too small" at
13.1 us, and its figure comes from `signoff sim` of adc_sine at tt on the same
design with rshunt at 1e11 Ohm in place of 1e12 (66.7 CPU-minutes, no wrong
decision), the setting that bench/adc_sine.sp now carries; the CI run of that
commit has not been made. The filter core
(flodex_filter, OTA included) is simulated from its layout: signoff extracts
build/gds/flodex_filter.gds with capacitance only, and impulse, ota_loop,
leak and the whole-converter benches run that netlist. The other blocks are
schematics with junction areas and wire loads. The logic runs in d_cosim and
draws no supply current. Every whole-converter, impulse and leak deck starts
from a 100 ns supply ramp with uic, holds the converter in reset for 400 ns
(800 ns in impulse and leak) and discards its first codes.

The whole-converter SNDR is judged on the residue-corrected sequence
y(n) + r(n) - 2 r(n-1) + r(n-2), where r is each conversion's final residue in
LSB, read from the differential top-plate voltage at the end of the last bit
trial and scaled by a fit of the DAC's own steps in the same record. For an
ideal loop this sequence is the input itself, so it keeps the circuit's own
error (coefficients, leak, settling, integration) and drops the loop's shaped
quantization error, whose 64-code draw alone spreads from 61 to 89 dB. The
figure is the signal over the sequence's in-band error plus the in-band
quantization noise of the record's own residue variance shaped by
(1 - z^-1)^2 (81.2 dB alone for an ideal loop). The plain 64-code figure is
printed beside it.

The table gives the locked rows and the design's own rows that have a bench.

| Row | Limit | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C | Bench, netlist |
|---|---|---|---|---|---|
| conversion_tt, SNDR at -1 dBFS, corrected (plain) | 64 dB min | 80.9 dB (67.8 dB) | row at tt only | row at tt only | adc_sine, transistors with the extracted core |
| conversion, half-LSB step on corrected means | 0.25 LSB max | 0.0005 LSB (166.378, 166.877) | 0.0009 LSB (166.362, 166.863) | 0.0036 LSB (166.353, 166.857) | adc_dc, transistors with the extracted core |
| supply_power at 5 MS/s (logic not counted) | 2.0 mW max | 0.915 mW | row at tt only | row at tt only | power, transistors with the extracted core |
| coefficient_2, worse parity | 1.96 to 2.04 | 1.9861 | 1.9837 | 1.9685 | impulse, extracted core |
| coefficient_minus1, worse parity | -1.02 to -0.98 | -0.9947 | -0.9894 | -0.9900 | impulse, extracted core |
| coefficient_2_mismatch, 10 samples | 1.96 to 2.04 | 1.9821 to 1.9883 | row at tt | row at tt | impulse, extracted core |
| coefficient_minus1_mismatch, 10 samples | -1.02 to -0.98 | -1.0068 to -0.9901 | row at tt | row at tt | impulse, extracted core |
| comparator_delay at 1 mV | 3.0 ns max | 0.641 ns | 1.011 ns | 0.458 ns | comparator, schematic |
| sampling_sfdr at 303 kHz, -1 dBFS | 74 dB min | 106.5 dB | 98.4 dB | 108.9 dB | sampling, schematic |
| ota_dm_stability | 60 deg min | 67.2 deg | 69.8 deg | 62.2 deg | ota_loop, extracted core |
| ota_cm_stability | 45 deg min | 57.1 deg | 55.8 deg | 57.0 deg | ota_loop, extracted core |
| bias_startup | 5 us max | 0.96 us | 1.02 us | 0.96 us | startup, schematic |
| comparator_slack (own) | 0 ns min | 4.24 ns | 3.38 ns | 4.42 ns | adc_dc, transistors with the extracted core |
| phase_gap (own) | 4 ns min | 4.89 ns | 4.81 ns | 4.91 ns | adc_dc, transistors with the extracted core |
| overload_recovery (own) | 2 conversions max | 0 | 0 | 0 | adc_dc, transistors with the extracted core |
| decisions (own), against the input by over 0.5 mV | 0 max | 0 | 1, missed | 0 | adc_dc, transistors with the extracted core |
| full_scale (own), code at +1.0 V | 255 min | 255 | 255 | 255 | adc_dc, transistors with the extracted core |
| leak (own), charge lost in a full-scale hold | 0.05 LSB max | 0.0034 LSB | 0.0006 LSB | 0.022 LSB | leak, extracted core |
| kick_stress (own), held 1 ns | vdd max | 1.160 V | 1.128 V, missed | 1.303 V | leak, extracted core |
| kick_junction (own) | 12 V max | 1.60 V | 1.32 V | 1.88 V | leak, extracted core |
| device_stress (own), held 1 ns | vdd max | 1.20065 V, missed | 1.08073 V, missed | 1.32057 V, missed | sampling, schematic |
| core_coefficient_2 (own, filter.toml) | 1.96 to 2.04 | 1.9891 | 1.9910 | 1.9797 | filter_core, extracted core on cap_cmim loads |

signoff/filter.toml ended SIGNOFF PASS and signoff/flodex.toml SIGNOFF OPEN,
every miss standing in signoff/pending. The planted faults were caught: the
C3 polarity slip (coefficient_minus1) and the C1 unit moved into C3A (lvs).
full_scale is a coarse check, blind to a shortfall under about 1.5 LSB,
which the leak row covers. The row decisions misses at ss by one decision
against 0.553 mV, which a run at reltol 5e-5 does not show (failure note
37), and kick_stress_ss misses in the cleared conversion after reset (note
36).

adc_sine runs at the slow and fast corners outside CI (`make sine-corners`,
`signoff sim diagnostics/floor.toml adc_sine -D reltol=1e-4 --corner NAME`
on the design of commit 3d5a3e4). The table gives both figures with the
third harmonic of the corrected and the plain record beside those of the
design before the kicked gate drives (commit 8fa8da1).

| Corner | Corrected SNDR | Plain SNDR | Bin 3, corrected (plain) | Before the kicked drives |
|---|---|---|---|---|
| ss_1p08V_m40C | 80.3 dB | 71.0 dB | -112.0 dBc (-79.9 dBc) | 79.7 dB corrected, 69.7 dB plain |
| ff_1p32V_85C | 81.6 dB | 67.0 dB | -101.3 dBc (-72.1 dBc) | 44.6 dB corrected, 44.6 dB plain |

At ss three of 552 decisions went against their input by more than 0.5 mV,
which the residue variance keeps in the figure. At the crossing
ff_1p08V_85C the leak bench misses (0.288 LSB, doc/crossings.rst), and that
stands in signoff/pending.

The drawn core measures 193.5 um by 285.8 um (55,293 um2 as signoff reports
it) and carries 2,068 fF of extracted wiring capacitance
(doc/filter_layout.rst). On the extracted core the two C3 parities of g2 are
0.5 % apart at tt and 0.8 % at ff, against 0.2 % in the plan, through
unequal top-side wiring of C3A and C3B (doc/failures.rst note 31).
device_stress misses by under 1 mV held for 1 ns at every corner after three
recorded attempts (note 16).

The power bench also reports the current drawn from the reference and the
input sources. With 257 units a side the ideal transfer gives a mean code of
166.55 at +0.3 FS. The sampling tone sits at 303 kHz, bin 2 of a 33-read
record, the nearest coherent bin of a short record to the 301 kHz of the
row. SNDR from the model, the model agreement, the logic bench and reset
test and the logic flow are not built yet.

## 3. Set-up and use

The kit (IHP SG13G2 under $PDK_ROOT), ngspice 45 with Verilator, Yosys,
Icarus Verilog and the `signoff` command must be on the machine. `signoff` is
the project's sign-off tool: a run is signed off only when its last line reads
SIGNOFF PASS. A last line of SIGNOFF OPEN means every failure stands in
signoff/pending.

Two commands do the whole set-up on a fresh machine. The first builds the
logic for d_cosim and converts a +0.3 FS DC input at the typical corner on
transistors, printing the codes and the supply power:

    make convert

The second installs the Python packages of requirements.txt (gdstk among
them), builds the logic, the sizing tables and the filter core's layout, and
runs the project's own tests:

    make test

CI (.ci/run) installs what it uses, runs `make all` and `make test`, then
`signoff run signoff/filter.toml` (the drawn core: drc, lvs, pex, its own
row and the layout fault) and `signoff run signoff/flodex.toml` whole, and
prints signoff/pending. `make layout` writes build/gds/flodex_filter.gds
(never committed) and doc/flodex_filter_layout.png from
layout/flodex_filter.py, which needs a Python with the klayout module for
the kit's PCells.
`make loop-error` runs a 28-conversion converter deck outside CI and prints
the closed-loop filter error e(n) = vf(n) - g1 Vt(n) - g2 Vt(n-1). `make cost`
runs a two-conversion deck at four tolerances against a reltol 1e-5
reference at each corner and prints the CPU of a conversion, the residue
error and the wrong decisions of each (doc/failures.rst note 34).
`make sine-corners` runs adc_sine at ss and ff, and `make crossings` each
block's shortest bench, the leak bench included, at the supply, temperature
and RC crossings that signoff does not judge; doc/crossings.rst holds its
figures.

The table gives each bench's runs and the wall time of each run in the CI
run of commit 1a15762. Every run is one ngspice thread. For its first 45
minutes three or four other simulations shared the 8-core machine with the
eight runs of CI, so those wall times exceed CPU time by up to about half.
CPU minutes from runs of the same design timed apart are given where they
were measured.

| Bench | Runs in signoff run | Conversions a run | Minutes a run (wall in CI) | CPU minutes, timed apart |
|---|---|---|---|---|
| adc_sine | 1 (tt) | 69 and a 400 ns hold, reltol 1e-4, rshunt 1e12 | 62.1, stopped at 13.1 of 14.2 us | 65.3 (ss), 66.4 (ff) |
| adc_dc | 3 | 25 and a 400 ns hold, reltol 1e-4, rshunt 1e12 | 30.1 (tt), 30.2 (ss), 30.0 (ff) | 25.8 (tt), 27.0 (ss), 26.8 (ff) |
| power | 1 (tt) | 8 and a 400 ns hold, reltol 1e-4 | 12.9 | |
| impulse | 16 (3 corners, 10 samples, 3 of the planted fault) | 12 and a 0.8 us hold, filter core and CDAC | 2.8 to 4.1 | |
| leak | 3 | 7 and a 0.8 us hold, filter core and CDAC | 3.4 to 3.6 | 1.4 to 1.5 |
| sampling | 3 | 35, input network and CDAC | 2.6 to 3.1 | |
| ota_loop | 3 | operating points and AC in three configurations, with retries | not recorded | |
| comparator | 3 | 90 ns | 0.1 or less | |
| startup | 3 | 20 us ramp of the bias cell | 0.1 or less | |
| filter_core (filter.toml) | 3 | 11 conversion slots of the core on cap_cmim loads | 0.5 | |

The budget of the plan is 200 CPU-minutes for the whole signoff run and 40
minutes a run. That CI run took 192 CPU-minutes for the whole of .ci/run
(11,505 s of user and system time, tests and layout included) and 66.5
minutes of wall time, with adc_sine stopped early, so a complete run passes
about 197 CPU-minutes. adc_sine takes about 65 CPU-minutes a run and adc_dc
about 27, so the 40 minutes of a run are missed by adc_sine. The kicked gate
drives raised the cost of a conversion by about 1.7 times (adc_sine at ss
took 37 CPU-minutes before them), and the miss stands in signoff/pending as
cpu_budget. adc_sine and adc_dc keep limits of 115 and 40 minutes a run. The
whole converter holds about 470 MOS devices.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the assembly flodex_adc.spice |
| rtl/ | SAR logic and sequencer (flodex_sar.sv) and its d_cosim wrapper |
| bench/ | plain ngspice decks, one a bench |
| flodex/ | measurement scripts of the benches (spectra, codes, slack, phase gaps, loop error) |
| scripts/ | sizing tables from ngspice sweeps (build/tables, not committed) |
| layout/ | gdstk script of the filter core, its PCell writer and picture script |
| signoff/ | sign-off configurations (converter and drawn core), the locked limits and the pending list |
| diagnostics/ | configurations of runs kept out of CI (make loop-error, make cost, make crossings) |
| tests/ | tests of the measurement scripts, planted faults under tests/faults |
| doc/ | port note, design review, design failures, crossings, filter core layout |
