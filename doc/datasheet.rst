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
     - ground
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

The worst corner of each row, from one ``bash scripts/project.sh check`` run (CI) on a fresh clone of the
committed sources. "Extracted core" means the whole column with the core extracted from its layout
(capacitance only) and the pixel, the column side and the bias as schematics with junction areas and
estimated wire loads. The model's figures come from the real-number model with parameters from block
runs of the same netlists at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 40 18 16 12 14

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - code error at 500 mV, typical alone and every corner
     - at most 8 LSB
     - 0.52 LSB
     - tt
     - extracted core
   * - analog power, both supplies, counter excluded
     - at most 180 uW
     - 115.0 uW
     - tt
     - extracted core
   * - INL, end-point, eight levels over 0.8 V
     - at most 2 LSB
     - 1.25 LSB
     - tt
     - extracted core
   * - gain over five levels
     - 0.95 to 1.05 code/mV
     - 0.989 code/mV
     - tt
     - extracted core
   * - code shift, 30 mV ripple at 100 MHz, four phases
     - at most 1 LSB
     - 0 LSB (trip 0.07 LSB)
     - all
     - extracted core
   * - latch resolve, 0.5 mV at the preamp input
     - at most 4 ns
     - 0.92 ns
     - ss_cold
     - extracted core
   * - pixel spread, sigma of 30 samples
     - at most 1 LSB
     - 0.21 LSB
     - tt
     - extracted core
   * - column offset, sigma of 30 samples
     - at most 4 LSB
     - 2.63 LSB
     - tt
     - extracted core
   * - readout noise, estimate from .noise plus kT/C
     - at most 600 uV rms
     - 517 uV rms
     - ff_hot
     - extracted core
   * - model against transistors, conversion gain
     - at most 2%
     - 0.93%
     - ss_cold
     - model and extracted core
   * - ota phase margin, worse phase
     - at least 60 deg
     - 62.1 deg
     - ss_cold
     - extracted core
   * - bias start-up settling
     - at most 20 us
     - 4.26 us
     - ss_cold
     - extracted core
   * - counter testbench failures
     - 0
     - 0
     - none
     - RTL in Icarus
   * - unknown outputs after reset
     - 0
     - 0
     - none
     - RTL in Icarus
   * - route violations in the stock flow
     - 0
     - 0
     - none
     - routed counter
   * - setup slack, slow and fast, 5% derate
     - at least 0 ns
     - 2.79 ns
     - ss_n40C_1v60
     - routed counter
   * - hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.144 ns
     - ff_n40C_1v95
     - routed counter
   * - code error at 950 mV (project row)
     - at most 8 LSB
     - 5.29 LSB
     - ss_cold
     - extracted core
   * - stretch: code shift, 100 mV ripple
     - at most 1 LSB
     - 1 LSB (trip 0.13 LSB)
     - tt
     - extracted core
   * - stretch: readout noise
     - at most 400 uV rms
     - 517 uV rms, missed
     - ff_hot
     - extracted core

The photodiode's hard-reset noise at the column line is 572 uV at tt, 499 uV at ss_cold and 663 uV at
ff_hot, reported beside the readout noise and not in it. The comparator trips 1.0 to 3.4 mV above AOUT on
the extracted core, a systematic offset of the layout whose cause is not found yet.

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
     - 0.9974 code/mV
     - 0.9905 code/mV
     - 0.69%
     - 0.05 LSB
     - 2.02 LSB
   * - ss_cold
     - 1.0053 code/mV
     - 0.9960 code/mV
     - 0.93%
     - 0.05 LSB
     - 3.90 LSB
   * - ff_hot
     - 1.0020 code/mV
     - 0.9945 code/mV
     - 0.76%
     - 0.05 LSB
     - 1.04 LSB

Both gains are read between the same two column signals, about 150 and 850 mV. The DNL is resolved to the
model's 0.05 mV sweep step. The transistor INL binds at tt over eight levels from 50 to 850 mV, while the
model's INL spans the full ramp from code 1 to 1023.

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
   the difference that CIN carries onto C1, which falls by about 2 mV between 485 and 600 mV of column
   signal at tt. Runs: model at tt, ss_cold and ff_hot, model with extracted core.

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
