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
       under 0.2 V (56 mV at tt).
     - convert and gain5 at ss_cold; dark with resets inside the run; the pixel testbench prints the column
       reset level (1.60 V at ss_cold)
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
     - The AZ pin is held at the lowest DC level at which the gate holds AOUT within 30 mV of SUM. The
       operating point is printed and checked near VTRIP. The column switches' noise is replaced by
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
