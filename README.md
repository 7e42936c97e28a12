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
signoff/flodex.toml`) on a clean clone of commit @COMMIT@, at the corner of
its column, unless the row says otherwise. All netlists are schematics with
junction areas and wire loads; nothing is extracted from layout yet. The
logic runs in d_cosim and draws no supply current. Every whole-converter and
impulse deck starts from a 100 ns supply ramp with uic, holds the converter
in reset for 400 ns (800 ns in impulse) and discards its first codes.

The table gives the locked rows and the design's own rows that have a bench.

@TABLE@

@NOTES@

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
the closed-loop filter error e(n) = vf(n) - g1 Vt(n) - g2 Vt(n-1).

@CPU@

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the assembly flodex_adc.spice |
| rtl/ | SAR logic and sequencer (flodex_sar.sv) and its d_cosim wrapper |
| bench/ | plain ngspice decks, one a bench |
| flodex/ | measurement scripts of the benches (spectra, codes, slack, phase gaps, loop error) |
| scripts/ | sizing tables from ngspice sweeps (build/tables, not committed) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| diagnostics/ | configurations of runs kept out of CI (make loop-error) |
| tests/ | tests of the measurement scripts, planted faults under tests/faults |
| doc/ | port note, design review, design failures |
