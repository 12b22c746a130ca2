=====================
OCAST design review
=====================

1. Findings
===========

The plan was read against the OCAST specification before any block was
designed, by working concrete cases through it at the worst corner. The
findings below each have a failing case, a fix in the design, and the bench
or run that shows the fix. Severity is serious where a binding row fails and
moderate where a row passes only by chance or by leaving a quantity
unmeasured.

The following table lists the findings of the first round.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An 85 kOhm rppd leg swung to avdd and back dumps 6.6 to 7.4 fC of
       its own capacitance into the integrator every pulse, so the common
       mode falls up to 298 mV and the op-amp outputs reach 0.09 V.
     - Serious
     - Each leg runs drive, dump (far end on vcm for about 1 ns) and rest,
       with no overlap, in ocast_leg.
     - leg bench (intercept_fc); conversion bench prints out_min_v
   * - R2
     - The leg is a distributed RC line of about 1.3 ns. Pulses of 0.1 to
       0.2 ns lose 60 to 130 ps of charge, and the count at +0.8 ns falls
       to 56 against 57.6.
     - Serious
     - The dump phase makes the charge (avdd - vcm)T/R by linearity, and
       the leg is netlisted as eight series segments.
     - leg bench over 0.1 to 2.5 ns (worst_residual_fc); conversions at
       plus and minus 0.8 ns
   * - R3
     - Clamping iref to avss keeps a 5 uA source fed from avdd running in
       power-down.
     - Serious
     - A series switch opens the iref pin and a PMOS pulls it to avdd.
       Every bench feeds iref from a PMOS source on avdd.
     - powerdown bench at ff_hot; wake bench at every corner
   * - R4
     - With a fixed starving current tau is nearly proportional to avdd,
       0.90 ns at 1.08 V, and +0.9 ns saturates the loop.
     - Serious
     - Part of the starving current comes from an rppd resistor to avdd.
     - path bench at 1.08 V and 1.32 V; recorded conversions at plus and
       minus 0.9 ns (not yet run, listed as pending)
   * - R5
     - A 1.5 mV comparator sigma and op-amp offsets left on the outputs
       shift the count by more than 1.5 at 0.8 ns in 2 to 8 % of parts.
     - Serious
     - The integrator reset stores each op-amp's offset on its capacitor,
       and the comparator input pair is sized for 0.7 mV sigma.
     - comparator bench over 20 seeds (run while designing, sigma 0.41 mV
       at tt, not in CI); recorded mismatch conversions at plus and minus
       0.8 ns (not yet run, listed as pending)
   * - R6
     - Entering power-down just after a rising clk1 edge can leave the up
       flip-flop set and a leg on avdd.
     - Moderate
     - Power-down resets the detector and is asserted and released on
       falling edges of clk1.
     - powerdown bench prints both far-end voltages
   * - R7
     - A short start pulse is missed, and ready stays high with the old
       count after a new start.
     - Moderate
     - Start and ready form a four-phase handshake with abort.
     - controller bench (not yet built, listed as pending); wake bench
       runs the handshake twice
   * - R8
     - A near-minimum restoring inverter adds about 10 ps of offset sigma,
       and |mean| + 3 sigma over 20 samples exceeds 50 ps in about one seed
       set in six.
     - Moderate
     - Separate budget lines, a node capacitor, a restoring inverter sized
       for about 2 mV and a starving device with its own mirror.
     - offset row over 20 samples (run, unmet at tt and listed as
       pending); path bench over 20 seeds (not yet run, listed as pending)
   * - R9
     - About 60 conversion-equivalents of 4 to 8 minutes run past the CI
       budget.
     - Moderate
     - The offset deck leaves out the controller, one conversion is timed
       before the benches are set, and long benches carry their minutes.
     - whole CI run on a clean clone, time read from its log. One
       conversion takes about 13 minutes on one core, against the plan's
       4 minutes, and stays listed as pending

2. Second round
===============

A second reading of the plan and the specification found two more cases.
They are listed below with their outcome in this design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Power-down is released as clk1 falls while clk2, at 60 % duty, is
       still high. The opening input gate sends a rising edge down the clk2
       path, the detector sets down, and the loop can stay at count 0.
       Benches with equal duty cannot see it.
     - Serious
     - The detector is held in reset until the integrator reset ends, and
       released only while both path outputs are low (a latch in
       ocast_pfd set by hold and cleared by NOR(hold, a, b)).
     - wake bench with clk1 at 40 % and clk2 at 60 % duty; project row
       wake_count on the first conversion's count error
   * - R11
     - In reset the op-amp is a follower driving the full 4 pF to vcm,
       where the integrating state sees about 0.5 pF, so a margin measured
       only while integrating hides about 35 degrees in every wake-up.
     - Serious
     - The op-amp is compensated for the reset load, and the opamp_loop
       bench runs both states on the real ocast_vcm.
     - opamp_loop prints the lower phase margin of the two states
