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
  the preamp inputs unevenly and set DEC for the wrong sign. A capacitor on each preamp output fixed it. It
  was raised from 100 fF to 200 fF when the noise estimate came out at 616 uV at ff_hot, because the preamp's
  own noise bandwidth dominated the decision term. The estimate then came to 591 uV there.

* The auto-zero loop had not settled when AZ fell at ss_cold: AOUT sat 9 mV above SUM. With SUM at 1 V and
  VDDA at 1.62 V the regular nfet and pfet of the AZ gate had about their own threshold of gate drive at -40 C.
  The gate's resistance also put a pole in the auto-zero loop, whose phase margin was 45 deg at ss_cold.
  Both devices are lvt now, with the pfet at 2/0.35 to keep its channel charge near the nfet's. The
  residual is 0.6 mV and the margin 65 deg at ss_cold.
* The code at ss_cold runs about 4 LSB above the column signal plus the pedestal. The sum is a fixed delay
  of the preamp (AOUT crosses 1.25 mV above VTRIP at 0.1 V/us), the ota's tracking error at the summing node
  (0.5 mV, counted three times through C1, C2 and Cr) and the column switch's lag. It is inside the 8 LSB of
  the conversion rows and was left as it is.

Pixel and column
----------------

* A forced photocurrent drove a saturated photodiode negative during the ramp and stopped the transient.
  The bench photodiode's current now fades out below 0.1 V on PD.
* The photodiode keeps integrating while C1 samples, so CIN lags the column by Ron C1, and Ron differs
  between the integrated and the reset level. With the first switch (pfet 0.7/0.5, nfet 0.42/2) the
  transfer bowed and the INL at tt was 2.4 LSB. The pfet is now 2.8/0.5 and the nfet 0.84/2, and the INL
  is 1.6 LSB.
* The wider column switch put its channel charge on CIN when COL_EN fell (+3.1 mV at ff_hot, +1.5 mV at tt),
  and with the lvt AZ gate the 500 mV code at ff_hot was 9.3 LSB off. A pfet of a quarter of the switch's
  width, with drain and source on CIN, now turns on from a second inverter just after the switch opens and
  takes most of that charge back. The step is under 0.6 mV at the three corners and the code error at
  ff_hot is 4.4 LSB.
* The ripple bench calibrated the photocurrent in every run, so the rippled runs saw a slightly different
  signal from the quiet one and the code moved by 2 LSB at tt with no ripple effect behind it. A repeated
  level now keeps the photocurrent of the run before.
* A bright pixel takes COL to ground during the ramp, so the column switch nfet sees no gate overdrive
  against its source and leaked several hundred pA at ff_hot (about 1 mV droop on CIN). The nfet is now
  2 um long, about 15 pA a micron of width at 125 C.

Bias
----

* A plain beta multiplier moved -28% at ss_cold and +43% at ff_hot. The degenerated device is now an lvt
  nfet, so the threshold difference across the resistor cancels most of the drift. The outputs stay within
  -18% to +12% over the corners and crossings.
* pfet_01v8 at w = 0.42, l = 20 stops the ss model check ("Pclm is not positive"). The start-up pull-up uses
  w = 0.55.

Benches
-------

* The start-up bench first read the bias stuck near zero in the 1 ms case with VDDPIX first. The run ended
  at 1.1 ms while VDDA, which starts only after VDDPIX, was still ramping. The 1 ms runs now last 2.1 ms.
* ngspice cannot index a vector of length one, so the conversion decks end every settings vector with one
  unused entry.
* ``meas ... from=NAME`` does not take a vector name. The value is substituted with ``$&NAME``.
* A ``$&index`` followed by a dot is read as one variable name, so run files are named ``wave_N`` and
  ``values_N`` without a suffix.
* The stability and noise benches first held AZ at 0 V. The open gate's conduction was then below the
  junction leakage and AOUT sat at 1.66 V. The benches now search the lowest AZ level at which AOUT stays
  within 30 mV of SUM.
* Some points of the AZ-level search in the stability and noise benches converge only through ngspice's
  transient fallback, so signoff notes it for those benches. The operating point that the analyses use,
  taken after the search, converges directly (checked in the ss_cold log).
* The kit's fully-on reset pfet reads far below kT/C in .noise (13 uV at the column against about 570 uV
  expected), like the fully-on nfet_g5v0d10v5. The photodiode reset noise is therefore kT/C of the
  photodiode node through the follower gain.
