Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan.
Each finding below was worked as a concrete case, the plan was changed, and no requirement was eased.
A second reading of the plan later added the cases R8 and R9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - An nfet reset gate boosted above VDDPIX gives a soft reset. At ss_cold the column resets near 1.1 V,
       reset lag adds 15 to 33 mV at dark and the reset threshold's mismatch reaches the dark code.
     - high
     - pfet_g5v0d10v5 reset, driven 0 to VDDPIX, gives a hard reset with no extra rail. Select sized to drop
       under 0.2 V (5 mV at tt).
     - convert and gain5 at ss_cold; dark with resets inside the run; the pixel testbench prints the column
       reset level (1.51 V at ss_cold)
   * - R2
     - The column switch stayed closed through the ramp while the 3T photodiode integrates again, so codes
       fall short and a bright pixel reads near dark.
     - high
     - COL_EN falls 1 us after the reset starts, so C1 holds the reset level. The benches keep the
       photocurrent on through the ramp.
     - every conversion bench (photocurrent on to the end of the run)
   * - R3
     - The 32-code window clamps codes, a stale DEC freezes the counter at the preload and the counter wraps.
     - high
     - A first pass with the clock off places the window 16 codes before the trip. LOAD clears the
       set-reset stage for three clocks and falls while CLK is low. A conversion whose DEC is high at the
       first counted edge or never rises gives no figure. The counter ignores DEC on the LOAD clock and
       saturates at 1023.
     - measurement tests (gain 0.9 reads 0.9, DEC on the first counted edge is refused, counter and clock
       edges must agree)
   * - R4
     - The noise and stability benches had no operating point in the conversion phase, and fully-on
       g5v0d10v5 switches give negative or NaN noise.
     - high
     - The AZ pin is held at a DC level where the gate conducts in subthreshold (now found on the
       high-pass corner, R16). The operating point is printed and checked near VTRIP. The column switches' noise is replaced by
       4kT/Ron, said in the output, and a device with NaN noise is named and left out.
     - noise and stability at every corner; measurement tests of the noise estimate
   * - R5
     - The noise budget left out the ota noise frozen when AZ opens and was computed at 27 C.
     - medium
     - C1, C2 and Cr are 1 pF each. The estimate has the frozen term with weight 2 and is run at every
       corner, ff_hot included.
     - noise at ff_hot
   * - R6
     - The start-up row could not fail a bias stuck at zero or a start-up branch that stays on.
     - medium
     - settle_us is given only when every output ends within 20% of its design value and the start-up
       branch below 1% of the core current, over VDDA ramps of 1 us and 1 ms and both power-up orders.
     - startup at every corner
   * - R7
     - A 3T pixel looking at the sun discharges between its reset and the reset sample and reads dark.
     - medium
     - No row covers it. An anti-eclipse clamp in colside is the first mode beyond the specification.
     - none yet
   * - R8
     - A large signal clips the ota while the column is reset. C1's charge is frozen with SUM away from VREF
       when COL_EN falls, so codes above about 0.65 V compress.
     - high
     - The ramp steps down 0.2 V after AZ falls and is restored once COL_EN has fallen, so AOUT stays in
       range at the sampling instant up to about 0.85 V of signal.
     - gain5 and inl8 reach 850 mV; convert950 shows the remaining range
   * - R9
     - The column offset row took the preamp crossing and so left out the latch's own offset.
     - medium
     - column_trip_lsb is the counter code less the ideal code of each sample. The preamp crossing serves
       only for the difference between the two pixels.
     - dark, 30 samples

A reading of the first landing, with its decks rerun at tightened tolerances, added the cases R10 to R16.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R10
     - The solver tolerance decided the ripple figures. At ss_cold the integrated sample on the 10 fF
       photodiode moved by 10 mV between a quiet and a rippled run at the default tolerances, and the
       100 mV conversion read 8 codes high.
     - high
     - reltol=1e-4 for every simulation of both configurations. It was the cheaper of the two settings that
       hold the node (57 s against 120 s with chgtol=1e-17 for one rippled conversion at ss_cold).
     - the convergence record in the design notes, every conversion at tt and ss_cold
   * - R11
     - At ss_cold the 950 mV code was 8.6 LSB off. The review put it on the ota's slew rate and output
       range.
     - high
     - Measured, most of it was the column switch: CIN lagged the moving column by 10.6 mV at the reset
       level and 3.8 mV at the integrated level. The pfet of the switch is now 8/0.5 with a half-width
       dummy, and the ramp step is 0.25 V, which centres AOUT in its range at ss_cold. Five ota variants
       with more source current than tail current were run and raised the noise estimate or the error.
       The ota is unchanged (design notes).
     - function_950mv at every corner; ota_stability in both phases
   * - R12
     - The ripple bench used two phases, and ripple_30mv read exactly 1 LSB at ff_hot.
     - medium
     - Four phases at each amplitude, the shift of the sub-LSB trip printed beside each code shift. Every
       run has its own first pass, whose clock is off, so the trip is not snapped by the latch's kickback,
       and the ripple bench steps at 1 ns or less (design notes).
     - ripple at every corner
   * - R13
     - The noise estimate had 4% margin at ff_hot before extraction.
     - medium
     - The column load's gate is filtered near 100 kHz, which removes the bias core's noise from the column
       (342 to 241 uV for that term at ff_hot). The frozen term is now taken from the charge that SUM keeps,
       3.1 v(SUM) - v(AOUT), instead of 2 v(AOUT). The schematic estimate is 531 uV at ff_hot.
     - noise at every corner, extracted core
   * - R14
     - A start-up slip on the pull-up fails the start-up row at ss_cold only.
     - low
     - The planted fault is the pull-down's gate tied to VSS, which fails at all three corners on the design
       as it now stands. The start-up bench now prints a settling time that fails the row in that case,
       where it printed none before.
     - the circuit fault in CI
   * - R15
     - CI time with four-phase ripple, tighter tolerances and the extracted core.
     - medium
     - Crossings and the convergence record are make targets outside CI.
     - the CI run's wall time
   * - R16
     - The noise bench's conversion phase hung on where the AZ-level search landed. At ss_cold with
       reltol=1e-4 the hold's high-pass corner reached 10 kHz and the estimate rose from 417 to 763 uV.
     - high
     - The AZ level is found by bisection on the corner itself, read from the ramp-to-AOUT gain at 1 kHz
       against 100 kHz, so it sits near 100 Hz. Both benches print it, and the noise estimate fails when it
       lies above 1 kHz.
     - noise and stability at every corner

A reading of the work orders for the model, the logic and the datasheet added the cases R17 and R18.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R17
     - Once the core is simulated from its layout, a circuit fault that patches only core.spice is not
       caught. A Cr unit removed from the schematic leaves four units in the extracted netlist, so the code
       does not move.
     - medium
     - The planted array fault changes the schematic and layout/caps.tcl alike (a C1 unit entered as a fifth
       Cr unit, drawn as designed) and rebuilds the layout with ``make layout`` before its run. LVS still
       matches, and on a copy the 500 mV conversion at tt read 328 (203 LSB off). The model's gain, read
       from the core's .ac, falls to about 0.6 code/mV with it.
     - the array fault in CI, failing function_tt
   * - R18
     - model_agreement can compare a number with itself. If the model's gain came from a core run that also
       converts, and that run were the transistor side, the row would read 0.0% at every corner and under
       every fault.
     - high
     - The model's gains come from a 10 kHz .ac of the core alone in the conversion phase (CIN and RAMP to
       AOUT) and from a clock-off run of the column side that reads the difference CIN carries onto C1.
       The transistors' gain comes from a separate whole-column conversion at 150 and 850 mV, with the codes
       read from the counter. The bench prints both gains beside the figure, and reads the model's gain
       between the same two column signals.
     - model at every corner

A reading of the drawn core, as a user and a layout reviewer would read it, added the cases R19 to R31.
R26 (the model's codes against the transistors') and R29 and R31 (the counter at transistor level) came
with the drawn pixel, colside and bias and the routed counter at transistor level.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R19
     - The counter's library did not build in a checkout whose path held capitals, nor under ``make -s``.
       ngspice lowercased the path of the mended shim given by ``set sourcepath``, so vlnggen took the
       shipped shim, and the check grepped compiler lines that ``make -s`` hides.
     - critical
     - The shim is given by a relative path, which holds no capital, and the recipe reads a marker that the
       mend exports from the built library with nm. The old absolute path in a folder with capitals now
       stops the build.
     - CI builds the library a second time under ``make -s`` from a copy in build/Mixed_Case
   * - R20
     - The INL on the extracted core was 4.70 LSB at ss_cold (1.25 at tt), from the difference that CIN
       carries onto C1. The row bound at tt alone, so nothing reported it.
     - high
     - CIN lagged the moving column by Ron C1, and Ron peaked near 47 kohm between 1.3 and 1.45 V at
       ss_cold, where the pfet of the column switch fades and the 0.84/2 nfet was too weak. The nfet is now
       2.5/1. Extracted INL 1.32 LSB at ss_cold, 0.91 at tt and 0.74 at ff_hot (design notes).
     - inl_every_corner, inl8 at every corner
   * - R21
     - At ss_cold the 990 mV code was 15.1 LSB off, with AOUT at 0.29 V and SUM 3.9 mV off VREF when COL_EN
       fell.
     - high
     - The ota was still slewing. Its DC range reaches 0.18 to 1.35 V at ss_cold, but its sources carry less
       than its tail, so only 2.5 uA pulled AOUT down. The ramp step now starts with the reset, so the ota
       swings by 0.74 V instead of 1.0 V. The ota's mirror is 4/2, which raised the phase margin at
       ss_cold from 62.0 to 67.4 deg. Variants with more source current than tail current cost noise or
       output range (design notes). Extracted 990 mV error 0.51 LSB at ss_cold, 0.59 at tt and 5.13 at
       ff_hot, where about 3 LSB is the drawn comparator's offset.
     - function_990mv and function_950mv at every corner, ota_stability
   * - R22
     - Ground bounce moves the code. 30 mV peak-to-peak at 100 MHz through 1 ohm on the core's own VSS,
       everything else on the bench ground, moved the 500 mV code by -3 to +3 LSB at ff_hot and its trip by
       -5.3 to +3.2 LSB. On the whole column's VSS the code moved by up to 5 LSB at tt. The VREF and VTRIP
       decoupling returned to the core's VSS while their sources, the ramp and the column sat on the bench
       ground.
     - high
     - The core's devices return to VSS_CORE, the column side and bias to VSS, and the reference decoupling
       and the array's dummy ring to VSS_REF, which carries no current and reaches no tap. The ota's output
       load, which had carried most of the bounce to AOUT, returns to VSS_REF too. Extracted, the code moves
       by at most 1 LSB at every corner and the trip by at most 0.66 LSB. The case on the whole column's VSS
       was not rerun.
     - ground at every corner (ground_30mv)
   * - R23
     - The pixel spread did not measure the pixels. It came from the clocked pass's preamp crossing, which
       the latch's kickback snaps to half clock periods, so four extracted samples read 0.005 LSB sigma
       while their clock-off trips differed by up to 0.28 LSB.
     - high
     - The spread comes from the two clock-off first passes (0.12 LSB sigma over four samples at tt).
     - a measurement test whose clocked crossings are snapped alike; dark, 30 samples
   * - R24
     - The drawn latch tripped 1.0 to 3.4 mV off AOUT (0.02 mV on the schematic). The clock riser ran on
       the INN side only (CLK to mid_n 0.116 fF against 0.021 fF to mid_p), and lat_n alone ran past the
       set inverter (0.201 fF).
     - medium
     - The latch is drawn as two mirror halves about one axis, with the clock entering on the axis, the set
       and spare inverters one on each side and the lanes crossing on the axis (design notes).
     - latch_offset in the core's configuration, within 0.5 mV at every corner on the extracted core
   * - R25
     - The latch input pair was mirrored side by side, the preamp's two load resistors sat side by side with
       centroids 16.3 um apart, and AOUT ran beside VTRIP, which every column shares, for 67 um (4.2 fF).
     - medium
     - The latch pair is a cross-quad, each preamp load is two halves placed A B B A, and a VSS track runs
       between AOUT and VTRIP.
     - DRC and LVS of the core, and latch_offset
   * - R26
     - No figure compared the model's codes with the transistors'. At the inl8 levels the model followed
       the transistors' INL within 0.9 LSB, but its codes sat 6 to 7 low at 50 mV, and the full-ramp INL
       rested on the sampling table extended beyond 15 to 920 mV.
     - medium
     - The model bench converts at four levels from 150 to 850 mV with the whole column extracted and
       compares each code with the model's at the same column signal. The sampling table spans the model's
       whole sweep, which starts at the lowest column signal the pixel gives, and a signal outside it stops
       the model. The codes first differed by 7 / 6 / 7 LSB at tt / ss_cold / ff_hot; R36 gives the cause
       and the repair.
     - model_codes at every corner
   * - R27
     - CI time. The ripple bench took about 20 minutes of one thread at ss_cold, the longest run of the
       sign-off, and the ground bench, inl8 at two more corners and three 990 mV conversions add about
       50 minutes of one thread.
     - critical
     - The ripple and ground benches run each conversion as a process of its own (measure.split), each
       calibrated on a quiet rail so that every conversion of a level sees one photocurrent. The split ripple
       bench gives the same codes and trips as the serial deck at tt.
     - CI wall and CPU time in each closing note
   * - R28
     - The 990 mV row could not read a high error, because the counter saturates at 1023 and the ideal
       code is 1022.
     - high
     - The error is read from the decision edge (preset plus counted edges, not capped), and the ramp and
       the first pass run to 1050 codes. Schematic-core runs at ss_cold read 1024 and 1025 while the ota
       was varied, codes that the saturated counter could not have given.
     - function_990mv at every corner
   * - R29
     - A row on the counter's bounce could pass with a broken counter or a stiff rail. Both conversions
       would use the same transistor counter, so one that miscounts or freezes reads a shift of 0, the
       30 mV of bounce was only stated, and whole codes hide shifts below a code.
     - high
     - The bounce bench fails unless the transistor counter's code equals the preset plus the clock edges
       counted up to DEC, and compares it with the same conversion done with the d_cosim counter on quiet
       rails. A pass of the counter alone, with the core's clock held, gives its own bounce on VDDA, which
       a project row holds at 30 mV or more at tt (37.5 mV). The preamp input at the deciding edge is
       printed beside each code. The code moves by 0 / 0 / 1 LSB at tt / ss_cold / ff_hot.
     - counter_bounce at every corner, counter_bounce_vdda_mv at tt
   * - R30
     - A shim check by symbols or by a run passes with the shipped shim, which exports the same symbols and
       showed no symptom in runs.
     - medium
     - The mend appends an exported constant, counter_shim_keeps_context, and the build fails unless nm
       finds it in the library.
     - CI's second build of the library
   * - R31
     - The kit's cell netlists give the counter no junction areas and no wire loads, and the flow places no
       decap cells, so the counter's switched charge and its bounce would be understated.
     - medium
     - ``make counter-spice`` takes the counter through the stock flow to its final GDS and extracts it flat
       in Magic, with the cells' junction areas and 660 fF of wire capacitance. The build fails on a device
       without junction areas, on fewer than 1450 transistors or 100 fF, and on a count or total width of
       any device model that differs from the kit's cell netlists for the flow's netlist. The rail model
       adds no decoupling beyond the capacitance that the netlists hold.
     - the bounce bench, on the netlist that CI builds before the sign-off

A fourth reading, of the whole column beside the routed counter at transistor level and of the plan for the
digital mode, added R32 to R37.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R32
     - The counter-bounce row was decided by numerics, and CI failed on a clean clone. One commit read 533
       against the reference's 531 in one run at tt and 531 in the next, with column signals of 500.16 and
       498.10 mV against 498.36 mV, sampled long before the counter switches, and two builds of the
       counter's netlist listed its capacitors on other nodes.
     - critical
     - The column drifted after each reset of the 10 fF photodiode at chgtol 1e-14 and reltol 1e-4, by up to
       5 mV with the time steps, and Magic listed the coupling capacitors in a hash order. The bounce deck now
       samples at a tenth of the sign-off's reltol and chgtol (its column signal moves by 0.03 mV with every
       tolerance ten times tighter), the netlist's capacitors are written sorted, and the row compares the two
       conversions' code errors, each against its own column signal.
     - counter_bounce at every corner; ``make bounce-convergence``; tests/test_counter_netlist.py and CI's
       second build of the counter's netlist
   * - R33
     - CI had no room for the next benches: 30.5 minutes on 8 cores and 162.6 CPU minutes, the bounce bench
       48 of them. An up/down counter with a sign bit maps to more cells, so each transistor clock costs more,
       and a 30-sample digital-mode row would add tens of CPU minutes if built like the dark bench.
     - high
     - The design notes keep a table of each bench's CPU time at each corner, measured from a sign-off run
       before anything was added and again on the last CI run. The bounce bench preloads 4 codes before the
       trip instead of 16 and settles 3 clocks instead of 6, and its counter-alone pass counts 5 edges, so the
       larger counter (1599 transistors against 1100) costs less than the old one did. The digital-mode
       mismatch samples are clock-off passes with no clocked window (about 4 s each).
     - CI wall and CPU time in each closing note; the CPU table in the design notes
   * - R34
     - Clearing DEC between the two conversions of the digital mode could freeze the main count: from COL_EN
       rising until the ramp is restored AOUT sits above VTRIP for every pixel, so a clear with the latch
       clocked then sets DEC at once, and a 100 mV pixel reads P - zero.
     - high
     - One clear pulse, after the ramp is restored and with CLK low at both its edges, three clocks before the
       main ramp as LOAD is before the zero ramp, clears the set-reset stage (through the core's LOAD pin) and
       the counter's done state (its clear input) without a new preset. The digital bench reads from its
       clock-off pass that AOUT stays below VTRIP from the clear to the main window, about 18 mV below at dark,
       500 mV and 990 mV at every corner, and refuses a conversion where it does not.
     - dds at every corner; dds_dark over 30 samples (AOUT margin at dark)
   * - R35
     - The digital mode cannot cancel the ratio C1/Cr, which a row at dark never sees, and the plan named a
       second MIM that the kit does not have.
     - medium
     - The digital-mode mismatch bench converts a second pixel near 500 mV in each sample and prints the
       column gain beside the dark offset, so the gain FPN is given in percent (0.043% sigma over 30 samples,
       about 0.2 LSB at 500 mV). The kit's MIM mismatch parameter on this machine predicts about 0.03% for two
       capacitors of four 11 um units, less than the review's estimate. The second MIM is
       sky130_fd_pr__cap_mim_m3_2, and the array is not redrawn in this work.
     - dds_dark over 30 samples (gain_code_per_mv of each sample)
   * - R36
     - The model's codes missed the transistors' by 6 to 7 LSB. The charge balance at the trip gave a ramp fall
       0.8% below CIN's change, where the core's .ac gains gave 0.06%.
     - medium
     - SUM is 2.1 mV lower when AZ falls at the top of the range than near dark, because the ota tracks a CIN
       that falls with the integrating pixel, and all three capacitors hold that error. A clock-off run of the
       extracted core alone, with CIN driven as the column drives it at two levels, reads the ramp's fall at
       the comparator's trip level against CIN's own change (benches/model/steps.sp). The model takes its
       signal gain and offset from it: ratio 0.9916 / 0.9893 / 0.9914 at tt / ss_cold / ff_hot, and codes
       within 1 / 1 / 2 LSB of the transistors'. With every tolerance ten times tighter ff_hot still reads
       2 LSB and 0.46%.
     - model_codes and model_agreement at every corner
   * - R37
     - The column offset had 12% margin on a 30-sample sigma (3.52 LSB against 4), and a sigma of 30 samples
       carries about 26% at 95% confidence.
     - medium
     - ``make offset-attribution`` runs 100 samples with the mismatch of every block and of each block alone,
       the others' switched off inside their own subcircuits so that each block keeps its own draw. 100
       samples give 2.28 LSB at tt. The ota and the preamp give about 1.7 and 1.6 LSB and the clocked latch
       about 0.5 LSB (0.9 LSB on the schematic at ff_hot), while the pixel, colside and bias give under
       0.1 LSB each (datasheet, Column offset by block). The ota and the preamp were not changed for it,
       because the digital mode removes their offset; the latch was resized for R39.
     - column_offset over 30 samples in CI; ``make offset-attribution`` outside CI
   * - R38
     - Dark pixel at 125 C: the select, gated at the reset level, left triode, so the leakage signal spread
       2.98 LSB sigma.
     - high
     - Follower 2/1 um and a select of two 4/0.5 halves. 0.38 LSB at ff_hot.
     - pixel_spread at every corner, 30 samples
   * - R39
     - Column offset 4.92 LSB at ff_hot: the latch's 1/0.15 cross-coupled nfets gave it 13 mV of offset at
       the preamp's 1.54 V output.
     - high
     - Cross-coupled nfets 2/0.3, tail 1/0.15: 4.9 mV; 2.43 LSB.
     - column_offset at every corner
