phalanx-ramp datasheet
======================

phalanx-ramp is one column of a single-slope readout for an automotive surround-view image sensor on
SKY130. A 3T pixel drives the column line. A switched-capacitor amplifier samples the integrated level on C1
while it auto-zeroes, the pixel is reset, and the amplifier holds the difference at a gain of C1/C2 = 1
against VREF. The ramp enters the summing node through Cr, and a resistively loaded preamp and a StrongARM
latch on the counter clock compare the amplifier output with a fixed VTRIP, so the comparator's common mode
never moves. A 10-bit counter with preload stops on the decision. One code is 1 mV at the column line, the
clock is 100 MHz and a full ramp takes 10.24 us.

The core (ota, preamp, latch, C1, C2, Cr, the AZ gate and the reference decoupling) is drawn in Magic and
measures 256.6 x 74.1 um. The pixel, the column side and the bias are schematics.

Pins
----

The column cell (cells/column.spice) and the counter (rtl/counter.sv):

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
   * - rst_n
     - counter input
     - asynchronous reset, low active
   * - preset[9:0]
     - counter input
     - code loaded on a LOAD clock (0 for a full ramp)
   * - code[9:0]
     - counter output
     - the conversion result, frozen by DEC, 1023 at full scale
   * - done
     - counter output
     - high once the counter has seen DEC

Timing of a row
---------------

Times are from the start of the row, as the conversion benches drive them.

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

Every row at each corner, from one ``signoff run`` of both configurations on the committed sources, the run
that CI repeats. Every figure comes from the whole column with the core extracted from its layout
(capacitance only) and the pixel, the column side and the bias as schematics with junction areas and
estimated wire loads, except the model's, which come from the real-number model with parameters from block
runs of the same netlists at the same corner. The power limit and the two mismatch rows bind at tt.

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
     - 2.19
     - 2.63
     - 1.28
   * - analog power, both supplies, counter excluded
     - at most 180 uW at tt
     - 114.8 uW
     - 91.8 uW
     - 136.7 uW
   * - INL, end-point, eight levels over 0.8 V
     - at most 2 LSB
     - 0.78
     - 1.31
     - 0.53
   * - gain over five levels
     - 0.95 to 1.05 code/mV
     - 0.996
     - 0.998
     - 0.995
   * - code shift, 30 mV ripple on VDDA at 100 MHz, four phases
     - at most 1 LSB
     - 0
     - 0
     - 1
   * - latch resolve, 0.5 mV at the preamp input
     - at most 4 ns
     - 0.58 ns
     - 0.89 ns
     - 0.48 ns
   * - pixel spread, sigma of 30 samples
     - at most 1 LSB
     - 0.11
     - --
     - --
   * - column offset, sigma of 30 samples
     - at most 4 LSB
     - 2.76
     - --
     - --
   * - readout noise, estimate from .noise plus kT/C
     - at most 600 uV rms
     - 424 uV
     - 352 uV
     - 511 uV
   * - model against transistors, conversion gain
     - at most 2%
     - 0.74%
     - 0.84%
     - 0.68%
   * - ota phase margin, worse phase
     - at least 60 deg
     - 82.2 deg
     - 67.4 deg
     - 82.8 deg
   * - bias start-up settling
     - at most 20 us
     - 1.78 us
     - 4.26 us
     - 1.27 us
   * - code error at 950 mV (project row)
     - at most 8 LSB
     - 1.39
     - 2.51
     - 0.03
   * - code error at 990 mV, from the decision edge (project row)
     - at most 8 LSB
     - 1.46
     - 1.55
     - 1.07
   * - code shift, 30 mV at 100 MHz on VSS_CORE, four phases (project row)
     - at most 1 LSB
     - 0
     - 1
     - 1
   * - drawn comparator's offset (project row)
     - -0.5 to +0.5 mV
     - -0.07 mV
     - -0.04 mV
     - -0.05 mV
   * - stretch: code shift, 100 mV ripple
     - at most 1 LSB
     - 0
     - 0
     - 1
   * - stretch: readout noise
     - at most 400 uV rms
     - 424 uV
     - 352 uV
     - 511 uV, missed

The logic rows are corner-free: the counter's testbench and reset test in Icarus give 0 failures and 0
unknown outputs, and the routed counter has no route violation, 2.79 ns of setup slack at ss_n40C_1v60 and
0.144 ns of hold slack at ff_n40C_1v95 with a 5% derate.

The photodiode's hard-reset noise at the column line is 572 uV at tt, 499 uV at ss_cold and 663 uV at
ff_hot, reported beside the readout noise and not in it. With 30 mV on VDDA or on VSS_CORE the clock-off
trip moves by at most 0.08 and 0.54 LSB, and the 1 LSB code shifts come from quiet trips close to a clock
edge.

The model at each corner:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 16

   * - Corner
     - Model gain
     - Transistor gain
     - Agreement
     - Full-ramp DNL
     - Full-ramp INL
   * - tt
     - 1.0034 code/mV
     - 0.9961 code/mV
     - 0.74%
     - 0.05 LSB
     - 0.74 LSB
   * - ss_cold
     - 1.0073 code/mV
     - 0.9989 code/mV
     - 0.84%
     - 0.04 LSB
     - 1.09 LSB
   * - ff_hot
     - 1.0029 code/mV
     - 0.9961 code/mV
     - 0.68%
     - 0.05 LSB
     - 0.23 LSB

Both gains are read between the same two column signals, about 150 and 850 mV. The DNL is resolved to the
model's 0.05 mV sweep step. The transistor INL binds at tt over eight levels from 50 to 850 mV and is held
at every corner as a project row, while the model's INL spans the full ramp from code 1 to 1023. The
model's INL is that of the transistor column side, whose sampled difference on C1 it reads from a block
run at each corner.

The counter through the stock flow (``make flow-final``) closes at 100 MHz with 2.81 ns of setup slack in
the flow's own final report, a shortest period of 7.19 ns, 1041 um2 of die at 59% utilization and no
KLayout DRC violation.

Curves
------

Every plot is made by ``make datasheet`` (scripts/datasheet.sh runs the benches named below with ``signoff
sim signoff/column.toml BENCH --corner CORNER``, then scripts/datasheet_plots.py draws them). Every run
simulates the extracted core with the pixel, the column side and the bias as schematics.

.. figure:: transfer.png

   Code against the column signal at eight levels from 50 to 850 mV, with the line through the end points
   and the INL of each level. Run: inl8 at tt, extracted core.

.. figure:: model_linearity.png

   DNL and end-point INL of every code over the full ramp, from the real-number model with its parameters
   taken from block runs at each corner. The DNL is resolved to the sweep's 0.05 mV step. The INL follows
   the difference that CIN carries onto C1 in the transistor column side, which bends near 150 and 280
   codes at ss_cold and near 620 codes at tt. Runs: model at tt, ss_cold and ff_hot, model with extracted core.

.. figure:: ripple.png

   Code shift and shift of the sub-LSB trip against the phase of a 100 MHz ripple on VDDA, at 30 mV and
   100 mV peak-to-peak, each from the quiet rail's conversion at 500 mV. Run: ripple at tt, extracted core.

.. figure:: noise.png

   Terms of the readout noise estimate referred to the column line at each corner, from .noise in both
   phases plus the kT/C of the auto-zero sample. The photodiode's reset noise is reported apart. Runs:
   noise at tt, ss_cold and ff_hot, extracted core.

.. figure:: core_layout.png

   The drawn core, 256.6 x 74.1 um. From the left: the capacitor array in its dummy ring, the reference
   decoupling and the AZ gate, the ota, the preamp and the latch. Made by ``make plots`` from the GDS that
   ``make layout`` writes.
