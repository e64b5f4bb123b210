Crossings
=========

The shortest bench of each block was run once at the crossings that the corner ranges allow, outside CI,
with ``make crossings`` (``scripts/crossings.sh``, which calls ``scripts/block_bench.sh`` for each bench and
crossing and leaves the logs in build/block/). The figures below are copied from build/crossings/summary.txt
of that run, on the schematic of each block. No bench reported an error and no block stopped working.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - VDDA
     - VDDPIX
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.62 V
     - 3.0 V
     - 125 C
     - nominal
   * - ff_hot_low
     - ff
     - 1.62 V
     - 3.0 V
     - 125 C
     - nominal
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - 3.0 V
     - -40 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 3.6 V
     - 125 C
     - high

Pixel and column
----------------

These rows come from a later run of benches/block/pixel_column.sp alone at the four crossings
(``scripts/block_bench.sh``), on the pixel's present sizes, with no error.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - column reset level (V)
     - 1.594
     - 1.666
     - 1.506
     - 2.164
   * - column at the end of integration (V)
     - 1.251
     - 1.225
     - 1.178
     - 1.691
   * - photodiode after reset (V)
     - 3.000
     - 3.000
     - 3.000
     - 3.600
   * - CIN step when COL_EN falls (mV)
     - -3.95
     - -4.07
     - -4.33
     - -4.00

The CIN step is the step that the pixel testbench reads on CIN when COL_EN falls, with the switch's
injection dummy in place.

Bias
----

The design values are 2 uA for IB_OTA and IB_PRE and 1 uA for IB_COL. The start-up row asks for 20% or less.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - IB_OTA (uA)
     - 1.69
     - 1.87
     - 2.67
     - 1.68
   * - IB_COL (uA)
     - 0.84
     - 0.93
     - 1.33
     - 0.84
   * - start-up branch (uA)
     - 3e-12
     - 2e-11
     - 4e-18
     - 3e-11
   * - settling after a 1 us ramp (us)
     - 3.04
     - 2.22
     - 3.06
     - 1.48

At ss_cold_rc_low the bias runs 34% above its design value, because the low resistor and the cold lvt
device add. That is outside the start-up row's 20%, which binds only at the three sign-off corners; the
crossing is listed in signoff/pending as a project row. The blocks' own benches at this crossing take
their bias from ideal sources, so the 34% is not in their figures.

Ota, preamp and latch
---------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ota supply current (uA)
     - 19.2
     - 19.2
     - 18.6
     - 19.5
   * - ota DC gain (dB)
     - 75.6
     - 74.3
     - 80.1
     - 77.9
   * - ota phase margin, auto-zero / conversion (deg)
     - 75.7 / 84.7
     - 78.0 / 84.8
     - 73.3 / 81.3
     - 81.0 / 85.5
   * - ota supply rejection at 100 MHz (dB)
     - -52.6
     - -54.1
     - -50.7
     - -55.4
   * - preamp gain (V/V)
     - 6.35
     - 6.17
     - 7.28
     - 7.01
   * - preamp bandwidth (MHz)
     - 14.8
     - 14.5
     - 21.6
     - 11.3
   * - latch resolve time, 0.5 mV (ns)
     - 0.821
     - 0.596
     - 0.759
     - 0.437
   * - latch wrong-sign decisions
     - 0
     - 0
     - 0
     - 0
