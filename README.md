# phalanx-ramp

phalanx-ramp is one column of a single-slope readout for an automotive surround-view image sensor, built at
transistor level on SKY130. A 3T pixel drives the column line. A switched-capacitor amplifier takes the
difference between the integrated level and the reset level (delta double sampling), the ramp enters at its
summing node, and a resistively loaded preamp with a StrongARM latch holds the amplifier output against a
fixed VTRIP. A 10-bit counter on the 100 MHz comparator clock stops on the decision, so one code is 1 mV at the
column line and a full ramp is 10.24 us. Because the comparator always decides at the same input voltages,
its trip point holds while the counter beside it switches.

The column reads a row in one of two modes. The analog mode converts once. The digital mode (double-delta
sampling) converts twice from one auto-zero, a 64-code zero ramp counted down and the main ramp counted up,
so the counter ends on a digital pedestal P plus the signal, and the comparator path's offset, which an
image shows as column stripes, cancels.

## Block diagram

```
 VDDPIX                                                          VDDA
 RST  SEL             COL_EN             AZ                       CLK      LOAD   UP CLEAR
  |    |                 |               |                         |         |     |   |
[pixel3t]*-COL--+--[colside]*-CIN--||C1--+--SUM--(-)                |         |
   PD           |  load, switch          |          [ota]--AOUT--[preamp]--[latch]--DEC--[counter]+--code
 (bench)     2 pF wire        RAMP--||Cr-+   VREF--(+)   |  VTRIP--^                   (SystemVerilog,
                                         +-----||C2------+                              routed by the flow)
                                         +---[AZ gate]---+
                                          \______________ [core]* ______________/
[bias]* beta multiplier with start-up: IB_OTA, IB_PRE, IB_COL

* drawn in Magic, DRC and LVS clean; every column bench simulates it extracted
+ the bounce bench runs the routed counter extracted at transistor level; every other bench co-simulates the RTL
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
| counter | rtl/counter.sv | 10-bit up/down counter with preload, clear and a sign bit inside, stops on DEC, code held at 0 and 1023 |
| column model | model/column.sv | real-number model from the column signal to DEC, parameters from block runs |

### Grounds

The column has three grounds, so that the bounce of the counter's ground stays out of the loop that the
ramp, the references and the summing node share.

| Pin | Returns | Tied in a sensor to |
|---|---|---|
| VSS | column side, bias and column wire | the pixel array's ground |
| VSS_CORE | the core's devices (ota, preamp, latch, AZ gate) | the ground that the column's counter uses |
| VSS_REF | the VREF and VTRIP decoupling, the ota's output load and the array's dummy ring only | the ground of the generator that drives RAMP, VREF and VTRIP |

VSS_REF carries no DC current. A sensor runs it from every column on its own line to the ground of the
reference and ramp generator, and joins it to the other grounds only there. Tied to VSS_CORE beside the
column, it would bring the counter's bounce back into both references and into AOUT. In the core's layout
VSS_REF reaches only MIM plates and metal, because a tap on it would join it to VSS through the substrate.
The ramp and the column signal reach the summing node only through Cr and C1, so with the references and
the ota's load on VSS_REF the summing node, the ramp and both references share the generator's ground, and
the core's own ground bounce reaches the decision only through the ota's and the preamp's rejection.

## Results

Every block of the column is drawn in Magic by layout/*.tcl, DRC clean in Magic and in the kit's KLayout
deck and matched to its schematic in LVS, and every column bench simulates the whole column extracted
(capacitance only). The 2 pF of the column line is the pixel array's own wire and stays an estimate, and the
short wires between the blocks of the strip are not drawn yet.

| Block | Width x height | Area | Own row (signoff/NAME.toml), worst corner |
|---|---|---|---|
| pixel3t, a tile that abuts in both directions | 10.0 x 10.0 um | 100 um2 | follower gain, secant over the top volt of PD below the reset level, 0.799 V/V at ss_cold (at least 0.75) |
| pixel_array, 2 x 2 tiles | 20.0 x 20.0 um | 400 um2 | DRC and LVS of the abutted tiles |
| colside | 40.0 x 30.1 um | 1,204 um2 | CIN step when COL_EN falls -5.69 mV at ff_hot (within 8 mV) |
| bias | 33.7 x 54.7 um | 1,845 um2 | start-up settling 5.57 us at ss_cold (at most 10 us) |
| core | 256.6 x 74.1 um | 19,016 um2 | comparator offset -0.07 mV at tt (within 0.5 mV) |

The pixel, colside and bias fit the 40 um of a column strip at four pixel pitches; the core does not yet.
The routed counter (56 x 56 um die from the stock flow) is extracted at transistor level for the bounce
bench, and every other bench co-simulates its RTL.

Every figure below comes from one `signoff run` of each configuration on the committed sources, the run that
CI repeats. "Whole column" is the column with every block extracted from its layout; "model" is the
real-number model with its parameters from block runs of the same netlists at the same corner; the logic
rows come from the RTL in Icarus and from the routed counter. Every row is met, and every configuration
ends in SIGNOFF PASS; signoff/pending holds only the stretch noise row and two project items.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| function: code error at 500 mV | at most 8 LSB | 1.91 | 2.89 | 0.84 | whole column |
| power, both supplies, counter excluded | at most 180 uW at tt | 116.3 | | | whole column |
| INL, end-point, eight levels over 0.8 V (tt binding, every corner a project row) | at most 2 LSB | 0.89 | 0.48 | 1.14 | whole column |
| gain over five levels | 0.95 to 1.05 code/mV | 0.995 | 0.996 | 0.993 | whole column |
| code shift, 30 mV ripple on VDDA at 100 MHz, four phases | at most 1 LSB | 0 | 0 | 0 | whole column |
| latch resolve, 0.5 mV at the preamp input | at most 4 ns | 0.76 | 1.13 | 0.66 | whole column |
| pixel spread, sigma of 30 samples | at most 1 LSB | 0.28 | 0.21 | 0.38 | whole column |
| column offset, sigma of 30 samples | at most 4 LSB | 2.12 | 1.90 | 2.43 | whole column |
| readout noise, estimate | at most 600 uV rms | 394 | 321 | 483 | whole column |
| model against transistors, conversion gain | at most 2% | 0.13 | 0.10 | 0.23 | model and whole column |
| ota phase margin, worse phase | at least 60 deg | 82.2 | 67.7 | 82.8 | whole column |
| bias start-up settling | at most 20 us | 1.99 | 5.56 | 1.35 | whole column |
| counter testbench failures, reset unknowns | 0 | 0, 0 | | | RTL in Icarus |
| route violations, setup and hold slack at slow and fast with 5% derate | 0, at least 0 ns | 0, 1.01 ns, 0.212 ns | | | routed counter |
| code error at 950 mV (project row) | at most 8 LSB | 0.33 | 0.19 | 3.28 | whole column |
| code error at 990 mV, from the decision edge (project row) | at most 8 LSB | 0.16 | 0.20 | 3.29 | whole column |
| code shift, 30 mV at 100 MHz on VSS_CORE, four phases (project row) | at most 1 LSB | 1 | 0 | 0 | whole column |
| code error shift, routed counter at transistor level on shared rails against the d_cosim counter, each against its own column signal (project row) | at most 1 LSB | 0.36 | 0.30 | 0.12 | whole column and extracted counter |
| counter's own bounce on VDDA, peak-to-peak (project row) | at least 30 mV at tt | 39.8 | | | whole column and extracted counter |
| model's code against the transistors', four levels (project row) | at most 2 LSB | 2 | 2 | 1 | model and whole column |
| digital mode: code error at 500 mV against P plus the column signal (project row) | at most 8 LSB | 0.84 | 2.35 | 0.17 | whole column |
| digital mode: column offset at dark, main trip less zero trip, sigma of 30 samples (project row) | at most 0.5 LSB | 0.010 | | | whole column |
| digital mode: readout noise, estimate (project row) | at most 600 uV rms | 369 | 305 | 452 | whole column |
| drawn comparator's offset (project row, core alone) | -0.5 to +0.5 mV | -0.09 | -0.04 | -0.06 | extracted core |
| stretch: code shift, 100 mV ripple | at most 1 LSB | 1 | 0 | 0 | whole column |
| stretch: readout noise | at most 400 uV rms | 394 | 321 | 483 (missed) | whole column |

Both mismatch rows run their 30 samples at every corner. A dark pixel at ff_hot gives about 80 mV of column
signal from its junction leakage, and its spread stays at 0.38 LSB sigma because the gain from the
photodiode to the column holds near 0.8 up to the reset level. With every tolerance ten times tighter the
same samples give 0.26 LSB of pixel spread and 2.43 LSB of column offset (design notes).

The digital-mode bench prints the analog-mode offset of the same 30 samples beside the digital one, 1.76 LSB
sigma (the main trip alone against its pedestal), and the column gain of each sample up to a pixel near
400 mV, whose spread, the column gain FPN that double sampling cannot cancel, is 0.033% sigma (about 0.1 LSB
at 400 mV). From the clear to the main window AOUT stays about 18 mV below VTRIP at every corner, and at
least 13.9 mV below it over the 30 samples, so the clear cannot set DEC before the main ramp. Over 100
mismatch samples (`make offset-attribution`, outside CI) the analog column offset is 2.28 LSB sigma at tt,
mostly from the ota's and the preamp's input pairs in about equal parts; the clocked latch adds about 0.5 LSB
at tt and 0.9 LSB on the schematic at ff_hot. The datasheet gives it by block.

The ripple and ground benches print the shift of the sub-LSB trip, taken from the clock-off first passes,
beside each code shift. The trip moved by at most 0.08 LSB with 30 mV on VDDA and 0.12 LSB with 100 mV, and
by at most 0.43 LSB with 30 mV on VSS_CORE, at any phase and corner. The 1 LSB code shifts come from a quiet
trip close to a clock edge (531.06 LSB at tt).

The model's full-ramp DNL is 0.04 to 0.05 LSB at every corner (its sweep's resolution) and its full-ramp INL
is 0.43 LSB at tt, 1.67 at ss_cold and 0.13 at ff_hot, from the first whole code of its sweep to full scale.
The sweep starts a few codes below code 0, or at the lowest column signal of the sampling table where that is
higher, and rests on no extrapolation of the table. The model's codes lie within 2, 2 and 1 LSB of the
transistors' at tt, ss_cold and ff_hot, because it takes the signal's gain and its offset from a large-signal
run of the extracted core, whose ratio of the ramp's fall to CIN's change (0.9916 at tt) holds the ota's
tracking error when AZ falls, where the core's .ac gains give 0.9994. The datasheet (doc/datasheet.rst) gives
the model's figures at each corner and the main curves.

The drawn comparator trips within 0.07 mV of AOUT at every corner. Its two halves are mirror images about
the clock's axis, the latch's input pair is a cross-quad, the preamp's loads are interleaved and a grounded
track runs between AOUT and VTRIP. Beside the readout noise the noise bench reports an estimate of the
photodiode's hard-reset noise at the column line, 534 uV at tt, 467 uV at ss_cold and 618 uV at ff_hot, which
overstates it near the reset level (see the noise bench under Conversion benches).

![Drawn column strip](doc/column_strip.png)

doc/column_strip.png stacks the drawn blocks as the column strip, from the bottom: the core, the bias,
colside and a 2 x 2 array of pixel tiles. It is made by `make plots` from the GDS that `make layout` writes
(scripts/plot_strip.py in KLayout), beside doc/core_layout.png of the core alone (scripts/plot_layout.py).
In the core, from the left: the capacitor array with its dummy ring, the reference decoupling and the AZ
gate; the ota; the preamp and the latch.

## Set-up and use

Two commands do all set-up on a fresh machine and run the project:

```
bash scripts/project.sh convert    # one conversion of a 500 mV column signal at typical, prints the code
bash scripts/project.sh check      # measurement tests, then signoff run on every configuration in signoff/
```

Both install what is missing (make, g++, perl and Icarus from Debian's packages, pytest from PyPI), build the
counter from source and draw every block, from any folder. CI runs the second one, which also takes the
counter through the flow to its transistor netlist (`make counter-spice`) and once more into
build/counter_again, where the two netlists must come out alike, builds the counter's library a second time
under `make -s` from a copy in a folder whose name holds capitals, and fails when any configuration ends in
SIGNOFF FAIL. The second counter build and the blocks' own sign-offs run beside the column's. The last CI run
took 28.5 minutes on 8 cores and 174 minutes of CPU (design notes, CI time).

The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim and its vlnggen script | every bench, and the counter in co-simulation |
| Verilator | the counter's d_cosim library, built by vlnggen |
| Magic, Netgen and KLayout | every block's layout, its extraction, DRC and LVS (Magic and Netgen through signoff), and the routed counter's extraction |
| Icarus Verilog 13 | the column model's full-ramp sweep, the counter's testbench and its reset test |
| Yosys and OpenROAD with OpenROAD-flow-scripts in FLOW_HOME | the counter through the stock flow on sky130hd |
| Python 3 with pytest | the measurements and their tests (matplotlib for the datasheet's plots) |
| SKY130 (sky130A under PDK_ROOT) | device models and device generators |

The counter runs in ngspice through d_cosim as a Verilator library rather than under Icarus, because
Icarus's engine runs only once in an ngspice process and each conversion bench runs the circuit several
times. The Makefile builds the library from a copy of ngspice's Verilator shim that keeps the Verilator
context alive, which the shipped shim frees as soon as the model is built. vlnggen finds that copy through a
relative path, because ngspice lowercases the paths of its `set` commands, and the build fails unless the
library exports the marker that the mended copy adds (`counter_shim_keeps_context`, read with nm). The copy
also reports every output bit at the first step of each run, because the shipped shim reports only changes
from a table that outlives ngspice's reset, and a counter bit could then stay undriven for a whole run; the
tests run 300 presets across 300 resets (tests/cases/counter_resets.sp) and read every code.

Make targets outside CI:

| Target | What it does |
|---|---|
| `make layout` | draws the core and its four blocks, the pixel with its 2 x 2 array, colside and the bias into build/layout/ |
| `make plots` | doc/core_layout.png and doc/column_strip.png from the built GDS, by scripts/plot_layout.py and scripts/plot_strip.py in KLayout |
| `make crossings` | each block's testbench at the four crossings, summary in build/crossings/ (doc/crossings.rst) |
| `make convergence` | every conversion at tt and ss_cold at the sign-off tolerances and ten times tighter |
| `make datasheet` | the runs behind the datasheet's curves and the PNGs in doc/ (scripts/datasheet.sh, scripts/datasheet_plots.py) |
| `make flow-final` | the counter through the stock flow to its final reports, GDS and KLayout DRC, record in build/flow_final/ |
| `make bounce-from-zero` | the bounce bench's conversion with the transistor counter counting from 0 at tt, record in build/bounce_from_zero/ |
| `make offset-attribution` | 100 mismatch samples of a dark pixel with every block's mismatch and with each block's alone, extracted and on the schematic, record in build/offset_attribution/ |
| `make bounce-convergence` | the bounce bench at tt at the sign-off tolerances and ten times tighter, at one photocurrent, records in build/bounce_tight/ |

Each block also has a short testbench in benches/block, run at one corner with
`scripts/block_bench.sh benches/block/ota.sp tt` (also ss_cold, ff_hot and the crossings).

## Conversion benches

A conversion bench resets the pixel, lets it integrate for 4 us, samples the integrated level when AZ falls,
resets the pixel again and holds the reset level when COL_EN falls 1 us later. The ramp steps down by 0.25 V
as the second reset starts, so the ota swings only by the difference and stays in range when COL_EN falls,
and is restored before it runs at 0.1 V/us to 1050 codes, past full scale. A first pass with the clock off finds the trip from the preamp's zero crossing. The second pass
clocks the latch and the counter only in a 32-code window placed 16 codes before it, with the counter
preloaded through LOAD. A conversion counts only if DEC is low at the first counted edge, rises inside the
window and agrees with the clock edges. The code is read from the decision edge (preset plus counted edges),
so a decision past full scale still shows its error, and the counter must then hold 1023. The photocurrent stays on to the end, and is set per level
from three short runs on a quiet rail so that the levels hold at every corner. Every simulation runs at
reltol=1e-4, the ripple and ground benches at reltol=1e-5. Those two run each conversion as an ngspice
process of its own (`python3 -m measure.split`), which gives the same codes as one process and shortens the
sign-off's longest run.

The digital-mode benches include benches/interface_dds.spice and run benches/conversion_dds.ctl. COL_EN
falls just before AZ, so CIN holds the integrated level and the auto-zero takes in the switch's injection.
LOAD loads P = 32 and a 64-code zero ramp runs with the counter counting down. The pixel is then reset,
COL_EN falls on the reset level, the ramp is restored, one clear pulse with CLK low clears the latch's
set-reset stage and the counter's done state, and the main ramp runs with the counter counting up. One
clock-off pass finds both trips, and each conversion is clocked only in a window around its own trip, with the
preload P plus the skipped main codes less the skipped zero codes. A row counts only if both decisions fall
inside their windows and the counter equals P + main - zero from the clock edges, and the bench fails if
AOUT reaches VTRIP between the clear and the main window.

| Bench | What it runs | Figures |
|---|---|---|
| convert | one level at 500 mV | code_error_lsb, power_uw |
| convert950 | one level at 950 mV | code_error_lsb |
| convert990 | one level at 990 mV, ideal code 1022 | code_error_lsb |
| gain5 | five levels, 50 to 850 mV | gain_code_per_mv |
| inl8 | eight levels, 50 to 850 mV | inl_lsb |
| ripple | quiet VDDA, then 30 mV and 100 mV at 100 MHz at 0, 90, 180 and 270 deg of the clock, 1 ns steps | shift_30mv_lsb, shift_100mv_lsb, with the trip shift of each run |
| ground | quiet ground, then 30 mV at 100 MHz through 1 ohm on VSS_CORE at the same four phases, 1 ns steps | shift_30mv_lsb, with the trip shift of each run |
| bounce | the convert conversion, then the routed counter at transistor level on VDDA and VSS_CORE through the rail model, converting and counting alone | code_shift_lsb, counter_vdda_pp_mv, the bounce on both rails and the preamp input at the deciding edge |
| dark | two dark pixels, 30 mismatch samples at every corner, the clock-off pass 192 codes past the pedestal | column_trip_lsb, pixel_spread_lsb (from the clock-off trips) |
| dds | digital mode: 500 mV through both clocked windows, and clock-off rows at dark and 990 mV | code_error_lsb (against P plus the column signal), the AOUT margin from the clear to the main window |
| dds_dark | digital mode, clock-off passes of a dark and a lit pixel (about 400 mV), 30 mismatch samples | offset_lsb (main trip less zero trip), analog_offset_lsb, gain_code_per_mv |
| latch | core in auto-zero, VTRIP 0.5 mV either side of the comparator's trip point | resolve_ns, offset_mv |
| noise | .noise in both phases plus kT/C | readout_uv, pd_reset_uv |
| stability | closed-loop response at VREF in both phases | phase_margin_deg |
| startup | VDDA ramps of 1 us and 1 ms, both power-up orders | settle_us |

The readout noise is an estimate. ngspice has no periodic noise analysis, so it adds the .noise of each phase,
integrated from 10 kHz to 1 GHz, to the kT/C of the auto-zero sample. The latch's own noise is not in it. The
kit gives its fully-on g5v0d10v5 devices negative, NaN or far too low noise, so the column switches' noise is
replaced by 4kT/Ron from their operating point, and the photodiode's reset noise is not read from .noise. It
is kT/C of 10 fF times the follower's gain to its own source, gm/(gm+gmbs). The select device is left out, so
near the reset level the figure overstates the reset noise at the column line, and the datasheet gives by how
much. The bench prints which values it replaced or left out. The follower, the two select halves and the
column switches are found in the netlist by their terminals, because an extracted cell numbers its devices.

## Model, logic and flow

model/column.sv is a real-number model of the chain from the column signal to the decision, and drives
rtl/counter.sv. The model bench (`python3 -m measure.model`) takes every parameter from short runs of the
blocks at the corner it is given, sweeps the full ramp in Icarus from a few codes below code 0 to past full
scale, and compares the model's codes and conversion gain with the transistors'.

| Parameter | Block run |
|---|---|
| gain from RAMP to AOUT | .ac at 10 kHz of the extracted core in the conversion phase (benches/model/block.sp) |
| gain from CIN to AOUT and the offset | the ramp's fall at the comparator's trip level against CIN's change, a clock-off run of the extracted core with CIN driven as the column drives it, at two levels (benches/model/steps.sp) |
| difference on C1 against the column signal | the column side with the clock off, twelve levels over the model's whole sweep (benches/model/sampling.sp) |
| comparator trip level | the comparator's trip offset (benches/model/latch.sp), at which the step run reads its trip |
| noise | the readout noise estimate of benches/noise.sp |
| supply path at 100 MHz | .ac from VDDA to AOUT - VTRIP in the conversion phase |
| comparator delay | clock edge to DEC at 0.5 mV (benches/model/latch.sp) |

The transistors' codes come from a separate whole-column conversion at four levels from 150 to 850 mV, read
from the counter (benches/model/conversion.sp). Each is compared with the model's code at the same column
signal (code_difference_lsb), and the model's gain is read between the lowest and highest of them. The
full-ramp DNL and INL come from the model's noise-free transfer, resolved to its 0.05 mV step. A column
signal outside the sampling table stops the model, so neither rests on an extended table.

The logic bench (`python3 -m measure.logic`) runs the counter's self-checking testbench around the model and
its reset test in Icarus (benches/logic). The flow bench (`bash scripts/flow.sh`) takes the counter through
the stock OpenROAD flow on sky130hd at 100 MHz (flow/) and times the routed design at ss_n40C_1v60 and
ff_n40C_1v95 with a 5% derate and extracted parasitics. `make flow-final` carries the same run through the
flow's finish stage and KLayout DRC. Its last run, on the up/down counter, gave no DRC violation, 1.03 ns
of setup slack in the flow's final report, a shortest period of 8.97 ns and 1546 um2 of cells at 88%
utilization.

## Counter at transistor level

`make counter-spice` takes the counter through the stock flow to its final GDS (NUM_CORES=2, about a minute)
and extracts it flat in Magic, so the netlist carries the cells' junction areas and the routed wires'
capacitance. scripts/counter_netlist.py then renames the bus bits for ngspice (code[3] becomes code_3),
writes the subcircuit `counter_tr` to build/counter/counter.spice and fails on a missing or extra port, a
port that reaches no transistor, a node that carries only capacitance, a device without junction areas,
fewer than 1450 transistors, or less than 100 fF of wiring. As a cross-check, the transistor count and the
total width of each device model must equal what the kit's cell netlists give for the flow's final
netlist. The build prints the summary:

| Item | Value |
|---|---|
| transistors | 1599 (751 nfet_01v8, 800 pfet_01v8_hvt, 48 special_nfet_01v8) in 160 cells |
| nets | 753 |
| extracted capacitance | 1077.9 fF, of which 601.0 fF to VDD or VSS |

The bounce bench (`python3 -m measure.bounce`) first runs benches/convert.sp, the d_cosim counter on the
ordinary rails, and takes its photocurrent, its window and its code. benches/bounce.sp then runs the same
whole column with the transistor counter in place of the d_cosim one on the VDDA and VSS_CORE that the
core shares. Both conversions preload 4 codes before the clock-off trip, with two clock edges while LOAD
is high. Each rail reaches the bench supply through 0.5 ohm and 1.5 nH (a bond wire and package lead),
with no decoupling beyond the capacitance of the extracted counter, core and bias. Two passes run as
separate processes:

- converting, with the core and the counter clocked until three clocks after the reference's decision;
- at tt, where the row on it binds, the counter alone, with the core's clock held low and the counter
  clocked through the same codes, which gives the counter's own bounce, so that a stiffer rail cannot pass
  the code row.

The bounce deck runs from the pixel's reset to the counting window at a tenth of the sign-off's reltol and
chgtol, because the column is sampled on the 11 fF photodiode node, and the window at the sign-off's own.

The transistor counter's code must equal the preset plus the clock edges counted up to DEC, or the bench
fails. code_shift_lsb is the difference of the two conversions' code errors, each the code less its own
column signal and the pedestal, so that a column signal sampled a little apart does not count as bounce.
Both column signals and both code errors are printed, and the preamp input (AOUT - VTRIP) at the latch's
deciding edge beside them.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code, transistor counter on the shared rails and reference | 532, 532 | 533, 533 | 531, 531 |
| column signal, bounce and reference | 498.45, 498.09 mV | 498.42, 498.11 mV | 498.29, 498.16 mV |
| code error, bounce and reference | 1.55, 1.91 LSB | 2.58, 2.89 LSB | 0.71, 0.84 LSB |
| code_shift_lsb, the difference of the two errors (at most 1) | 0.36 | 0.30 | 0.12 |
| counter alone, VDDA and VSS_CORE peak-to-peak (VDDA at least 30 mV at tt) | 39.8, 40.5 mV | | |
| converting, VDDA and VSS_CORE peak-to-peak | 48.9, 48.6 mV | 33.4, 29.0 mV | 74.8, 79.3 mV |
| converting, VDDA and VSS_CORE at the latch's deciding edge | 7.5, 8.0 mV | 6.5, 6.9 mV | 8.2, 8.9 mV |
| preamp input at the deciding edge, bounce and reference | 2.44, 2.26 mV | 2.07, 1.91 mV | 2.19, 1.68 mV |

The bounce deck solves with KLU, which takes the converting pass at tt in about 9 minutes of one thread
against 21 with the sparse solver. The design notes give its CPU time in CI at each corner (CI time). Each
clock of the transistor counter still costs tens of seconds of one thread, because the package inductance
rings with the on-chip capacitance at about 3 GHz after every edge.

The preamp input at the deciding edge is 0.5 mV higher with the transistor counter at ff_hot, under one code
of ramp, and 0.17 mV higher at ss_cold. Part of it is not bounce: with the same photocurrent the two decks sample column signals a
few tenths of a millivolt apart, long before the counter switches, so the row takes each code error against
its own column signal (design notes).

`make bounce-from-zero` runs the converting pass with the counter counting from 0, about 550 clocks, several
hours of one thread. It has not been run to its end, and signoff/pending says so.
