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
b8f101c with an empty HOME, at the corner of its column, except the two
stability rows, which come from `signoff sim signoff/flodex.toml ota_loop`
at each corner on the design of commit 2de8197 (its OTA zero resistors of
0.82 kOhm came after that CI run; impulse at tt moved by under 0.0003 with
them). The filter core (flodex_filter, OTA included) is simulated from its
layout: signoff extracts build/gds/flodex_filter.gds with capacitance only,
and impulse, ota_loop and the whole-converter benches run that netlist. The
other blocks are schematics with junction areas and wire loads. The logic
runs in d_cosim and draws no supply current. Every whole-converter and
impulse deck starts from a 100 ns supply ramp with uic, holds the converter
in reset for 400 ns (800 ns in impulse) and discards its first codes.

The table gives the locked rows and the design's own rows that have a bench.

| Row | Limit | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C | Bench, netlist |
|---|---|---|---|---|---|
| conversion_tt, SNDR at -1 dBFS, 64 codes | 64 dB min | 72.1 dB | row at tt only | row at tt only | adc_sine, transistors with the extracted core |
| conversion, half-LSB step error | 0.25 LSB max | 0.125 LSB (means 166.13, 166.75) | 0.042 LSB (means 166.21, 166.67) | 0.042 LSB (means 166.13, 166.58) | adc_dc, transistors with the extracted core |
| supply_power at 5 MS/s (logic not counted) | 2.0 mW max | 0.911 mW | row at tt only | row at tt only | power, transistors with the extracted core |
| coefficient_2, worse parity | 1.96 to 2.04 | 1.9848 | 1.9835 | 1.9781 | impulse, extracted core |
| coefficient_minus1, worse parity | -1.02 to -0.98 | -0.9874 | -0.9878 | -0.9860 | impulse, extracted core |
| coefficient_2_mismatch, 10 samples | 1.96 to 2.04 | 1.9826 to 1.9873 | row at tt | row at tt | impulse, extracted core |
| coefficient_minus1_mismatch, 10 samples | -1.02 to -0.98 | -0.9885 to -0.9865 | row at tt | row at tt | impulse, extracted core |
| comparator_delay at 1 mV | 3.0 ns max | 0.641 ns | 1.011 ns | 0.458 ns | comparator, schematic |
| sampling_sfdr at 303 kHz, -1 dBFS | 74 dB min | 106.6 dB | 98.1 dB | 90.9 dB | sampling, schematic |
| ota_dm_stability | 60 deg min | 66.9 deg | 70.0 deg | 61.9 deg | ota_loop, extracted core |
| ota_cm_stability | 45 deg min | 56.1 deg | 55.0 deg | 56.0 deg | ota_loop, extracted core |
| bias_startup | 5 us max | 0.96 us | 1.02 us | 0.96 us | startup, schematic |
| comparator_slack (own) | 0 ns min | 4.02 ns | 2.64 ns | 4.43 ns | adc_dc, transistors with the extracted core |
| phase_gap (own) | 4 ns min | 4.90 ns | 4.84 ns | 4.92 ns | adc_dc, transistors with the extracted core |
| overload_recovery (own) | 2 conversions max | 0 (code 254 at +1.0 V) | 0 (code 255 at +1.0 V) | 0 (code 249 at +1.0 V) | adc_dc, transistors with the extracted core |
| device_stress (own), held 1 ns | vdd max | 1.20047 V, missed | 1.08072 V, missed | 1.32061 V, missed | sampling, schematic |
| core_coefficient_2 (own, filter.toml) | 1.96 to 2.04 | 1.9874 | 1.9909 | 1.9824 | filter_core, extracted core on cap_cmim loads |

That CI run ended SIGNOFF FAIL for signoff/flodex.toml on two items that
later commits mend: ota_dm_stability read 57.8 degrees at ff on the
extracted core (the zero resistors of commit 2de8197 give 61.9), and the
planted fault c3_polarity was not caught, because its patch changed the
schematic while the benches simulate the layout (the fault now rebuilds the
layout from the patched netlists). signoff/filter.toml passed.

The drawn core measures 193.5 um by 235.3 um (45,518 um2 as signoff
reports it) and carries 1,655 fF of extracted wiring capacitance
(doc/filter_layout.rst). It passes drc, lvs and pex in signoff/filter.toml,
and lvs catches the planted fault that moves one C1 unit into C3A. On the
extracted core the two C3 parities of g2 are about 0.8 % apart (-0.9950
against -0.9874 at tt), against 0.005 % on the schematic and 0.2 % in the
plan, through unequal top-side wiring of C3A and C3B (doc/failures.rst note
31). device_stress misses by about 0.5 mV held for 1 ns at every corner after
three recorded attempts (note 16). A full-scale input still reads short of
255 at ff through leakage of the filter's off top-plate switches (note 20).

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
the closed-loop filter error e(n) = vf(n) - g1 Vt(n) - g2 Vt(n-1), and
`make cost` the CPU time of one conversion at each corner. `make crossings`
runs each block's shortest bench at the supply, temperature and RC crossings
that signoff does not judge; doc/crossings.rst holds its figures.

The table gives each bench's runs and the time of each run in the CI run
above (commit b8f101c): every run is one ngspice thread, and at most eight
ran at a time on the 8-core machine of the run, so wall time equals CPU time.

| Bench | Runs in signoff run | Conversions a run | Minutes a run |
|---|---|---|---|
| adc_sine | 1 (tt) | 69 and a 400 ns hold, reltol 1e-4 | 41.5 |
| adc_dc | 3 | 59 and a 400 ns hold, reltol 3e-4, rshunt 1e12 | 28.8 (tt), 28.3 (ss), 30.5 (ff) |
| power | 1 (tt) | 8 and a 400 ns hold, reltol 1e-4 | 6.6 |
| impulse | 16 (3 corners, 10 samples, 3 of the planted fault) | 12 and a 0.8 us hold, filter core and CDAC | 1.4 to 2.0 |
| sampling | 3 | 35, input network and CDAC | 1.7 to 1.9 |
| ota_loop | 3 | operating points and AC in three configurations, with retries | 1.1 (tt), 1.2 (ss), 6.8 (ff) |
| comparator | 3 | 90 ns | 0.1 or less |
| startup | 3 | 20 us ramp of the bias cell | 0.1 or less |
| filter_core (filter.toml) | 3 | 11 conversion slots of the core on cap_cmim loads | 0.3 |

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
minutes a run. The CI run of commit b8f101c above took 171 CPU-minutes in
all (10,273 s of user time for the whole of .ci/run, tests and layout
included) and 44 minutes of wall time, so the total is met on that machine,
but adc_sine took 41.5 minutes, over the 40 of a run. The CI run of commit
5120d72, on the machine of that day, took 306 CPU-minutes and 82 minutes of
wall time, with adc_sine at 78.8 and adc_dc at 52 to 57 minutes: the cost of
a conversion differs between machines by up to about 2.5 times. adc_sine
needs 64 kept codes, the cleared conversion, four discarded ones and the
power-up hold, about 71 conversions at reltol 1e-4, which is 45 minutes at
the lowest cost of the table above. A looser tolerance is not a way out:
adc_sine at 3e-4 gave 67.0 dB against 70.9 dB at 1e-4 (doc/failures.rst
note 26). The miss stands in signoff/pending as cpu_budget, and adc_sine and
adc_dc keep limits of 115 and 75 minutes a run, so that the slower machine
still finishes them. The whole converter holds about 420 MOS devices and
takes about 2,830 time points a conversion at reltol 1e-4 and 2,120 at 3e-4.
About a quarter of them fall on the clock edges of the idle slots, 30 points
an edge, where each source corner restarts the step control.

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
