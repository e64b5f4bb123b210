Design notes
============

Failures met while building the column, each with its cause and the fix that was kept.

Counter in d_cosim
------------------

* The counter ran once and then hung. Icarus's VVP engine runs once per ngspice process, and every conversion
  bench runs the circuit again after ``reset`` (first pass, windowed pass, more levels). The counter now
  runs through d_cosim as a Verilator library built by ngspice's vlnggen, which is rebuilt for every run.
  The RTL itself is unchanged and still compiles in Icarus.
* vlnggen takes only ``.v`` sources and names its library after the first one. The Makefile copies the two
  SystemVerilog files to ``.v`` names in the build folder before it calls vlnggen.

Comparator and window
---------------------

* DEC was high before the first counted edge in the latch testbench. LOAD fell while CLK was high, and the
  StrongARM's held decision from that clock passed into the set-reset stage at once. LOAD now falls 7 ns
  after the edge, while CLK is low, in every bench.
* The StrongARM pulled the preamp outputs down by about 600 mV when it fired, and at ff_hot the kick reached
  the preamp inputs unevenly and set DEC for the wrong sign. 100 fF on each preamp output fixed it.

Pixel and column
----------------

* A forced photocurrent drove a saturated photodiode negative during the ramp and stopped the transient.
  The bench photodiode's current now fades out below 0.1 V on PD.
* A bright pixel takes COL to ground during the ramp, so the column switch nfet sees no gate overdrive
  against its source and leaked several hundred pA at ff_hot (about 1 mV droop on CIN). The nfet is now
  2 um long, about 15 pA at 125 C, which costs CIN settling at ss_cold (608 ns of the 1 us).

Bias
----

* A plain beta multiplier moved -28% at ss_cold and +43% at ff_hot. The degenerated device is now an lvt
  nfet, so the threshold difference across the resistor cancels most of the drift. The outputs stay within
  -18% to +12% over the corners and crossings.
* pfet_01v8 at w = 0.42, l = 20 stops the ss model check ("Pclm is not positive"). The start-up pull-up uses
  w = 0.55.

Benches
-------

* ngspice cannot index a vector of length one, so the conversion decks end every settings vector with one
  unused entry.
* ``meas ... from=NAME`` does not take a vector name. The value is substituted with ``$&NAME``.
* A ``$&index`` followed by a dot is read as one variable name, so run files are named ``wave_N`` and
  ``values_N`` without a suffix.
* The stability and noise benches first held AZ at 0 V. The open gate's conduction was then below the
  junction leakage and AOUT sat at 1.66 V. The benches now search the lowest AZ level at which AOUT stays
  within 30 mV of SUM.
* The kit's fully-on reset pfet reads far below kT/C in .noise (13 uV at the column against about 570 uV
  expected), like the fully-on nfet_g5v0d10v5. The photodiode reset noise is therefore kT/C of the
  photodiode node through the follower gain.
