phalanx-ramp datasheet
======================

phalanx-ramp is one column of a single-slope readout for an automotive surround-view image sensor on
SKY130. A 3T pixel drives the column line. A switched-capacitor amplifier samples the integrated level on C1
while it auto-zeroes, the pixel is reset, and the amplifier holds the difference at a gain of C1/C2 = 1
against VREF. The ramp enters the summing node through Cr, and a resistively loaded preamp and a StrongARM
latch on the counter clock compare the amplifier output with a fixed VTRIP, so the comparator's common mode
never moves. A 10-bit up/down counter with preload stops on the decision. One code is 1 mV at the column
line, the clock is 100 MHz and a full ramp takes 10.24 us.

Every block is drawn in Magic, DRC clean and matched in LVS:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Block
     - Width x height
     - Area
   * - pixel3t, a tile at a 10 um pitch in both directions
     - 10.0 x 10.0 um
     - 100 um2
   * - colside
     - 40.0 x 30.1 um
     - 1,204 um2
   * - bias
     - 33.7 x 54.7 um
     - 1,845 um2
   * - core (ota, preamp, latch, C1, C2, Cr, AZ gate, reference decoupling)
     - 256.6 x 74.1 um
     - 19,016 um2

The routed counter is 56 x 56 um of die from the stock flow on sky130hd.

Pins
----

The column cell (cells/column.spice):

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Type
     - Function
   * - VDDA
     - supply
     - analog supply, 1.8 V nominal
   * - VDDPIX
     - supply
     - pixel and column supply, 3.3 V nominal
   * - VSS
     - supply
     - ground of the column side, the bias and the column wire; tied to the pixel array's ground
   * - VSS_CORE
     - supply
     - ground of the core's devices; tied to the ground that the column's counter uses
   * - VSS_REF
     - supply
     - reference ground of the VREF and VTRIP decoupling and the ota's output load, no DC current; run on
       its own line to the ground of the generator that drives RAMP, VREF and VTRIP
   * - COL
     - analog
     - column line, driven by the pixel's follower
   * - COL_EN
     - digital, VDDPIX
     - column switch, high while C1 follows the column; falls to hold the reset level
   * - RAMP
     - analog
     - ramp input, 1.6 V at code 0, falling 1 mV per clock
   * - VREF
     - analog
     - amplifier reference, 1.00 V through 1 kohm
   * - VTRIP
     - analog
     - comparator threshold, 1.032 V through 1 kohm (a 32 mV pedestal)
   * - AZ
     - digital, VDDA
     - auto-zero, high while C1 samples; falls to sample the integrated level
   * - CLK
     - digital, VDDA
     - 100 MHz counter and latch clock; the latch decides while CLK is high
   * - LOAD
     - digital, VDDA
     - loads the counter's preset and clears the latch's set-reset stage
   * - DEC
     - digital, VDDA
     - decision, high once AOUT has crossed VTRIP

Counter
-------

The counter (rtl/counter.sv) holds an 11-bit two's-complement count, a sign bit above the 10-bit code, so
a conversion can count down past 0 and back up again. Every input is sampled on the rising edge of clk
except rst_n.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 100 MHz column clock, the core's CLK
   * - rst_n
     - input
     - asynchronous reset, low active; clears the count and done
   * - load
     - input
     - loads preset into the count and clears done
   * - clear
     - input
     - clears done and keeps the count
   * - up
     - input
     - counting direction while done is low, 1 up and 0 down
   * - preset[9:0]
     - input
     - code loaded on a load clock (0 for a full ramp)
   * - dec
     - input
     - decision from the core's DEC; freezes the count
   * - code[9:0]
     - output
     - the count held at 0 and 1023
   * - done
     - output
     - high once the counter has seen dec

On each rising edge of clk the first row that applies sets the next state:

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Condition
     - Next state
   * - load high
     - count = preset, done low; dec and clear are ignored
   * - clear high
     - done low, count kept; dec is ignored
   * - done high
     - held
   * - dec high
     - done high, count kept
   * - up high
     - count + 1, held at 1023
   * - up low
     - count - 1, held at -1024

Neither the code nor the count wraps, and done stays low at either end. A clock on which up has just
changed is treated as any other clock, so dec freezes the count there and otherwise the count moves in the
new direction.

Every analog bench converts in the single-slope mode, with clear low and up high: the counter loads its
preset and counts up to the decision. In double sampling the counter loads a preset P with up low, counts
the reset level down to the first decision, and counts the signal level up to the second decision. In
between, clear and the core's LOAD are pulsed together, which clears done and the latch's set-reset stage
without a new preset, and up rises. The code is then P plus
the signal's count less the reset level's count, held at 0 when the reset level's count is the larger.

Timing of a row
---------------

The column reads a row in one of two modes. The analog mode converts once and reads the column offset with
the signal. The digital mode (double-delta sampling) converts twice from one auto-zero, first a short zero
ramp counting down and then the main ramp counting up, so the counter ends on P + main - zero and every offset
of the comparator path cancels. Times are from the start of the row, as the conversion benches drive them.

Analog mode
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 70

   * - Time
     - Event
   * - 0.5 us
     - RST rises, the pixel is hard-reset and then integrates; AZ and COL_EN are high
   * - 4.5 us
     - AZ falls, C1 holds the integrated level
   * - 4.7 to 5.0 us
     - second reset of the pixel, with the ramp stepping down by 0.25 V as it starts so that the ota stays
       in range when COL_EN falls
   * - 5.7 us
     - COL_EN falls, C1 holds the reset level and SUM carries the difference
   * - 5.8 us
     - the ramp steps back to 1.6 V
   * - 6.2 us
     - the ramp starts at 0.1 V/us and the counter counts from its preset
   * - 16.44 us
     - end of a full ramp (1024 codes)

LOAD falls while CLK is low, so the decision held in the latch from before the load never reaches the
counter. The counter samples DEC one clock after the latch resolves.

Digital mode
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 70

   * - Time
     - Event
   * - 0.5 us
     - RST rises, the pixel is hard-reset and then integrates; AZ and COL_EN are high, UP is low
   * - 4.4 us
     - COL_EN falls, CIN holds the integrated level
   * - 4.5 us
     - AZ falls, and the auto-zero has taken in the injection of COL_EN
   * - 4.765 to 4.807 us
     - LOAD pulse from three clocks and 5 ns before the zero ramp to 7 ns after its start. The counter
       loads P = 32, and the core's LOAD pin clears the latch's set-reset stage
   * - 4.8 us
     - the zero ramp starts and the counter counts down until DEC
   * - 5.44 to 5.49 us
     - after 64 codes the ramp returns to 1.6 V
   * - 5.55 us
     - COL_EN rises and UP rises
   * - 5.6 to 5.9 us
     - second reset of the pixel, with the ramp stepping down by 0.25 V as it starts
   * - 6.6 us
     - COL_EN falls, CIN holds the reset level
   * - 6.7 us
     - the ramp steps back to 1.6 V
   * - 7.065 to 7.107 us
     - clear pulse, as many clocks before the main ramp as LOAD is before the zero ramp. CLEAR clears the
       counter's done state and keeps the count, and the core's LOAD pin clears the set-reset stage again
   * - 7.1 us
     - the main ramp starts and the counter counts up until DEC
   * - 17.34 us
     - end of a full ramp (1024 codes)

From COL_EN rising until the ramp is restored, AOUT sits above VTRIP at dark, so a clocked latch sets DEC
then. The clear therefore comes after the ramp is restored, and both edges of every LOAD and clear pulse fall
while CLK is low. The digital bench checks that AOUT stays below VTRIP from the clear to the main window at
dark, 500 mV and 990 mV, and the margin is about 18 mV at every corner. The counter's load and clear inputs each
take one pulse, and the core's LOAD pin takes both, so a sensor drives it with the OR of the two.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 14 20

   * - Corner
     - Process
     - VDDA
     - VDDPIX
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 3.3 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - 3.0 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 3.6 V
     - 125 C
     - low

Ramp, clock, VREF and VTRIP come from outside the column through real source impedances (200 ohm for the
ramp, 50 ohm for the clock, 1 kohm for each reference). The column line carries 2 pF of wire.

Results
-------

Every row at each corner, from one ``signoff run`` of each configuration on the committed sources, the run
that CI repeats. Every figure comes from the whole column with every block extracted from its layout
(capacitance only) and the 2 pF column line as an estimate, except the model's, which come from the
real-number model with parameters from block runs of the same netlists at the same corner. The power limit
binds at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - code error at 500 mV, typical alone and every corner
     - at most 8 LSB
     - 1.91
     - 2.89
     - 0.84
   * - analog power, both supplies, counter excluded
     - at most 180 uW at tt
     - 116.3 uW
     - 92.9 uW
     - 139.6 uW
   * - INL, end-point, eight levels over 0.8 V
     - at most 2 LSB
     - 0.89
     - 0.48
     - 1.14
   * - gain over five levels
     - 0.95 to 1.05 code/mV
     - 0.995
     - 0.996
     - 0.993
   * - code shift, 30 mV ripple on VDDA at 100 MHz, four phases
     - at most 1 LSB
     - 0
     - 0
     - 0
   * - latch resolve, 0.5 mV at the preamp input
     - at most 4 ns
     - 0.76 ns
     - 1.13 ns
     - 0.66 ns
   * - pixel spread, sigma of 30 samples
     - at most 1 LSB
     - 0.28
     - 0.21
     - 0.38
   * - column offset, sigma of 30 samples
     - at most 4 LSB
     - 2.12
     - 1.90
     - 2.43
   * - readout noise, estimate from .noise plus kT/C
     - at most 600 uV rms
     - 394 uV
     - 321 uV
     - 483 uV
   * - model against transistors, conversion gain
     - at most 2%
     - 0.13%
     - 0.10%
     - 0.23%
   * - ota phase margin, worse phase
     - at least 60 deg
     - 82.2 deg
     - 67.7 deg
     - 82.8 deg
   * - bias start-up settling
     - at most 20 us
     - 1.99 us
     - 5.56 us
     - 1.35 us
   * - code error at 950 mV (project row)
     - at most 8 LSB
     - 0.33
     - 0.19
     - 3.28
   * - code error at 990 mV, from the decision edge (project row)
     - at most 8 LSB
     - 0.16
     - 0.20
     - 3.29
   * - code shift, 30 mV at 100 MHz on VSS_CORE, four phases (project row)
     - at most 1 LSB
     - 1
     - 0
     - 0
   * - drawn comparator's offset (project row)
     - -0.5 to +0.5 mV
     - -0.09 mV
     - -0.04 mV
     - -0.06 mV
   * - code error shift, routed counter at transistor level on shared rails, each conversion against its
       own column signal (project row)
     - at most 1 LSB
     - 0.36
     - 0.30
     - 0.12
   * - counter's own bounce on VDDA, peak-to-peak (project row)
     - at least 30 mV at tt
     - 39.8 mV
     - --
     - --
   * - model's code against the transistors', four levels (project row)
     - at most 2 LSB
     - 2
     - 2
     - 1
   * - digital mode: code error at 500 mV against P plus the column signal (project row)
     - at most 8 LSB
     - 0.84
     - 2.35
     - 0.17
   * - digital mode: column offset at dark, sigma of 30 samples (project row)
     - at most 0.5 LSB
     - 0.010
     - --
     - --
   * - digital mode: readout noise, estimate (project row)
     - at most 600 uV rms
     - 369 uV
     - 305 uV
     - 452 uV
   * - pixel follower gain, secant over the top volt of PD below the reset level (pixel alone)
     - at least 0.75 V/V
     - 0.809
     - 0.799
     - 0.814
   * - CIN step when COL_EN falls (colside alone)
     - -8 to +8 mV
     - -4.60 mV
     - -3.82 mV
     - -5.69 mV
   * - bias start-up settling into fixed loads (bias alone)
     - at most 10 us
     - 1.97 us
     - 5.57 us
     - 1.36 us
   * - stretch: code shift, 100 mV ripple
     - at most 1 LSB
     - 1
     - 0
     - 0
   * - stretch: readout noise
     - at most 400 uV rms
     - 394 uV
     - 321 uV
     - 483 uV, missed

The bounce rows run the routed counter, extracted at transistor level (1599 transistors, 1078 fF of
extracted capacitance), beside the whole column extracted, on VDDA and VSS_CORE that reach the supply
through 0.5 ohm and 1.5 nH each with only the on-chip capacitance of the netlists as decoupling. Converting
at tt, the rails bounce by 49 mV peak-to-peak each, and by 8 mV at the latch's deciding edge, and the code
error moves by 0.36 LSB from the same conversion with the co-simulated counter on quiet rails, each taken
against its own column signal (0.30 LSB at ss_cold, where the rails bounce by 33 and 29 mV, and 0.12 LSB at
ff_hot, where they bounce by 75 and 79 mV). The counter alone makes 39.8 mV on VDDA.

In the digital mode the 30 mismatch samples at dark give a column offset of 0.010 LSB sigma (main trip less
zero trip and the column signal, from clock-off passes), against 1.76 LSB for the main trip alone, which is
what the analog mode reads. The column gain up to a pixel near 400 mV spreads by 0.033% sigma (about 0.1 LSB
at 400 mV), which double sampling cannot cancel because it is the ratio C1/Cr. From the clear to the main
window AOUT stays at least 13.9 mV below VTRIP in every sample.

The logic rows are corner-free: the counter's testbench and reset test in Icarus give 0 failures and 0
unknown outputs, and the routed counter has no route violation, 1.01 ns of setup slack at ss_n40C_1v60 and
0.212 ns of hold slack at ff_n40C_1v95 with a 5% derate. The slowest path runs from up through the
counter's add-or-subtract carry chain to its sign bit.

The pixel follower gain row is a secant, the drop of COL over the top volt of PD below the reset level, taken
from the pixel's own sign-off on the extracted pixel with a colside load of 4 uA and 2 pF. Near the reset
level the small-signal gain from PD to COL is 0.78 to 0.82 in DC sweeps of the pixel alone with 12 mismatch
seeds at each corner (design notes, "Pixel at the reset level"). The follower's higher threshold keeps the
select in triode there.

The photodiode's hard-reset noise at the column line is 534 uV at tt, 467 uV at ss_cold and 618 uV at ff_hot,
reported beside the readout noise and not in it. It is kT/C of 10 fF times the follower's gain to its own
source, gm/(gm+gmbs) (0.830, 0.823 and 0.834). The select device is left out, so near the reset level the
figure overstates the reset noise at the column line. With a gain from PD to COL of 0.78 to 0.82 there and a
photodiode node of 11.2 fF at tt in the pixel testbench, the figure at tt is about 6% high from the
capacitance and up to about 6% more from the gain.

With 30 mV on VDDA or on VSS_CORE the clock-off trip moves by at most 0.08 and 0.43 LSB, and the 1 LSB code
shifts come from a quiet trip close to a clock edge.

Both mismatch rows run their 30 samples at every corner. A dark pixel at ff_hot gives about 80 mV of column
signal from its junction leakage, and the gain from the photodiode to the column holds near 0.8 up to the
reset level, so the pixel spread stays at 0.38 LSB sigma there (0.26 LSB with every tolerance ten times
tighter). The column offset is largest at ff_hot, 2.43 LSB, and the same with the tighter tolerances.

The model at each corner:

.. list-table::
   :header-rows: 1
   :widths: 10 13 13 11 14 11 11 11

   * - Corner
     - Model gain
     - Transistor gain
     - Agreement
     - Largest code difference
     - Full-ramp DNL
     - Full-ramp INL
     - Step-run ratio
   * - tt
     - 0.9962 code/mV
     - 0.9949 code/mV
     - 0.13%
     - 2 LSB
     - 0.05 LSB
     - 0.43 LSB
     - 0.9916
   * - ss_cold
     - 0.9966 code/mV
     - 0.9956 code/mV
     - 0.10%
     - 2 LSB
     - 0.04 LSB
     - 1.67 LSB
     - 0.9893
   * - ff_hot
     - 0.9954 code/mV
     - 0.9931 code/mV
     - 0.23%
     - 1 LSB
     - 0.05 LSB
     - 0.13 LSB
     - 0.9914

The transistors convert at four levels from 150 to 850 mV, and each code is compared with the model's at the
same column signal. Both gains are read between the lowest and highest of those signals. The model's signal
gain and offset come from the step run of the extracted core (the ramp's fall at the comparator's trip level
against CIN's change at two levels, the step-run ratio above), and its ramp gain and supply path from the
core's .ac runs. The DNL is resolved to the model's 0.05 mV sweep step. The model sweeps from a few codes
below code 0, or from the lowest column signal of its sampling table where that is higher (first whole codes
1, 1 and 15 at tt, ss_cold and ff_hot), to past full scale, and its sampling table spans that whole sweep,
so its INL rests on no extrapolation. The transistor INL binds at tt
over eight levels from 50 to 850 mV and is held at every corner as a project row. The model's INL is that
of the transistor column side, whose sampled difference on C1 it reads from a block run at each corner.

The up/down counter through the stock flow (``make flow-final``) closes at 100 MHz with 1.03 ns of setup
slack in the flow's own final report, a shortest period of 8.97 ns, 1546 um2 of cells at 88% utilization and
no KLayout DRC violation.

Column offset by block
----------------------

The column offset row takes its sigma from 30 mismatch samples at each corner. ``make offset-attribution``
runs 100 samples (seeds 1 to 100, the row's first 30 among them) of a dark pixel on the whole column, once
with every block's mismatch and once with each block's mismatch alone, the others' switched off inside their
own subcircuits so that the kept block draws exactly what it draws in the full sample. Each run reads the
clock-off trip against the column signal plus the pedestal, and the runs with every block and with the latch
alone also convert through a clocked window, which is what the row reads. The extracted core is flat, so its
ota, preamp and latch are told apart on the schematic only. The target runs the whole column extracted and
the schematic at tt, and the schematic at ff_hot, where the preamp's gain is lowest.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Mismatch on, sigma of 100 samples
     - Whole column extracted, tt
     - Schematic, tt
     - Schematic, ff_hot
   * - every block, clocked code (the row's figure)
     - 2.28 LSB
     - 2.35 LSB
     - 2.49 LSB
   * - every block, clock-off trip
     - 2.22 LSB
     - 2.40 LSB
     - 2.46 LSB
   * - pixel3t
     - 0.007 LSB
     - 0.010 LSB
     - 0.04 LSB
   * - colside
     - 0.04 LSB
     - 0.06 LSB
     - 0.07 LSB
   * - bias
     - 0.09 LSB
     - 0.09 LSB
     - 0.09 LSB
   * - core, clock-off trip
     - 2.22 LSB
     - (below)
     - (below)
   * - ota
     -
     - 1.69 LSB
     - 1.75 LSB
   * - preamp
     -
     - 1.63 LSB
     - 1.65 LSB
   * - AZ gate and the rest of the core
     -
     - 0.04 LSB
     - 0.05 LSB
   * - latch, clocked code
     - 0.52 LSB (clocked less clock-off)
     - 0.47 LSB
     - 0.90 LSB

The first 30 of the 100 extracted samples give 2.12 LSB, the row's own figure at tt, and all 100 give 2.28 LSB
against the limit of 4. The ota and the preamp input pairs carry the clock-off offset in about equal parts.
The latch adds its own offset when it is clocked, which a clock-off trip cannot show; it grows at ff_hot,
where the preamp hands the latch a higher common mode and divides the latch's offset by a gain of 5.8
against 7.9 at tt. The clocked code also carries the quantisation of a whole code (0.29 LSB). The digital
mode removes all of these from the column's offset (0.010 LSB sigma at dark over the row's 30 seeds).

Curves
------

Every plot is made by ``make datasheet`` (scripts/datasheet.sh runs the benches named below with ``signoff
sim signoff/column.toml BENCH --corner CORNER``, then scripts/datasheet_plots.py draws them). Every run
simulates the whole column extracted.

.. figure:: transfer.png

   Code against the column signal at eight levels from 50 to 850 mV, with the line through the end points
   and the INL of each level. Run: inl8 at tt, whole column extracted.

.. figure:: model_linearity.png

   DNL and end-point INL of every whole code of the sweep, from the real-number model with its parameters
   taken from block runs at each corner. The DNL is resolved to the sweep's 0.05 mV step. The INL follows
   the difference that CIN carries onto C1 in the transistor column side, which bends near 200, 800 and 900
   codes at ss_cold and peaks near 500 codes at tt. Runs: model at tt, ss_cold and
   ff_hot, model with the whole column extracted.

.. figure:: ripple.png

   Code shift and shift of the sub-LSB trip against the phase of a 100 MHz ripple on VDDA, at 30 mV and
   100 mV peak-to-peak, each from the quiet rail's conversion at 500 mV. Run: ripple at tt, whole column extracted.

.. figure:: noise.png

   Terms of the readout noise estimate referred to the column line at each corner, from .noise in both
   phases plus the kT/C of the auto-zero sample. The photodiode's reset noise is reported apart. Runs:
   noise at tt, ss_cold and ff_hot, whole column extracted.

.. figure:: column_strip.png

   The drawn blocks stacked as the column strip, from the bottom: the core, the bias, colside and a 2 x 2
   array of pixel tiles. Made by ``make plots`` from the GDS that ``make layout`` writes.

.. figure:: core_layout.png

   The drawn core, 256.6 x 74.1 um. From the left: the capacitor array in its dummy ring, the reference
   decoupling and the AZ gate, the ota, the preamp and the latch. Made by ``make plots`` from the GDS that
   ``make layout`` writes.
