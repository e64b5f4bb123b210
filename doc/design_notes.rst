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
  (0.5 mV, counted three times through C1, C2 and Cr) and the column switch's lag. With the later column
  switch and its half-width dummy, on the extracted core, the 500 mV code is within 0.6 LSB of it at the
  three corners.

Pixel and column
----------------

* A forced photocurrent drove a saturated photodiode negative during the ramp and stopped the transient.
  The bench photodiode's current now fades out below 0.1 V on PD.
* The photodiode keeps integrating while C1 samples, so CIN lags the column by Ron C1, and Ron differs
  between the integrated and the reset level. With the first switch (pfet 0.7/0.5, nfet 0.42/2) the
  transfer bowed and the INL at tt was 2.4 LSB. The pfet is now 2.8/0.5 and the nfet 0.84/2, and the INL
  is 1.6 LSB.
* The wider column switch put its channel charge on CIN when COL_EN fell (+3.1 mV at ff_hot, +1.5 mV at tt),
  and with the lvt AZ gate the 500 mV code at ff_hot was 9.3 LSB off. A pfet with drain and source on CIN
  now turns on from a second inverter just after the switch opens and takes most of that charge back.
* The 950 mV code at ss_cold was 8.6 LSB off, 9.3 LSB at reltol=1e-4. A run that saved CIN showed that CIN
  lagged the column by 10.6 mV at the reset level and by 3.8 mV at the integrated level, because the
  2.8/0.5 pfet has little gate drive with CIN near 1.5 V at -40 C and the photodiode keeps integrating
  while C1 samples. The pfet is now 8/0.5 and the code error is 6.6 LSB there.
* That wider pfet with the quarter-width dummy read 5.5 LSB at 500 mV and tt, against 2.5 with the old
  switch. A dummy of half the switch's width, the usual ratio, read 1.2 LSB at tt, 2.6 at ff_hot and
  5.0 LSB at 950 mV and ss_cold (dummies of 3 um and a 5 um switch were run too and read worse).
* The column load's gate came straight from the bias mirror, so the bias core's noise reached the column
  at four times its current and made half of the column term (342 uV at ff_hot). Two long g5v0d10v5
  devices in triode and a 1.6 pF MIM now filter the gate near 100 kHz, and the term is 241 uV.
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
  expected), like the fully-on nfet_g5v0d10v5. The photodiode reset noise is therefore kT/C of 10 fF
  times the follower's gain to its own source, gm/(gm+gmbs). The select device is left out, so near the
  reset level the figure overstates the reset noise at the column line (see "Pixel at the reset level").

Ota and the conversion at 950 mV
--------------------------------

* The review of the first landing put the 950 mV miss on the ota, whose PMOS sources (7 uA) carry less
  than its tail (10 uA). We ran five variants with more source current, at tt, ss_cold and ff_hot:

  - sources 16 uA, wider cascodes and a 1.6 pF load: DC gain down from 2600 to 1460 at tt and 840 at
    ff_hot, and AOUT could not reach 0.3 V at ff_hot without 10 mV at the input;
  - sources 12 uA, tail 8 uA, 0.82 pF load: 9.5 LSB at 950 mV and ss_cold, noise 626 uV at ff_hot;
  - the same with a 1.6 pF load: 13.8 LSB at ss_cold and 8.0 at tt;
  - no load capacitor: 4.1 to 4.6 LSB at ss_cold, but noise 637 uV with the old currents and 800 uV with
    16 uA sources, and a phase margin of 57.9 deg at ss_cold with the old currents;
  - sources 11 uA, tail 10 uA, mirror 8/4: 8.5 LSB at ss_cold and 572 uV at ff_hot.

* The runs showed why the load capacitor matters. The photodiode integrates at both samples, so AOUT moves
  at both. In the auto-zero phase the ota carries C1's current and in the conversion phase that of C2 and
  its load, so the two tracking errors cancel when only C1 = C2 is seen and the load capacitor leaves
  (C_L + C_pre) s / gm. More source current raised the noise of the sources and the mirror faster than it
  bought settling, so the ota is kept as it was.
* The ramp step is now 0.25 V, which centres AOUT at the C1 sample in the range that the ota holds at
  ss_cold: 0.30 V for a 950 mV signal and 1.28 V for a dark pixel.
* Left as it is: at ss_cold and 950 mV, SUM is back within 1 mV of its final value 0.11 us before COL_EN
  falls, and AOUT slews at 1.5 V/us while the input pair is fully steered.

Both ends of the code range at every corner
--------------------------------------------

* The INL was 4.70 LSB at ss_cold on the extracted core, with the codes of 50 and 164 mV high by up to
  5 LSB. A clock-off run of the column side showed that CIN lagged the column at the AZ sample by 0.4 mV
  at 76 mV of signal, 4.9 mV at 280 mV and 4.1 mV at 850 mV. The pfet's well sits at VDDPIX, so below
  about 1.45 V its threshold outgrows its gate drive, and the 0.84/2 nfet had 47 kohm at 1.4 V. Ron C1
  peaked near 50 ns between 120 and 280 mV of signal, where the sample falls into that gap. The nfet is
  now 2.5/1, and the switch stays under 9.2 kohm from 1.3 to 1.6 V at ss_cold. The lag at the sample is
  then 0.04 to 0.67 mV. Its leakage with COL at ground is 105 pA at 125 C (18 pA before), about 0.4 mV of
  droop for a 990 mV pixel whose column reaches ground late in the ramp.
* Wider nfets flattened the lag further but kicked the column itself, and the benches read the column
  signal where COL_EN crosses mid-swing. An 8/2 nfet with a 4/2 nfet dummy on CIN read 11.3 LSB at 500 mV
  and tt. The kick 0.5 ns into the COL_EN edge at ss_cold was 0.56 mV with 0.84/2, 0.65 mV with 1.5/1,
  1.13 mV with 2.5/1 and 2.18 mV with 3/2. With 1.5/1 the INL at ss_cold was 1.81 LSB and with 2.5/1
  1.36 LSB (both with the ramp step below).
* The 990 mV code at ss_cold was 15.1 LSB off. The ota's static range is not the cause: with DC feedback
  it holds SUM within 0.3 mV of its value at 1.0 V from 0.18 to 1.35 V at ss_cold. A transient at 990 mV
  showed AOUT slewing at about 1 V/us from 4.75 us until COL_EN fell, with fold_n collapsed near 0.27 V
  and SUM up to 0.31 V above VREF. The PMOS sources carry 6.9 uA at ss_cold against an 11.3 uA tail, so
  with fold_n collapsed xinp still takes 4.4 uA of the tail and only 2.5 uA is left to pull AOUT down.
  The ramp step came 0.1 us before the reset and added its 0.25 V to that swing.
* The ramp step now starts with the second reset, so the two swings at AOUT largely cancel and a 990 mV
  pixel moves AOUT by 0.74 V instead of 1.0 V. The step stays 0.25 V, which keeps AOUT at the column
  sample between 0.26 V (990 mV) and 1.28 V (dark) inside the 0.18 to 1.35 V range. With the old ota and
  the new switch the 990 mV code error was 0.56 LSB at ss_cold, 0.59 at tt and 4.35 at ff_hot. The change
  costs nothing in noise, phase margin or power, whose benches do not use the step (power 115.0 uW at tt).
* At ss_cold the auto-zero phase had 62.0 deg of phase margin on the extracted core, set by the cascode
  mirror's pole. Its 4/4 devices carry about 1.3 uA in weak inversion, where gm does not depend on size,
  so the mirror is now 4/2. The margin at ss_cold rose to 67.4 deg (tt 82.2, ff_hot 82.8), the noise
  estimate at ff_hot fell from 516.8 to 512.5 uV, and the power at tt stayed at 115.0 uW. The drawn ota
  keeps its footprint.
* Ota variants with the sources nearer or above the tail slew faster, but cost noise and output range.
  On the schematic core (sources at 6.9 uA at ss_cold):

  ========================== ======== ============ ========= =======================
  Variant                    Tail, ss Noise ff_hot Margin ss Range within 0.3 mV, ss
  ========================== ======== ============ ========= =======================
  as drawn before, tail 20/4 11.3 uA  530.5 uV     64.6 deg  0.18 to 1.35 V
  tail 20/5                  9.7 uA   537.0 uV     71.7 deg  0.23 to 1.35 V
  tail 20/6                  8.4 uA   542.9 uV     76.5 deg  0.27 to 1.34 V
  tail 15/4                  8.5 uA   543.0 uV     76.2 deg  0.27 to 1.34 V
  tail 10/4                  5.6 uA   567.2 uV     85.6 deg  0.62 to 1.28 V
  tail 16/4, sources 8.9 uA  9.1 uA   549.6 uV     77.3 deg  0.58 to 1.26 V
  mirror 4/2 (kept)          11.3 uA  530.0 uV     70.4 deg  0.19 to 1.35 V
  ========================== ======== ============ ========= =======================

  Drawn and extracted, the tail at 20/5 gave 70.8 deg and 521.4 uV, but its lower gain near the ends of
  the range raised the INL at ss_cold to 2.10 LSB (1.38 from the clock-off trips) and the 990 mV error
  there to 3.4 LSB, so it was not kept.
* At ff_hot the 990 mV code is 5.1 LSB low. The clock-off trip is 1.9 LSB below the ideal code and the
  counter stops about 3 codes before the trip, which is the drawn comparator's offset that the latch bench
  prints.

Accuracy
--------

* One rippled conversion at ss_cold (100 mV at 90 deg, the calibration, first and windowed passes) took
  26 s of one thread at the default tolerances, 57 s with reltol=1e-4 and 120 s with chgtol=1e-17. The
  code was 535, 536 and 536, the column signal 499.84, 500.80 and 500.79 mV. Both configurations now set
  reltol=1e-4 for every simulation.
* The noise bench's AZ-level search stopped on the edge of the inverter that drives the AZ pfet, where 5 mV
  of AZ moves the gate's resistance by a factor of two or more. The search now bisects on the high-pass
  corner of the ramp-to-AOUT gain and lands near 100 Hz at every corner.
* The frozen term used 2 v(AOUT). What SUM keeps when AZ opens is (C1 + C2 + Cr + Cpar) v(SUM) - C2 v(AOUT),
  which reads higher at ff_hot (330 against 312 uV) and is what the bench now takes.
* ``ac lin 2 f1 f2`` gives ngspice one point only. The search uses ``ac dec 1``.
* At reltol=1e-4 the rippled runs were not converged. Against the same runs at all four tolerances ten times
  tighter (tt), their column signals moved by up to 1.1 mV with 20 ns steps, and their first-pass trips by up
  to 1.3 LSB with 1 ns steps, in no order of amplitude or phase. At the tighter tolerances the ripple moved
  the trip by 0.02 LSB or less. One 30 mV conversion at 90 deg, at tt, gave these first-pass trips:

  ============================== ============ ==========================
  Tolerances                      Trip (LSB)   One thread, whole bench
  ============================== ============ ==========================
  reltol=1e-4                     533.79       1 min 33 s
  reltol=1e-4, trtol=1            533.79       1 min 33 s
  reltol=3e-5                     532.88       1 min 50 s
  reltol=1e-5                     532.71       2 min 50 s
  reltol=1e-4, chgtol=1e-16       532.72       3 min 14 s
  ============================== ============ ==========================

  The ripple bench now sets reltol=1e-5 itself and steps at 1 ns or less. Its tenfold-tighter check was not
  run, because reltol=1e-6 does not finish in signoff's time; the two ways of tightening above agree within
  0.01 LSB instead. The window pass's own preamp crossing was no measure of the trip, because the latch's
  kickback snaps it to half clock periods, so every rippled run has its own first pass again.
* At reltol=1e-5 one schematic run at ss_cold (30 mV, 270 deg) still moved its trip by 1.1 LSB while the
  other rippled runs moved by 0.07 LSB or less. The ripple's phase was set in the sine, so that run started
  with VDDA 15 mV below its DC value, and its operating point needed source stepping. The same conversion
  alone read -1.2 LSB that way and -0.04 LSB with the phase set by the sine's delay, so VDDA now starts every
  run at its DC value.

Convergence record
------------------

``make convergence`` ran every conversion of convert, convert950, gain5 and inl8 at tt and ss_cold and of
one dark sample at tt, at the sign-off tolerances (reltol=1e-4) and at reltol=1e-5, abstol=1e-13, vntol=1e-7 and
chgtol=1e-15, and compared them with ``python3 -m measure.convergence``. The trip is the first-pass preamp
crossing less the column signal and the pedestal. The run was made before the last bench changes (the secant
level calibration, the counter reset inside each run and the shorter first pass), on the same circuits.

* Every first-pass trip held within 0.035 LSB of its tightened value (32 conversions).
* The column signal held within 0.25 mV in 22 of 32 conversions. The others moved by up to 1.1 mV because
  the level calibration, which sets each photocurrent from short runs, landed differently at the two
  tolerances, and the trip moved with the signal. The calibration now takes two secant steps.
* Codes differed by one in six conversions, in each case with the signal moved as above.
* The ripple bench was compared apart (above). The dark sample at ss_cold was not compared, because the
  script stopped at the ripple bench, which it no longer runs.

.. list-table:: Trips and codes beside each other (LSB for trips, mV for signals)
   :header-rows: 1

   * - Conversion
     - Code
     - Code, tight
     - Trip
     - Trip, tight
     - Signal
     - Signal, tight
   * - convert tt
     - 531
     - 531
     - 1.234
     - 1.252
     - 499.506
     - 499.498
   * - convert950 tt
     - 977
     - 977
     - -2.575
     - -2.565
     - 949.194
     - 949.265
   * - gain5 tt, 250 mV
     - 282
     - 283
     - 3.532
     - 3.535
     - 248.145
     - 249.243
   * - gain5 tt, 850 mV
     - 877
     - 877
     - -2.667
     - -2.645
     - 848.678
     - 849.361
   * - inl8 tt, 620 mV
     - 650
     - 649
     - -1.886
     - -1.868
     - 620.975
     - 620.449
   * - dark tt, pixel A
     - 35
     - 35
     - 7.289
     - 7.298
     - 0.021
     - 0.015
   * - convert ss_cold
     - 531
     - 531
     - -0.290
     - -0.278
     - 499.303
     - 499.295
   * - convert950 ss_cold
     - 973
     - 973
     - -4.439
     - -4.465
     - 946.013
     - 946.200
   * - gain5 ss_cold, 450 mV
     - 481
     - 480
     - -0.452
     - -0.423
     - 450.065
     - 449.260
   * - inl8 ss_cold, 280 mV
     - 308
     - 309
     - -0.669
     - -0.660
     - 277.511
     - 277.784

The whole table of that run is left in build/convergence/record.md by the make target.

The digital bench (dds) ran once at tt with the same tightened options. Its records are not those that
``measure.convergence`` reads, so its figures stand side by side below.

.. list-table:: Digital mode at tt, sign-off and tightened tolerances
   :header-rows: 1

   * - Figure
     - Sign-off
     - Tight
   * - code, 500 mV
     - 534
     - 533
   * - column signal of the clocked pass (mV)
     - 501.84
     - 500.87
   * - code error (LSB)
     - 0.157
     - 0.130
   * - main trip less zero trip less column signal, clock off (LSB)
     - -0.085
     - -0.079
   * - the same at dark (LSB)
     - 0.341
     - 0.336

The code moved by one with the column signal, and each figure that compares the two held within 0.03 LSB.
At the sign-off tolerances the clocked pass's column signal lay 0.72 mV above that of the clock-off pass with
the same photocurrent, and at the tightened ones the two agreed, so the row compares the code with the signal
of its own pass. A second clean build gave the same figures.

Benches and tools
-----------------

* In a full run a gain5 conversion at ff_hot failed its window check: the counter read 264 where the clock
  edges gave 296, so bit 5 never rose in ngspice. A rerun of the same deck passed. A later schematic ripple
  run at ss_cold lost, in one conversion, exactly the bits that were high both in the previous final code
  and in the new preset, so the co-simulated counter and its nodes had parted across ``reset``. rst_n now
  falls after t = 0 in every run, which clears the counter inside the run. The mechanism in d_cosim was not
  proven, and the window check still refuses any conversion where the counter and the clock edges disagree.
* The bit loss came back in a later full run (a gain5 conversion at tt read 28 where the edges gave 284), and
  a scan of the saved windows found one more, inside a window that still ended right: an 850 mV conversion
  at tt went from 862 to 864 on one clock edge. ngspice printed "XSPICE time is behind vtime" 320 times in 55
  conversion runs. d_cosim passes a clock edge to the counter, then asks for the analog step to end 1/3 of
  its output delay after it, 0.33 ps with the 1 ps that the decks gave. The redone step ended a few fs
  before the edge instead, the edge was passed again, and a log of the shim's calls showed the same edge
  replayed after the step went back. The decks now give the counter 50 ps of output delay. gain5 and
  convert at ff_hot then printed no such warning (78 and 16 before), and gain5 at tt with three maximum
  steps gave the same codes as before.
* ngspice's Verilator shim frees the Verilator context as soon as the model is built, and the model goes on
  using it. The Makefile builds the library from a copy of the shim in build/ that keeps the context, and
  checks that vlnggen took it. This alone did not stop the bit loss above.
* The counter's library did not build in a checkout whose path held capitals, nor under ``make -s`` in any
  folder. The Makefile gave vlnggen the mended shim by ``set sourcepath`` in a .spiceinit, and ngspice
  lowercases the words of a ``set`` command, so the absolute path pointed nowhere and vlnggen took the shipped
  shim. The check then grepped vlnggen's compiler lines, which ``make -s`` hides. The shim is now given by
  the relative path ``../shim``, which holds no capital in any checkout, and the mend appends an exported
  constant (``counter_shim_keeps_context``) that the recipe reads from the built library with nm. The two
  shims export the same symbols otherwise, and no run had shown the difference. With the old absolute path
  in a folder with capitals the recipe now stops with "the counter library was built without the mended
  shim". CI builds the library a second time under ``make -s`` from a copy of the sources in
  build/Mixed_Case.
* The dark bench took the pixel spread from the clocked pass's preamp crossing, and the latch's kickback
  snaps that crossing to half clock periods. Four extracted samples read a sigma of 0.005 LSB while their
  clock-off trips differed by up to 0.28 LSB. The spread now comes from the two clock-off first passes, as the
  ripple bench's trip shifts do, and reads 0.12 LSB sigma over four samples at tt.
* The ripple bench, nine conversions at reltol=1e-5 and 1 ns steps in one ngspice process, was the
  sign-off's longest run (about 12 minutes at ss_cold here, 20 on a slower machine), and the ground bench
  added five more conversions of the same kind. Both now run through ``python3 -m measure.split``, which
  runs each conversion of the deck as a process of its own behind signoff's header and netlist, moves the
  waveforms into the run folder and measures them together. Each process calibrates its photocurrent, so the
  calibration now runs on a quiet rail in every deck, which the rippled runs of the serial deck had
  inherited from the quiet run anyway. At tt the split ripple bench gave the same codes and the same trips
  to the printed digit as the serial deck, in 1 min 47 s of wall time and 7 min 15 s of CPU.
* The start-up bench printed no settling time when the bias ended away from its design values, so the
  planted start-up fault read as a bench that gave no value, which is no catch. A case that does not
  settle now counts as settling over the whole run, which fails the row.
* The layout of the blocks failed DRC once they were built one after the other in one folder. Magic names
  a device cell by a hash of its parameters, and a cell of one name written at another internal grid by
  another block's script was read back rounded (a 0.105 um edge became 0.1 um). Every block is now built
  in a folder of its own.

Layout
------

* AOUT and VTRIP first crossed the ota on met3 at the edge of the band that the ota keeps free, 1.2 um from
  the ota's MIMs, against the 1.34 um that Magic asks (capm.11). They now run in the middle of the band.
* On the extracted core the latch bench found DEC high with AOUT 0.5 mV below VTRIP. The comparator's trip
  point sat 1.0 to 3.4 mV above AOUT (0.02 mV on the schematic), and it has no static part: with the clock
  stopped the preamp outputs agree within 2 uV. The latch bench now finds the trip point by bisection over
  one decision and applies 0.5 mV either side of it, and prints the offset.
* That offset came from the latch's wiring. The clock rose beside INN's half only, lat_n alone ran past the
  set inverter, and the two halves were drawn with different lanes, so mid_n carried 0.116 fF from CLK
  against 0.021 fF on mid_p and lat_n 0.2 fF more load than lat_p. The latch is now drawn as two mirror
  halves about one axis. The clock enters on the axis and rises on two mirrored metal4 risers, the set
  and spare inverters sit one on each side, and the input pair is a cross-quad (INP at lower left and
  upper right), which makes it common-centroid and leaves each half a mirror image of the other. The
  mid, latch and input lanes change sides in a crossing whose two paths are mirror images, one on metal1
  and one on metal2, with a short metal1 strip under the lower lane to balance the two.
* The first mirrored drawing still read 0.64 mV at tt. Copies of its extracted netlist with the mirrored
  pairs of capacitance averaged showed what mattered. With the crossings 0.65 um right of the axis, the
  lanes on the left were longer than their mirror images, and lat_p to mid_n carried 0.016 fF more than
  lat_n to mid_p, which alone moved the trip point by 0.28 mV at ff_hot. The crossings now sit on the
  axis, and the clock risers pass either side of them.
* The offset of the drawn core is now -0.065 mV at tt, -0.045 mV at ss_cold and -0.055 mV at ff_hot, and
  the resolve time is unchanged (0.58 ns at tt).
* The preamp's two load resistors were drawn side by side, with centroids 16.3 um apart. Each is now two
  series halves of five segments, placed A B B A on one segment pitch, so the centroids coincide. The
  halves take the full height under the VDDA rail, and the high-resistance poly must keep 0.48 um from
  diffusion, so the ring's top side stops short of the resistors. The segment length is 14.18 um, for
  which Magic extracts l = 70.02 um per half.
* AOUT and VTRIP crossed the ota as metal3 tracks 3 um apart for 67 um (4.2 fF), and VTRIP is shared by
  every column. A VSS track now runs between them over the ota and down between their drops to the
  preamp. The coupling left is 1.84 fF, of which 0.75 fF is inside the preamp between its input lanes.

Pixel, colside and bias layout
------------------------------

* A 0.40 um tap strip left a 0.16 um contact, which Magic cut nothing into, so the substrate read untied in
  LVS and DRC flagged LU.2 and LU.3. The pixel's tap strips are 0.41 um, which gives 0.17 um contacts.
* The pixel's well tap at the tile's edge lacked the 0.33 um of nwell beyond it (diff/tap.19) once tiles
  abutted. It now stops 0.4 um short of the tile edges.
* An edge-to-edge substrate tap grows 0.185 um of thick-oxide marker and 0.125 um of implant past the
  tile, so the pixel measured 10.37 um wide. Inset by 0.2 um it left a 0.03 um notch in the array's marker
  (hvi.2a). It is inset by exactly 0.185 um, so each tile's marker ends on its edge and meets its neighbour's.
* Colside measured 40.32 um, because Magic widened the 0.2 um sliver of thick-oxide marker beyond its
  well to 0.84 um. The nwell now runs out to the right edge.
* The via stack of colside's filter MIM sat 0.81 um from its bottom plate (capm.2b asks 1.2 um) and too
  close to the MIM (capm.11, 1.34 um). The capacitor moved up, which made the block 0.4 um taller.
* Colside's inverter pfets sat more than 15 um from a well tap (LU.3). A second well tap above them is
  reached by their source columns.
* The bias's VDDA rail first overlapped the top 0.08 um of the upper mirror row and shorted every drain
  column to VDDA, which LVS reported as VDDA joined to all three outputs. The rail now starts 0.3 um
  above that row.
* The bias's 64 kohm resistor is sixteen series segments. Each segment adds a contact head of about
  300 ohm, so sixteen segments of 12.25 um read 3 to 7% high. They are 11.155 um long, which matches the
  single l = 196 device within 0.01% at tt, +0.21% at -40 C and -0.40% at 125 C (op runs).
* The bias's extracted start-up settles in 5.57 us at ss_cold against 4.25 us on the schematic. The
  difference is the 205 fF of wiring on pbias and nbias. The settling time holds at tighter tolerances
  (5.63 us with reltol=1e-5, chgtol=1e-17 and a 5 ns step).
* With the drawn cells in the column, the noise bench's probes by device name (``@m.xpix.xfollow...``)
  and the start-up bench's branch currents found nothing, because an extracted cell numbers its devices.
  The noise bench now writes the operating point of every MOS and measure.noise finds the follower, the
  select device and the column switches by their terminals in the netlist. The start-up bench checks the
  start-up node (under 0.1 V once the branch is off) in place of the branch current.
* The start-up fault patched only the bias schematic, which no column bench simulates once the bias is
  drawn. Its patch now also takes the pull-down's gate contact to the VSS rail in layout/bias.tcl and is
  rebuilt with ``make layout``.

Ground bounce
-------------

* With 30 mV peak-to-peak at 100 MHz through 1 ohm on the core's own ground, and the column side, the bias,
  the wire loads and every source on the bench ground, the 500 mV code moved by up to 3 LSB at ff_hot. The
  core had one ground then, and the VREF and VTRIP decoupling returned to it while their sources, the ramp
  and the column sat on the bench ground. The ground bench now runs this case at four phases of the clock.
  On the schematic at tt, with the decoupling on the core's ground, it read codes -2, 0, +2 and 0 at 0, 90,
  180 and 270 deg, with clock-off trips moving from -3.0 to +1.5 LSB.
* The core's device ground is now a column pin of its own (VSS_CORE), and the decoupling and the array's
  dummy ring return to VSS_REF, which carries no current. In the layout the via stacks that tied the ring and
  the decoupling to the VSS rail are gone and VSS_REF leaves on the ring's metal 3. It reaches no tap,
  because two grounds that both tap the substrate are one net in extraction.
* This moved the figures little, so the decoupling was not the main path:

  ========= ========================== ================= =================
  Corner    Core                        Codes              Trips (LSB)
  ========= ========================== ================= =================
  tt        schematic                   -1, -1, +1, +1    -3.18 to +1.35
  tt        extracted                   0, -1, +1, +1     -3.29 to +1.15
  ss_cold   extracted                   0, -1, -1, 0      -0.98 to -0.26
  ff_hot    extracted                   -3, +2, +3, -2    -5.43 to +3.07
  ========= ========================== ================= =================

* The main path is the ota's 0.82 pF output load, which returns to VSS. The ota has little loop gain left at
  100 MHz, so AOUT divides the bounce between that load and C2 in series with Cr. An .ac of the extracted
  core in the conversion phase puts 0.62 to 0.63 of the core's ground on AOUT at 100 MHz at every corner,
  and 0.02 on VREF and VTRIP. AOUT also has 70 fF of wiring to VSS in the extracted core, 17 fF of it in the
  array (C2's bottom plates and their lines) and most of the rest in the ota's cell.
* With the ota's load returned to VSS_REF, as a trial on copies, the row holds:

  - on the schematic no code moved at any corner, and the trips moved by at most 0.23 LSB at tt, 0.08 at
    ss_cold and 0.33 at ff_hot;
  - on a copy of the extracted netlist at ff_hot, with that one device moved, no code moved and the trips
    moved from -0.50 to +0.84 LSB;
  - the .ac gain from the core's ground to the comparator input at 100 MHz fell from 0.62 to 0.08 at tt on the
    extracted netlist and to 0.03 on the schematic.

* The ota now has a VSS_REF port and its load returns to it, drawn as a metal 2 line along the core's
  bottom edge from the load's bottom plate to the decoupling column's plate. DRC and LVS stay clean, and
  the extracted core reads the load between AOUT and VSS_REF. The ground bench on the extracted core then
  read codes 0, 0, 0, 0 at tt (trips within 0.38 LSB), 0, 0, -1, 0 at ss_cold (within 0.23 LSB, the quiet
  trip at 533.10 sits 0.1 LSB past a clock edge) and 0, 0, 0, 0 at ff_hot (within 0.66 LSB). In every
  other bench VSS_REF and the core's ground are both the bench ground, so the move changes nothing there
  but the extracted wiring.
* The bench converges at its reltol=1e-5 with 1 ns steps. At ff_hot on the extracted core, with reltol=1e-6,
  abstol=1e-13, vntol=1e-7 and chgtol=1e-15, the codes were the same and every trip shift stayed within
  0.13 LSB (-5.55, +1.15, +2.96 and -3.32 LSB against -5.43, +1.27, +3.07 and -3.19). That run took 21 min
  of one thread, so it is no bench of its own.
* The serial ground bench took 7 min 33 s of one thread at tt, 6 min 56 s at ss_cold and 6 min 19 s at
  ff_hot on the extracted core, while other runs shared the machine. It now runs each conversion as a process
  of its own, as the ripple bench does, about 6.5 min of CPU and under 2 min of wall time a corner.
* After the ota's load moved to VSS_REF the ground bench was run again at ff_hot with reltol=1e-6,
  abstol=1e-13, vntol=1e-7 and chgtol=1e-15: the worst trip shift read 0.557 LSB against 0.540 at the bench's
  own tolerances and the worst code shift 1 LSB in both, from a quiet trip 0.02 LSB past a clock edge. The
  latch bench at reltol=1e-5 gave the same offset as at 1e-4 at tt and ff_hot (-0.070 and -0.055 mV).

Counter at transistor level
---------------------------

* With 0.5 ohm and 1 nH on each rail the counter alone made 21.4 mV of bounce on VDDA at tt, under the
  30 mV that shows the rail model is not too stiff. At 2.5 nH it made 67.8 mV. The rails use 1.5 nH, the
  smallest package-like value that clears 30 mV (37.5 mV at tt on the whole column extracted). At ss_cold
  the counter's own bounce is 27.9 mV, because its cells switch less current at 1.62 V and -40 C; the row
  binds at tt.
* The bench was slow because the package inductance rings with the on-chip capacitance at about 3 GHz for
  2 to 3 ns after every clock edge, which takes about 700 time steps a clock. The stretch before the window
  costs little. A d_cosim counter running beside the transistor counter on the same DEC added half again,
  so it was taken out, and the pass of the counter alone runs at tt only, where its row binds.
* With the same photocurrent the bounce deck samples a column signal up to 1 mV away from the reference
  conversion's, long before the counter switches, and adding the d_cosim counter beside the transistor
  counter moved the clock-off trip by 1 LSB (533.37 against 532.33 at tt, both held at reltol 1e-5). At
  reltol 1e-4 the trip also moved with the largest time step (533.37 at 20 ns, 534.80 at 1 ns, 527.38 at
  0.5 ns), while reltol 1e-5 with 1 ns gave 533.36. So the code row includes a difference of the decks'
  numerics of up to about one code, which was not removed.
* The bounce bench at tt with every tolerance ten times tighter (reltol 1e-5, abstol 1e-13, vntol 1e-7,
  chgtol 1e-15) gave the same codes (531 and 531) and the same shift of 0. The two decks' column signals
  then agree within 0.01 mV (0.36 mV apart at the sign-off tolerances), the preamp input's shift at the
  deciding edge fell from 0.93 to 0.58 mV, and the counter's own bounce on VDDA rose from 37.5 to 40.7 mV.
* The bounce bench first ran after every other bench of the sign-off, so its 20 minutes came last and the
  column's sign-off took 32 minutes on 8 cores. It is now listed first.
* On a clean clone the bounce bench at tt read 533 against the reference's 531 and failed, and a second
  run read 531. Its column signal was 500.16 mV in the first run, 498.10 mV in the second and 498.36 mV in
  the reference, sampled long before the counter switches. The bounce deck run only to COL_EN at the
  sign-off tolerances gave 500.16 mV with a 20 ns maximum step, 496.67 mV with 2 ns and 503.50 mV with 1 ns.
  The same deck with the counter replaced by resistors moved just as much, so the counter and the rails
  only changed which time steps the solver took. The column drifted during the first 1.5 us after each
  reset of the 10 fF photodiode, and more with smaller steps, so a maximum step cannot mend it. chgtol 1e-15
  or reltol 1e-5 alone brought the column at AZ within 0.1 mV of the converged run (reltol 1e-6, chgtol
  1e-17, abstol 1e-14, vntol 1e-8, 498.58 mV on the deck without counter).
* The whole bounce deck at reltol 1e-5 and chgtol 1e-15 took twice the CPU of the sign-off tolerances in
  the counting window (468 s against 231 s up to six clocks into it). The deck therefore runs from 50 ns
  before the pixel's reset ends to 5 ns before LOAD rises at a tenth of the sign-off's reltol and chgtol,
  and the start-up and the window at the sign-off's own. ngspice keeps an option set while a transient is
  paused only for the deck's own .tran started by ``run``, because ``tran`` runs a copy of the options, so
  the deck carries its .tran and switches with ``stop when`` and ``resume``.
* Two builds of the counter's netlist listed the same capacitors on other nodes under the same names. The
  flow's GDS from two builds differed only in its timestamps, but two Magic extractions of one GDS already
  listed the coupling capacitors in another order, because Magic keeps them in a hash keyed by memory
  addresses. The netlist script now writes them sorted by node pair and renumbered. A test extracts the
  built GDS twice and compares both netlists with the built one (about 3 s), and CI builds the whole
  netlist once more into build/counter_again and compares the text (about 1 min of wall time on two
  threads).
* The code row compared whole codes, so a column signal sampled 0.4 mV apart could move it by a code. It
  now compares the two conversions' code errors, each the code less its own column signal and the
  pedestal.
* The bench took 48 min of CPU over three corners. Both conversions now preload 4 codes before the
  clock-off trip instead of 16 and clock two edges with LOAD high instead of four, and the converting pass
  stops three clocks after the reference's decision instead of six. The counter alone then counts 5 edges,
  through the carry from 527 to 528, and still bounces VDDA by 37.3 mV at tt. At the sign-off tolerances:

  ========= ======================= ================== ===========================
  Corner    CPU (user + sys)        Longest pass       Passes
  ========= ======================= ================== ===========================
  tt        10.4 min                5.8 min            reference, converting, counter alone
  ss_cold   7.1 min                 6.7 min            reference, converting
  ff_hot    5.9 min                 5.5 min            reference, converting
  ========= ======================= ================== ===========================

  The bench's figures at the sign-off tolerances:

  =================================== ======== ======== ========
  Figure                              tt       ss_cold  ff_hot
  =================================== ======== ======== ========
  code, bounce                        531      532      531
  code, reference                     531      532      530
  column signal, bounce (mV)          498.61   498.38   498.72
  column signal, reference (mV)       498.36   498.73   498.46
  code error, bounce (LSB)            0.388    1.625    0.276
  code error, reference (LSB)         0.644    1.272    -0.464
  code_shift_lsb                      0.256    0.352    0.740
  VDDA peak-to-peak, converting (mV)  49.1     38.0     98.2
  VSS_CORE peak-to-peak (mV)          56.3     35.2     76.0
  VDDA peak-to-peak, counter alone    37.3
  =================================== ======== ======== ========

* ``make bounce-convergence`` runs the bench at tt at the sign-off tolerances and again with every
  tolerance ten times tighter (reltol 1e-5, abstol 1e-13, vntol 1e-7 and chgtol 1e-15, so 1e-6 and 1e-16
  while sampling). The reference calibrates its photocurrent again at each setting, and 2.0616 nA against
  2.0625 nA moved a column signal by 0.22 mV, so the tight run's transistor passes take the first run's
  photocurrent. Two runs at the sign-off tolerances, each after its own build of the counter's netlist,
  gave the same figures to every printed digit.

  =================================== ============= ==============
  Figure at tt                        Sign-off      Ten times
                                      tolerances    tighter
  =================================== ============= ==============
  column signal, bounce (mV)          498.61        498.58
  column signal, reference (mV)       498.36        498.34
  code, bounce and reference          531, 531      531, 531
  code error, bounce (LSB)            0.388         0.422
  code error, reference (LSB)         0.644         0.663
  code_shift_lsb                      0.256         0.241
  preamp input shift at the edge (mV) 0.310         0.350
  VDDA peak-to-peak, counter alone    37.3          40.9
  CPU                                 10.4 min      about 24 min
  =================================== ============= ==============

* The tables above were taken with the up-only counter (1100 transistors). With the up/down counter (1599
  transistors, 1078 fF) the same bench at tt took 21.6 min of wall time and 36.8 min of CPU, because its
  converting pass alone ran 1270 s of one thread, and ss_cold and ff_hot took 39.8 min more. That was the
  sign-off's longest run again and over the CPU budget. ngspice had used its sparse solver. With KLU the
  converting pass at tt takes 472 s, the column signal of the bounce deck moves by 0.07 mV and its
  clock-off trip by 0.08 LSB, and the three corners take 28.1 min of CPU and 8.8 min of wall time on 4
  cores. The reference deck keeps the sparse solver, as every other conversion bench does, and the row
  compares each deck's code error against its own column signal.

  =================================== ======== ======== ========
  Figure, up/down counter and KLU     tt       ss_cold  ff_hot
  =================================== ======== ======== ========
  code, bounce and reference          531, 531 532, 532 531, 530
  column signal, bounce (mV)          498.50   498.40   498.76
  column signal, reference (mV)       498.36   498.73   498.46
  code error, bounce (LSB)            0.503    1.602    0.242
  code error, reference (LSB)         0.644    1.272    -0.464
  code_shift_lsb                      0.142    0.330    0.705
  VDDA peak-to-peak, converting (mV)  52.4     35.3     80.2
  VSS_CORE peak-to-peak (mV)          51.2     31.0     85.4
  VDDA peak-to-peak, counter alone    40.5
  =================================== ======== ======== ========

  ``make bounce-convergence`` with the up/down counter and KLU, at tt and one photocurrent (2.0625 nA):

  =================================== ============= ==============
  Figure at tt                        Sign-off      Ten times
                                      tolerances    tighter
  =================================== ============= ==============
  column signal, bounce (mV)          498.50        498.58
  column signal, reference (mV)       498.36        498.34
  code, bounce and reference          531, 531      531, 531
  code error, bounce (LSB)            0.503         0.424
  code error, reference (LSB)         0.644         0.663
  code_shift_lsb                      0.142         0.239
  VDDA peak-to-peak, counter alone    40.5          41.4
  CPU of the bench                    629 s         1376 s
  =================================== ============= ==============

  The column signal moves by 0.08 mV and the figure by 0.10 LSB, and the run at the sign-off tolerances
  gives the last CI run's figures to every printed digit.

* ngspice prints "Too many iterations without convergence" and "run simulation interrupted" when the
  bounce deck's first ``stop when`` pauses ``run`` 50 ns before the pixel's reset ends. The transient
  resumes from that point, and the column signal it then samples agrees with the tenfold tighter run
  within 0.08 mV, so the message is left as it is. The bench's error check does not match it.

Model, logic and flow
---------------------

* The first model took the column signal at CIN as it is, and its gain sat 0.9% above the transistors' at
  tt. A clock-off run of the column side showed why: CIN follows the moving column through the switch and
  the difference it carries onto C1 runs 0.7 to 3.5 mV below the column signal, with a 2 mV step between
  485 and 600 mV (the same step gives inl8 its INL). The model now reads that difference from a table made
  by its own block run (benches/model/sampling.sp) at each corner, and its gain is read between the two
  column signals of the transistor run. The agreement at tt went from 0.91% to 0.69%, and the model's
  full-ramp INL from 0.43 to 2.0 LSB.
* The model's DNL first came from the code density of one sweep with the noise draw on, 20 steps a code,
  and read 0.45 LSB at every corner, which was the sweep's counting statistics. A transition level is
  where half the codes of a noisy input lie above it, which is the noise-free transition, so the sweep now
  runs without the draw. DNL is then resolved to the 0.05 mV step.
* A conversion of inl8 at ss_cold failed in a CI run with the counter reading 57 where the clock edges gave
  313, which is 57 with bit 8 set; the same deck had passed in other runs. A deck that loads a new preset
  after each ngspice reset lost a bit in 8 of 300 runs, 10 of 600 with other presets and 9 of 300 in the form
  kept as tests/cases/counter_resets.sp, and in the eight runs read bit by bit each lost bit was one that rose
  in that run. Read in the two sources: Verilator's shim keeps the last bits it reported in a static table,
  which outlives the reset, and reports only changes from it; d_cosim drives a node only where a reported bit
  differs from its own copy of the outputs, which no code sets at the start of a run. Where that copy already
  held the new value the bit was never driven, and it stayed wrong until the counter toggled it again.
  Clearing the counter inside each run, the earlier repair, brought the shim's table back to zero but not
  d_cosim's copy. The mended shim now fills its table with a value no bit takes, so the first step of a run
  reports every output and d_cosim's copy matches the nodes. The same three decks then gave no wrong code in
  1200 runs, and the last runs in the tests.
* Icarus 13 does not pass a string parameter of the top module down to an instance ("Unable to bind
  variable"), so the model's table is read by a task that the testbench calls with a plusarg path.
* Icarus 13 returns 1 from ``$isunknown`` on a concatenation whose bits are all known. The counter's
  testbench counts unknown bits with ``$countbits`` instead.
* The flow's ABC step takes the clock period in ps and read the 10.0 ns of the SDC as 10 ps, so the
  configuration gives ABC_CLOCK_PERIOD_IN_PS. With the die sized by 40% utilization, four met3 violations
  between edge pins and the power grid's via stacks stayed through 35 router passes. The die is now fixed
  at 56 x 56 um and the detailed router stops after 20 iterations, so a route that does not converge
  reports its violations within the bench's time.
* ngspice's ``compose ... values`` reads ``500 -60`` as one difference, 440, so the sampling deck's levels
  came out one short and shifted. A negative level stands in parentheses.
* The sampling table now spans the model's whole sweep, so the model never extends it and stops on a signal
  outside it. Its lowest level is a photocurrent that lifts the photodiode after its reset, which gives
  about the lowest column signal the pixel can: -26 mV at tt and -4 mV at ff_hot, where the junctions'
  leakage alone gives 67 mV; a larger current gives less. The sweep starts there, above the model's code 0,
  so the full-ramp DNL and INL run from the first whole code of the sweep (4 at tt, 8 at ss_cold, 26 at
  ff_hot) to full scale.
* The model's codes against the transistors' at four levels from 150 to 850 mV (whole column extracted)
  differed by up to 7 LSB, against a 2 LSB limit. The transistors read 6 to 7 codes above the model at
  150 mV and within 1 at 850 mV. Three attempts did not close it:

  1. The model as built from block runs: 7 / 6 / 7 LSB at tt / ss_cold / ff_hot.
  2. The sampling table read just before the ramp starts instead of 50 ns after COL_EN falls, so that the
     switch's injection and the ota's settling after the ramp's restore are in it: 6 LSB at tt, and the
     full-ramp INL rose to 9.7 LSB, because at 1042 mV the table caught the ota near its floor. Not kept.
  3. The model without its sampling table, C1 taking the column signal as it is: 4 LSB at tt. Not kept,
     because the table is measured and the mismatch is elsewhere.

  A clock-off run of the whole column at tt that saved CIN, SUM, AOUT and RAMP at four levels showed the
  cause. SUM sits at the same voltage at every trip, but just before AZ falls it sits 2.1 mV lower at 780 mV
  than at 110 mV, because the ota follows a CIN that falls with the integrating pixel (about 0.2 V/us at the
  top of the range) through the auto-zero gate. C1, C2 and Cr all hold that error, so it enters the code
  three times over, and the charge balance then gives a ramp fall of 0.9922 mV for each mV of CIN, where
  the core's .ac gains give 0.9994. The model's offset also lacked the auto-zero gate's injection and the
  tracking error at dark (about 7 mV together).
* The model now takes the signal's gain and its offset from a large-signal run of the extracted core alone
  (benches/model/steps.sp). CIN is driven as the column drives it, falling with the pixel until the second
  reset and then held, at two levels, and the run reads the ramp's fall where AOUT reaches the comparator's
  trip level from the latch run, against the CIN difference read on CIN itself. The ratio came out at
  0.9916 / 0.9893 / 0.9914 at tt / ss_cold / ff_hot against 0.9994 from the .ac gains. The ramp's gain and
  the supply path stay small-signal. model_codes then reads 1 / 1 / 2 LSB and the gain agreement 0.24 /
  0.10 / 0.46%, and the row is met at every corner. What is left at ff_hot is CIN drifting while it floats
  through the ramp (1.4 mV at 110 mV and 3.8 mV at 780 mV at tt), as the column line falls with the
  photocurrent and couples through the open switch; the sampling table reads CIN 50 ns after COL_EN falls
  and does not carry it. A table read at each level's trip time instead brought the gain agreement at
  ff_hot to 0.01%, but moved every model code 2 to 3 below the transistors' (3 LSB, a miss), because the
  step run holds CIN after COL_EN falls and its offset then no longer matches the table. It was not kept.

Digital mode
------------

* The digital drivers were first chosen inside the analog drivers' file by ``.if (dds == 1)``. With any
  ``.if`` in a deck, ngspice 45 read the kit's own parameters (rrdl, cp1f and others) as undefined and
  stopped. The digital mode now has a drivers file and an interface of its own, which share the pixels, the
  timing and the supplies with the analog mode, so the analog netlist is unchanged.
* At ff_hot the dark conversion found no main crossing. The pixel's dark signal between the two falls of
  COL_EN is about 60 mV at 125 C, and the clock-off pass ended 64 codes after the code that the level asks
  for. It now ends 160 codes after it.

Up/down counter
---------------

* The counter's add-or-subtract path is longer than the old incrementer. At ss_n40C_1v60 the setup slack fell
  from 2.79 to 1.01 ns, on a path from up (3 ns of input delay from the row logic) through the carry chain to
  the sign bit. The die stays at 56 x 56 um. The flow's input and output buffers and its repair take the
  cells from 1087 um2 after synthesis to 1546 um2, 88% of the core, and the route has no violation.
* SystemVerilog reserves ``before`` (constraint ordering). A testbench variable of that name gave Icarus 13
  only a syntax error at its declaration and at each use.
* The testbench's own check of the double-sampling code first loaded the preset over two LOAD edges. The
  second edge loads the random preset of its clock, so 21 of 45 sequences read a wrong code from a correct
  counter, while the clock-by-clock reference agreed with it. Each sequence now loads on one edge.
* Twelve faults planted in copies of the RTL each fail the testbench: DEC taken on the LOAD clock or on
  the CLEAR clock, CLEAR loading the preset or counting on its clock, CLEAR winning over LOAD, the code or
  the inside count wrapping at either end, the direction swapped, done set at full scale, counting down
  held at 0, and DEC ignored on the clock that changes direction. A sign bit left out of the reset fails
  the reset test with 400 unknown output bits.
* The bounce bench at tt took 43 min of wall time and 72 min of CPU with the up/down counter, against about
  18 and 35 min with the up-only counter, because the extracted counter grew from 1100 transistors and
  660 fF to 1599 transistors and 1078 fF. ABC's area script took it only to 1544 transistors, so the flow
  keeps its speed script.

Pixel at the reset level
------------------------

* The pixel spread row ran at tt alone until the locked limits listed every corner. At ff_hot the dark
  bench then found no clock-off trip in 21 of 30 samples, because a dark pixel at 125 C gives about 60 mV
  of column signal from its junction leakage and the pass ended 64 codes after the pedestal. The dark deck
  now runs it 192 codes past (first_pass_codes). With that pass the 30 samples gave 2.98 LSB sigma of
  pixel spread at ff_hot against 1, and 0.13 at tt.
* Cause. The select's gate is at VDDPIX, which is the photodiode's reset level. With the follower at
  1/0.5 um its threshold (1.20 V at tt with 1.24 V across it) was no higher than the select's (1.19 V), so
  near the reset level the select needed the follower's gate-source voltage plus its own drain-source
  voltage and left triode. The reset's feedthrough lifts PD 40 to 57 mV above VDDPIX, where the gain from
  PD to COL was 0.36 to 0.44 (0.84 with PD 0.6 V lower), with a standard deviation of 0.04 to 0.06 over
  12 mismatch seeds. The leakage lowers PD by about 113 mV at 125 C between the two samples, so that gain
  spread became the dark signal's spread (5 to 7 mV sigma in the pixel alone on an ideal 4 uA load).
* Sizes were chosen from DC sweeps of the pixel alone on that load, 12 seeds at each corner, with the dark
  signal read from PD 50 mV above VDDPIX to 113 mV below it. A wider select alone (6 or 8 um, follower
  1/0.5) left 2.4 to 3.9 mV sigma. A longer follower took it into tenths of a millivolt: 1/0.8 with a
  6 um select 0.12 to 0.19 mV, 1/1 with a 4 um select 0.12 to 0.19 mV, 2/1 with an 8 um select 0.04 to
  0.08 mV. The 2/1 follower with two 4/0.5 select halves was kept. Its threshold sits 0.12 to 0.20 V above
  the select's, the select drops 5 to 7 mV at the reset level, and the gain from PD to COL stays between
  0.78 and 0.82 from 100 mV above VDDPIX to 1 V below it. The column's reset level at ss_cold moves from
  1.60 to 1.51 V, and a 990 mV pixel at ss_cold still reads its integrated level at 0.35 V on the column.
* The larger follower gate adds about 1.2 fF to PD, which the pixel testbench now reads as 11.2 fF at tt
  (10.0 fF before) from its integration slope. The noise bench still takes kT/C of 10 fF for the
  photodiode's reset noise, so that reported figure is about 6% high at tt.
* The tile keeps its 10 um pitch. The two select halves face each other with their COL sides, which join
  in metal1 and leave on metal2, and the follower's source reaches the outer sides of both halves.
* The dark bench on the whole column extracted now gives 0.17 / 0.27 / 0.39 LSB of pixel spread at tt /
  ss_cold / ff_hot. With every tolerance ten times tighter the 30 samples at ff_hot give 0.26 LSB: the dark
  signals spread by only 0.5 mV, and the sign-off tolerances move single samples by up to 1 mV.
* The pixel's new devices change the order in which the kit draws mismatch, so seeds 1 to 30 are new draws
  in every block. The column offset reads 2.68 / 2.29 / 3.51 LSB at tt / ss_cold / ff_hot, against 3.52 /
  2.81 / 4.92 before, with no change in the comparator path. The clock-off trips less the column signal
  of the same seed before and after correlate by -0.42 at ff_hot.
* The model's sampling table no longer reached past full scale (989 mV at tt and 955 mV at ff_hot for a
  1060 mV level). The old pixel's gain rose from the reset level downward and hid the photodiode junction's
  compression at the top of the range. A last level asks for 1200 mV. A negative photocurrent now lifts
  the column signal to -141 mV at tt, against -26 mV when the select cut the follower off above VDDPIX.
* The noise bench found two devices with the gate on SEL and stopped. It now takes the select halves in
  parallel for their on-resistance.
* The 500 mV code error rose from 0.64 / 1.27 to 1.91 / 3.48 LSB at tt / ss_cold. At ss_cold the clock-off
  trip less the column signal rose by 1.35 LSB (531.86 against 498.73 mV before, 533.00 against 498.52 mV
  now). The model's sampling table at ss_cold accounts for about 0.7 mV of it: near 480 mV the difference
  on C1 now falls 0.4 mV short of the column's, against 1.1 mV before. That fits a reset level that now
  falls with the photocurrent at the follower's full gain while C1 samples it, which was not read on a
  waveform. The new trip lies on a clock edge, so the code reads 534. The row's limit is 8 LSB, and
  nothing was changed for it.

Latch offset at ff_hot
----------------------

* With the dark bench at every corner the column offset read 4.92 LSB sigma at ff_hot against 4 (3.52 at
  tt), and 3.51 LSB once the mended pixel's devices had changed the kit's draws. The clock-off trip less
  the column signal spread about as much at ff_hot as at tt; what grew was the share that the clocked latch
  adds.
* Cause. The preamp and the latch from the schematic, with AOUT ramped past VTRIP at 0.1 mV per clock and
  only the latch's mismatch on, move the clocked trip by 0.94 mV sigma at tt and 2.17 mV at ff_hot over 30
  seeds. The preamp's gain there is 7.9 and 5.8, so the latch's inputs see 7.4 and 12.6 mV. The latch
  alone, with ideal inputs at the preamp's output level (1.29 V at tt, 1.54 V at ff_hot), gives 7.4 and
  13.0 mV, and 8.0 mV at ff_hot with its inputs at 1.29 V. So it is the latch's own offset that grows, not
  its kickback on the preamp, and it grows with the level at which the preamp hands over its outputs.
* With one pair of devices' mismatch on at a time, the latch alone gives at ff_hot / tt: cross-coupled
  nfets 12.8 / 7.1 mV, input pair 2.6 / 2.4 mV, precharge 0.6 / 0.6 mV, every other pair 0.4 mV or less.
  The input pair discharges the mid nodes until the cross-coupled nfets turn on, and the difference it has
  built by then is the input times about the nfet threshold over half the pair's overdrive. At ff_hot the
  inputs sit 0.26 V higher and the threshold is lower, so the mismatch of the cross-coupled nfets, then
  1/0.15 um, was divided by less.
* Sizes tried on the latch alone at ff_hot with 1.54 V inputs, sigma of 30 seeds: cross-coupled nfets
  2/0.3 um 6.3 mV, 2/0.5 7.2 mV, 4/0.5 6.6 mV, 2/1 17 mV with five seeds undecided; input pair 10/1 9.9 mV,
  20/1 6.4 mV, 20/0.5 6.3 mV; a 1/0.15 tail alone 10.1 mV; the 1/0.15 tail with 2/0.3 nfets 4.9 mV (3.3 mV
  at tt), with 4/0.3 nfets 3.9 mV; a 20/0.5 input pair with both 2.5 mV. Longer nfets gained nothing, and
  what stays is mostly the input pair's own 2.4 to 2.6 mV, which the preamp divides by 5.8 or more.
* Kept: cross-coupled nfets 2/0.3 um and a 1/0.15 tail, drawn as two 0.5 um halves. The input pair keeps
  its 5/1 cross-quad. With the same seeds (the schematic's device order is unchanged) the preamp and latch
  chain puts 0.46 mV of latch offset on AOUT at tt and 0.86 mV at ff_hot. On the schematic column at ff_hot,
  100 samples of a dark pixel with the same draws give a clocked code of 2.49 LSB sigma against 3.25, and
  0.90 against 2.36 LSB with the latch's mismatch alone, while the clock-off trip stays at 2.46 LSB.
* The layout keeps its 29.4 x 22.6 um cell and its mirror halves. The nfets are 1 um taller, so the pfet
  row, the two lat lanes, the precharge lane and the well's edge move up 1 um. The longer nfet's drain
  column lies 0.075 um further out than the pfet's above it and is joined to it by a plate spanning both;
  a bare stretch left a metal1 notch (met1.2). DRC, LVS and extraction pass. The drawn comparator's offset
  is -0.09 / -0.04 / -0.06 mV and the resolve time 0.76 / 1.13 / 0.66 ns at tt / ss_cold / ff_hot (0.58 /
  0.89 / 0.48 ns before). Power at tt rises from 114.7 to 116.3 uW; the cause was not traced.
* On the whole column extracted the dark bench gives 2.12 / 1.90 / 2.43 LSB of column offset and 0.28 /
  0.21 / 0.38 LSB of pixel spread. Magic now lists the core's devices in another order, so these are new
  draws again and are not compared sample by sample with the 2.68 / 2.29 / 3.51 LSB before. With every
  tolerance ten times tighter the 30 samples at ff_hot give 2.43 LSB of column offset and 0.26 LSB of
  pixel spread. Over 100 samples at tt the extracted column gives 2.28 LSB, of which the clocked latch adds
  about 0.5 LSB in quadrature (1.78 LSB before, other draws).
* The offset bench's clock-off pass ended 96 codes into the ramp and found no dark trip at ff_hot. It now
  runs as far as the dark bench's (dark_pass_codes in the row's timing, 192 codes), so
  ``make offset-attribution`` can be run at any corner.

CI time
-------

* The CPU time of each bench comes from a CI run on a clean clone, in a folder whose path holds capitals,
  with an empty HOME and CI=true, alone on 8 cores. The user and system time of every process that ran in
  the bench's own run folder are added up (sampled every 0.5 s, so each process may lose up to half a
  second). Figures are minutes of CPU, and the mismatch benches (dark, dds_dark) give the sum of their 30
  samples at each corner. The first columns are the CI run with the resized latch and the ground bench on
  KLU, the second the last CI run, whose benches run the same simulations and in which the blocks' own
  sign-offs and the second build of the counter's netlist run beside the column's sign-off. The logic
  bench takes under 0.1 min.

  ============== ======= ======= ======= ======== ======= ======= ======= ========
                 Resized latch, ground on KLU     Last CI run
                 -------------------------------- --------------------------------
  Bench          tt      ss_cold ff_hot  total    tt      ss_cold ff_hot  total
  ============== ======= ======= ======= ======== ======= ======= ======= ========
  ripple         13.9    16.1    14.6    44.5     15.3    17.5    15.9    48.7
  bounce         13.3    8.8     7.1     29.2     13.3    9.1     7.5     29.9
  dark           9.5     8.9     8.3     26.7     10.6    9.4     8.7     28.7
  ground         9.6     9.7     9.0     28.4     9.1     9.1     9.2     27.4
  model          1.9     2.2     1.8     5.8      1.6     1.9     1.5     5.0
  inl8           1.8     1.9     1.8     5.4      1.9     1.8     1.7     5.3
  latch          1.2     1.2     1.2     3.7      1.3     1.4     1.4     4.1
  gain5          1.1     1.2     1.1     3.4      1.1     1.1     1.1     3.4
  dds_dark       1.8     --      --      1.8      1.9     --      --      1.9
  dds            0.4     0.5     0.4     1.3      0.5     0.5     0.5     1.4
  flow           1.5     --      --      1.5      1.4     --      --      1.4
  faults         0.9     --      --      0.9      0.7     --      --      0.7
  convert        0.2     0.2     0.2     0.6      0.2     0.2     0.2     0.7
  convert990     0.2     0.3     0.2     0.7      0.2     0.2     0.2     0.6
  convert950     0.2     0.2     0.2     0.7      0.2     0.2     0.2     0.7
  noise          0.1     0.2     0.1     0.4      0.1     0.2     0.1     0.4
  startup        0.1     0.1     0.3     0.5      0.1     0.1     0.2     0.4
  stability      0.1     0.3     0.1     0.6      0.1     0.3     0.1     0.5
  all benches                            156.3                            160.5
  ============== ======= ======= ======= ======== ======= ======= ======= ========

* The last CI run took 28.5 min of wall time and 173.8 min of CPU (171.9 user and 1.9 sys). The column's
  sign-off ran 1538 s and its benches 160.5 min of CPU. The flow's two builds of the counter took 3.3 min
  of CPU together, the core's latch bench 3.5 min, and the extractions, DRC, tests and the rest of the
  script the remainder.
* The run before, with the blocks' sign-offs and the second counter build after the column's, took 30.3
  min of wall time and 168.8 min of CPU, and a repeat of it on a commit that changed only documents 32.2
  and 175.9 min (column benches 161.7 min). The second counter build took 2.1 min and the blocks' sign-offs
  2 min of wall time, one after the other, with no work beside them. The same decks scatter by about 7 min
  of CPU from run to run, so the 180-minute budget has only a few minutes to spare.
* A CI run of the resized latch before the ground bench took KLU came to 32.9 min and 183.0 min of CPU
  (181.0 user and 2.0 sys), over the 180-minute budget. Its ground bench took 11.5 / 11.1 / 11.0 min. Run
  alone at tt, the ground bench took 9.2 min of CPU with the old latch and 10.3 min with the resized one,
  and 8.4 min with KLU, with the same codes and trip shifts within 0.03 LSB. The ripple bench at tt with
  KLU took 12.9 min against 14.4 in that CI run, with the same codes and trip shifts within 0.04 LSB, which
  was too little to keep.
* Ripple and ground set the length of the column's sign-off. Together they take 76 of the 161 CPU minutes,
  because their conversions step at 1 ns or less through the whole run, and they are the first place to
  look for more room. On a 2-core machine the same CPU time would take at least 87 min of wall time (CPU
  time over two cores). CI was not run on such a machine.
