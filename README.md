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

Every figure below comes from one run of `.ci/run` (which runs `signoff run
signoff/flodex.toml`) on a clean clone of commit 5120d72 with an empty HOME,
at the corner of its column. All netlists are schematics with
junction areas and wire loads; nothing is extracted from layout yet. The
logic runs in d_cosim and draws no supply current. Every whole-converter and
impulse deck starts from a 100 ns supply ramp with uic, holds the converter
in reset for 400 ns (800 ns in impulse) and discards its first codes.

The table gives the locked rows and the design's own rows that have a bench.

| Row | Limit | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C | Bench, netlist |
|---|---|---|---|---|---|
| conversion_tt, SNDR at -1 dBFS, 64 codes | 64 dB min | 70.9 dB | row at tt only | row at tt only | adc_sine, transistors |
| conversion, half-LSB step error | 0.25 LSB max | 0.083 LSB (means 166.46, 166.88) | 0.125 LSB (means 166.33, 166.96) | 0.042 LSB (means 166.38, 166.92) | adc_dc, transistors |
| supply_power at 5 MS/s (logic not counted) | 2.0 mW max | 0.905 mW | row at tt only | row at tt only | power, transistors |
| coefficient_2 | 1.96 to 2.04 | 1.9850 | 1.9827 | 1.9775 | impulse, schematic core |
| coefficient_minus1 | -1.02 to -0.98 | -0.9938 | -0.9918 | -0.9957 | impulse, schematic core |
| coefficient_2_mismatch, 10 samples | 1.96 to 2.04 | 1.9838 to 1.9865 | row at tt | row at tt | impulse, schematic core |
| coefficient_minus1_mismatch, 10 samples | -1.02 to -0.98 | -0.9962 to -0.9930 | row at tt | row at tt | impulse, schematic core |
| comparator_delay at 1 mV | 3.0 ns max | 0.641 ns | 1.011 ns | 0.458 ns | comparator, schematic |
| sampling_sfdr at 303 kHz, -1 dBFS | 74 dB min | 106.7 dB | 98.7 dB | 91.2 dB | sampling, schematic |
| ota_dm_stability | 60 deg min | 66.8 deg | 69.3 deg | 62.3 deg | ota_loop, schematic |
| ota_cm_stability | 45 deg min | 49.1 deg | 50.3 deg | 48.2 deg | ota_loop, schematic |
| bias_startup | 5 us max | 0.96 us | 1.02 us | 0.96 us | startup, schematic |
| comparator_slack (own) | 0 ns min | 4.09 ns | 2.75 ns | 4.46 ns | adc_dc, transistors |
| phase_gap (own) | 4 ns min | 4.90 ns | 4.84 ns | 4.92 ns | adc_dc, transistors |
| overload_recovery (own) | 2 conversions max | 0 (code 254 at +1.0 V) | 0 (code 255 at +1.0 V) | 0 (code 249 at +1.0 V) | adc_dc, transistors |
| device_stress (own), held 1 ns | vdd max | 1.2009 V, missed | 1.0810 V, missed | 1.3207 V, missed | sampling, schematic |

The converter on transistors meets conversion_tt at tt_1p20V_27C and resolves
half an LSB at every corner. Its 64-code spectrum rose from 53.6 dB to the
figure above once the residue read ended at 140 ns, 5 ns before the reference
rails open and 15 ns before the DAC returns (doc/failures.rst note 21). make
loop-error at tt on commit 567c85d fitted g1 = 1.9845 and g2 = -0.9895 in
closed loop, with a loop error e(n) of 0.078 LSB rms over 24 conversions.
Every filter coefficient meets its row at every corner and in all ten
mismatch samples, and the two ping-pong parities agree within 0.005 %.
device_stress misses by about 1 mV held for 1 ns at every corner (note 16).
A full-scale input reads 249 at ff and 254 at tt instead of 255, through
leakage of the off top-plate switches (note 20); this is still open.

The power bench also reports 0.067 mW drawn from the reference (33 uA of it
in the vcm divider) and 0.4 uW from the input sources at tt. Its mean code
at +0.3 FS is 166.7 over three codes; with 257 units a side the ideal
transfer gives 166.55. The sampling tone sits at 303 kHz, bin 2 of a
33-read record, the nearest coherent bin of a short record to the 301 kHz of
the row. SNDR from the model, the model agreement, the logic bench and reset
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

The second installs the Python packages of requirements.txt, builds the
logic and the sizing tables, and runs the project's own tests:

    make test

CI (.ci/run) installs what it uses, runs `make all` and `make test`, then
`signoff run signoff/flodex.toml` whole, and prints signoff/pending.
`make loop-error` runs a 28-conversion converter deck outside CI and prints
the closed-loop filter error e(n) = vf(n) - g1 Vt(n) - g2 Vt(n-1), and
`make cost` the CPU time of one conversion at each corner. `make crossings`
runs each block's shortest bench at the supply, temperature and RC crossings
that signoff does not judge; doc/crossings.rst holds its figures.

The table gives each bench's runs and the time of each run in the CI run
above (commit 5120d72): every run is one ngspice thread, and at most eight
ran at a time on the 8-core machine of the run, so wall time equals CPU time.

| Bench | Runs in signoff run | Conversions a run | Minutes a run |
|---|---|---|---|
| adc_sine | 1 (tt) | 69 and a 400 ns hold, reltol 1e-4 | 78.8 |
| adc_dc | 3 | 59 and a 400 ns hold, reltol 3e-4, rshunt 1e12 | 53.3 (tt), 51.9 (ss), 56.5 (ff) |
| power | 1 (tt) | 8 and a 400 ns hold, reltol 1e-4 | 9.9 |
| impulse | 16 (3 corners, 10 samples, 3 of the planted fault) | 12 and a 0.8 us hold, filter core and CDAC | 2.0 to 3.1 |
| sampling | 3 | 35, input network and CDAC | 4.2 to 4.5 |
| ota_loop | 3 | AC, twelve runs | 0.1 to 0.5 |
| comparator | 3 | 90 ns | 0.1 |
| startup | 3 | 20 us ramp of the bias cell | 0.1 or less |

`make cost` runs a two-conversion deck (bench/cost.sp, diagnostics/cost.toml)
at each corner and prints the CPU seconds of one conversion at the two deck
tolerances. The table gives its figures from one run on commit 647cf54 with
eight other simulations on the 8-core machine.

| Corner | CPU s a conversion, reltol 1e-4 | CPU s a conversion, reltol 3e-4 |
|---|---|---|
| tt_1p20V_27C | 67.3 | 53.4 |
| ss_1p08V_m40C | 38.1 | 35.1 |
| ff_1p32V_85C | 47.5 | 53.3 |

The budget of the plan is 200 CPU-minutes for the whole signoff run and 40
minutes a run. The locked records miss it. adc_sine needs 64 kept codes, the
cleared conversion, four discarded ones and the power-up hold, about 71
conversions at reltol 1e-4: 45 minutes even at the lowest cost above, and
78.8 in the CI run. adc_dc needs 2 x 24 codes, the overload opening and its
recovery window, 61 conversions a corner, 52 to 57 minutes in the CI run.
The whole signoff run of that CI run took 306 CPU-minutes and 82 minutes of
wall time (79 of them set by adc_sine). A looser tolerance is not a way out: adc_sine at 3e-4
gave 67.0 dB against 70.9 dB at 1e-4 (doc/failures.rst note 26). The miss
stands in signoff/pending as cpu_budget, and adc_sine and adc_dc keep limits
of 115 and 75 minutes a run. The whole converter holds about 420 MOS devices
and takes about 2,830 time points a conversion at reltol 1e-4 and 2,120 at
3e-4. About a quarter of them fall on the clock edges of the idle slots, 30
points an edge, where each source corner restarts the step control.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the assembly flodex_adc.spice |
| rtl/ | SAR logic and sequencer (flodex_sar.sv) and its d_cosim wrapper |
| bench/ | plain ngspice decks, one a bench |
| flodex/ | measurement scripts of the benches (spectra, codes, slack, phase gaps, loop error) |
| scripts/ | sizing tables from ngspice sweeps (build/tables, not committed) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| diagnostics/ | configurations of runs kept out of CI (make loop-error, make cost, make crossings) |
| tests/ | tests of the measurement scripts, planted faults under tests/faults |
| doc/ | port note, design review, design failures, crossings |
