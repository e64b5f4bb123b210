# phalanx-ramp

phalanx-ramp is one column of a single-slope readout for an automotive surround-view image sensor, built at
transistor level on SKY130. A 3T pixel drives the column line. A switched-capacitor amplifier takes the
difference between the integrated level and the reset level (delta double sampling), the ramp enters at its
summing node, and a resistively loaded preamp with a StrongARM latch holds the amplifier output against a
fixed VTRIP. A 10-bit counter on the 100 MHz comparator clock stops on the decision, so one code is 1 mV at the
column line and a full ramp is 10.24 us. Because the comparator always decides at the same input voltages,
its trip point holds while the counter beside it switches.

## Block diagram

```
 VDDPIX                                                          VDDA
 RST  SEL             COL_EN             AZ                       CLK      LOAD
  |    |                 |               |                         |         |
[pixel3t]--COL--+--[colside]--CIN--||C1--+--SUM--(-)                |         |
   PD           |  load, switch          |          [ota]--AOUT--[preamp]--[latch]--DEC--[counter]--code
 (bench)     2 pF wire        RAMP--||Cr-+   VREF--(+)   |  VTRIP--^                  (SystemVerilog)
                                         +-----||C2------+
                                         +---[AZ gate]---+
[bias] beta multiplier with start-up: IB_OTA, IB_PRE, IB_COL
```

| Cell | File | Contents |
|---|---|---|
| pixel3t | cells/pixel3t.spice | hard-reset pfet, follower and select, all g5v0d10v5 |
| colside | cells/colside.spice | 4 uA column load mirrored from IB_COL through a 100 kHz gate filter, g5v0d10v5 column switch, its inverters and a half-width injection dummy |
| bias | cells/bias.spice | beta multiplier on res_high_po with an lvt degenerated device, start-up branch, mirror outputs |
| core | cells/core.spice | C1, C2 and Cr (four 11 um MIM units each), AZ gate, VREF and VTRIP decoupling, ota, preamp, latch; drawn in layout/ |
| ota | cells/ota.spice | folded cascode, NMOS input pair, 19 uA |
| preamp | cells/preamp.spice | NMOS pair on res_high_po loads, gain 5 to 10 |
| latch | cells/latch.spice | StrongARM on CLK high, NAND set-reset stage cleared by LOAD |
| column | cells/column.spice | colside, core and bias with the estimated wire loads |
| counter | rtl/counter.sv | 10-bit counter with preload, stops on DEC, saturates at 1023 |

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads, no
layout yet), from one `signoff run signoff/column.toml` of the committed sources, run by
`bash scripts/project.sh check` on a fresh clone. Nothing here comes from a
model or an extracted layout. Rows that are not met or not built stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| function: code error at 500 mV | at most 8 LSB | 2.61 | 3.02 | 4.35 | schematic |
| power, both supplies, counter excluded | at most 180 uW | 116.7 | | | schematic |
| INL, end-point, eight levels over 0.8 V | at most 2 LSB | 1.60 | | | schematic |
| gain over five levels | 0.95 to 1.05 code/mV | 0.992 | 1.005 | 0.996 | schematic |
| code shift, 30 mV ripple at 100 MHz | at most 1 LSB | 0 | 0 | 1 | schematic |
| latch resolve, 0.5 mV at the preamp input | at most 4 ns | 0.378 | 0.535 | 0.310 | schematic (the row binds after extraction) |
| pixel spread, sigma of 30 samples | at most 1 LSB | 0.49 | | | schematic |
| column offset, sigma of 30 samples | at most 4 LSB | 2.40 | | | schematic |
| readout noise, estimate | at most 600 uV rms | 473 | 417 | 574 | schematic, .noise plus kT/C |
| ota phase margin, worse phase | at least 60 deg | 80.3 | 65.2 | 80.5 | schematic |
| bias start-up settling | at most 20 us | 1.77 | 4.16 | 1.27 | schematic |
| code error at 950 mV (project row) | at most 8 LSB | 1.26 | 8.61 (missed) | 0.58 | schematic |
| stretch: code shift, 100 mV ripple | at most 1 LSB | 0 | 7 (missed) | 0 | schematic |
| stretch: readout noise | at most 400 uV rms | 473 (missed) | 417 (missed) | 574 (missed) | schematic |
| model agreement, logic bench, reset test, flow | | not built | | | |

Beside the readout noise the noise bench reports the photodiode's hard-reset noise at the column line:
572 uV at tt, 499 uV at ss_cold and 663 uV at ff_hot (kT/C of 10 fF through the follower gain).
At 500 mV the column signal measured 499.4 mV at tt and the counter read 534, against 531.4 for the
signal plus the 32 mV pedestal.

## Set-up and use

Two commands do all set-up on a fresh machine and run the project:

```
bash scripts/project.sh convert    # one conversion of a 500 mV column signal at typical, prints the code
bash scripts/project.sh check      # measurement tests, then signoff run on signoff/column.toml and signoff/core.toml
```

Both install what is missing (make, g++ and perl from Debian's packages, pytest from PyPI), build the
counter from source and draw the core. CI runs the second one, which fails when either configuration
ends in SIGNOFF FAIL.

The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim and its vlnggen script | every bench, and the counter in co-simulation |
| Verilator | the counter's d_cosim library, built by vlnggen |
| Magic, Netgen and KLayout | the core's layout, its extraction, DRC and LVS (Magic and Netgen through signoff) |
| Python 3 with pytest | the measurements and their tests |
| SKY130 (sky130A under PDK_ROOT) | device models and device generators |

The counter runs in ngspice through d_cosim as a Verilator library rather than under Icarus, because
Icarus's engine runs only once in an ngspice process and each conversion bench runs the circuit several
times. The Makefile builds the library from a copy of ngspice's Verilator shim that keeps the Verilator
context alive, which the shipped shim frees as soon as the model is built.

Make targets outside CI:

| Target | What it does |
|---|---|
| `make layout` | draws the four blocks and the core into build/layout/ |
| `make plots` | doc/core_layout.png from the built GDS, by scripts/plot_layout.py in KLayout |
| `make crossings` | each block's testbench at the four crossings, summary in build/crossings/ (doc/crossings.rst) |
| `make convergence` | every conversion at tt and ss_cold at the sign-off tolerances and ten times tighter |

Each block also has a short testbench in benches/block, run at one corner with
`scripts/block_bench.sh benches/block/ota.sp tt` (also ss_cold, ff_hot and the crossings).

## Conversion benches

A conversion bench resets the pixel, lets it integrate for 4 us, samples the integrated level when AZ falls,
resets the pixel again and holds the reset level when COL_EN falls 1 us later. The ramp steps down by 0.25 V
between the two samples, so the ota stays in range when COL_EN falls, and is restored before it runs at
0.1 V/us. A first pass with the clock off finds the trip from the preamp's zero crossing. The second pass
clocks the latch and the counter only in a 32-code window placed 16 codes before it, with the counter
preloaded through LOAD. A conversion counts only if DEC is low at the first counted edge, rises inside the
window and agrees with the clock edges. The photocurrent stays on to the end, and is set per level
from three short runs so that the levels hold at every corner. Every simulation runs at reltol=1e-4.

| Bench | What it runs | Figures |
|---|---|---|
| convert | one level at 500 mV | code_error_lsb, power_uw |
| convert950 | one level at 950 mV | code_error_lsb |
| gain5 | five levels, 50 to 850 mV | gain_code_per_mv |
| inl8 | eight levels, 50 to 850 mV | inl_lsb |
| ripple | quiet VDDA, then 30 mV and 100 mV at 100 MHz at 0, 90, 180 and 270 deg of the clock, 1 ns steps | shift_30mv_lsb, shift_100mv_lsb, with the trip shift of each run |
| dark | two dark pixels, 30 mismatch samples | column_trip_lsb, pixel_spread_lsb |
| latch | core in auto-zero, VTRIP 0.5 mV either side of the comparator's trip point | resolve_ns, offset_mv |
| noise | .noise in both phases plus kT/C | readout_uv, pd_reset_uv |
| stability | closed-loop response at VREF in both phases | phase_margin_deg |
| startup | VDDA ramps of 1 us and 1 ms, both power-up orders | settle_us |

The readout noise is an estimate. ngspice has no periodic noise analysis, so it adds the .noise of each
phase, integrated from 10 kHz to 1 GHz, to the kT/C of the auto-zero sample. The latch's own noise is not in
it. The column switches' noise is replaced by 4kT/Ron from their operating point, and the photodiode reset
noise is kT/C of 10 fF through the follower gain, because the kit gives its fully-on g5v0d10v5 devices
negative, NaN or far too low noise. The bench prints which values it replaced or left out.
