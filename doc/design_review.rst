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
     - logic bench (held start, an abort after every clock, early
       restart); wake bench runs the handshake twice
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

3. Third round
==============

The landed circuit was simulated whole, and the plan for the drawn core was
read again. Each case below failed in a run of the landed design or in the
plan, and is listed with its outcome. Figures marked extracted come from
benches on the drawn leaves, the others from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - One conversion took 11 minutes on one core (66,288 time points),
       and a 0.2 ns step cap hid a detector flip-flop that set without an
       input edge.
     - Serious
     - The replica pair is gone and tau comes from the macro's own paths.
       ngspice cuts trtol to 1 whenever an XSPICE device is present, and
       the trapezoidal rule then rang on the latches between edges; the
       flip was numerical, since the detector is fully static. The deck
       first ran gear with trtol 0.5 and a 1 ns cap, and now runs the
       trapezoidal rule at reltol 1e-4 with trtol 15 (set xtrtol). A 2 us
       cut took 171 s at trtol 7 against 237 s for the gear settings
       (doc/failures.rst 2.17), and whole conversions at trtol 15 took
       0.80 times as long as at trtol 7 side by side (2.18). A 5 ns cap
       lost two counts at -0.8 ns and stays out (2.19).
     - conversion bench; conversion_time stays pending
   * - R13
     - The replica read tau 3 % under the path bench, worth 0.4 count at
       0.8 ns, and the count depended on the simulator's tolerance.
     - Serious
     - Tau is read from the counted clocks' own path edges. The gap was
       the path bench's heavier load on the delayed node. The path cells
       in the conversions read tau within 0.5 % of the path bench at tt,
       ss_cold and ff_hot. The conversion now runs at the path bench's
       reltol 1e-4, with trtol 15. At tt the drawn core
       counted 6 and 58 at minus and plus 0.8 ns both there and at
       reltol 1e-5 with trtol 7 (sweeps/results.md).
     - conversion bench; path bench; `make sweep-tolerance` records
       plus and minus 0.8 ns at the CI settings and at reltol 1e-5
   * - R14
     - The offset bench ended reset 555 ns after the supply ramp, with vcm
       and the outputs still moving.
     - Serious
     - The bench releases power-down on a falling clk1 edge at 260 ns and
       ends the reset 16 clocks later, at 1860 ns, as the controller does.
     - offset row
   * - R15
     - Two mismatch samples lost most of the up side's response.
     - Serious
     - No circuit fault was found. At reltol 1e-3 the trapezoidal rule
       rang on the leg's far end and moved charge that the circuit does
       not move. The offset bench runs the trapezoidal rule at reltol 1e-4
       with a 1 ns cap, and both samples then respond normally.
     - offset row over 20 samples
   * - R16
     - After power-down release vcm was pulled about by the plates, and at
       ss_cold the followers settled only near 1.4 us against a 1.6 us
       reset.
     - Serious
     - A faster op-amp bias, a shorter output device and a start-up timer
       leaf (ocast_timer) that joins each plate to its own output while
       the followers swing (failures 1.14).
     - startup bench; project row startup_settle, at most 1.0 us
   * - R17
     - The leg's far end rose 0.2 V above avdd and fell 165 mV below vcm,
       and its residual charge depended on two effects cancelling.
     - Moderate
     - The leg bench prints the residual per pulse at every corner over
       20 seeds. On the drawn leg it is at most 0.50 fC, and the far end
       rises 66 to 109 mV above avdd (failures 1.16 and 1.17).
     - project rows leg_residual and leg_pulse_min; ocast_leg.toml
   * - R18
     - opamp_pm was 52.2 degrees at ff_hot, the count at +0.8 ns read low
       at every corner, and opamp_loop loaded the op-amp with copies.
     - Moderate
     - A 35 kOhm nulling resistor and 0.7 pF (failures 1.15). opamp_loop
       loads the op-amp with the core's own leaves. The +0.8 ns error is
       mostly the count's truncation, which reads on average half the
       ideal count's fraction low, with a fine error near 0.2 count. It
       was not reduced. On the drawn core a further count remains at
       +0.8 ns at ss_cold and ff_hot (-1.04 and -1.27 in the CI run of
       5d147b7), which doc/datasheet.rst section 6 takes apart by term.
     - opamp_pm on the extraction at every corner; count_corners
   * - R19
     - Accuracy and speed pulled apart: the eased tolerance alone took
       1.4 % off tau.
     - Serious
     - Accuracy first, as in R13, and speed as far as it then went.
     - R12 and R13
   * - R20
     - The plan's leaves left 66 core devices in unlisted parents, the
       kit's cparasitic is an ideal element to LVS, and Magic writes rppd
       without EXTBlock.
     - Serious
     - Every core device sits in one of eight drawn leaves, and the
       parents hold wiring only. layout/core_netlist.py writes the core
       netlist without wire loads for the whole-core check, and
       layout/extblock.py adds layer 111/0 to each built GDS.
     - a configuration of kind analog for each leaf and for the core
   * - R21
     - A faithful model follows a slipped block, so model_agreement does
       not move under a fault.
     - Serious
     - The model's own count at zero skew, from block simulations alone,
       is held to 32 within one count (project row model_zero on the
       model_inl bench). The slip is planted in ocast_pfd, which is
       simulated from its schematic.
     - fault pfd_up_stage on row model_zero
   * - R22
     - A crossing added as a corner of signoff/ocast.toml would run every
       row there.
     - Moderate
     - The crossings stand in sweeps/crossings.toml, which is not a
       sign-off configuration, and sweeps/record.py runs them outside CI.
     - `make sweep-crossings`, `make sweep-corners`

4. Fourth round
===============

The drawn core was simulated again side by side with the first landed deck,
the comparator was read on its extraction at several overdrives, and an
ideal 64-clock loop was run in a few lines of Python. The plan for the
model, the controller and the datasheet was then read against the
specification and signoff's rules. Each case is listed with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The drawn conversion took 834 s against 801 s for the first landed
       deck, and the model's five typical conversions would have added
       five more runs.
     - Serious
     - The conversion bench is a command that runs the transistor
       conversion and, on a second core beside it, the model's block
       simulations at the same corner. model_agreement reads
       conversion.count_gap. Run side by side on one machine, the landed
       deck and the command's deck each took about 25 minutes for one
       conversion at tt, so the conversion itself is no faster.
     - whole CI run; conversion_time stays pending
   * - R24
     - The count error at plus and minus 0.8 ns is mostly the loop's end
       state, and the rest was not explained.
     - Serious
     - python/model.py runs the loop clock by clock from the reset, so the
       end state is exact, and the conversion bench prints each circuit
       term's share and the end state's at every corner.
     - conversion bench (end_state, share_*, circuit_share)
   * - R25
     - Tau rests on the bias kick, so it follows the clock duty, and
       wake_count reads -1.65 at ff_hot (CI run of 5d147b7).
     - Serious
     - Open. The balanced cell with a driven dummy comes after the
       specification stands.
     - wake_count, pending
   * - R26
     - The comparator's extraction needs up to 19.1 ns for a 2 mV
       decision against a one-shot of about 21 ns at ff_hot, and a held
       decision acts as hysteresis.
     - Moderate
     - The comparator bench drives its strobe through the real one-shot
       and its inputs through the sense networks, and prints the offset
       and the smallest overdrive decided inside the one-shot. It decides
       0.055 mV or less at tt, ss_cold and ff_hot, and the model reads both
       figures. Neither term reaches 0.2 count, so the circuit is unchanged.
     - comparator bench; the model's offset and overdrive shares
   * - R27
     - The layout scripts are a general placer and router, and the
       comparator's extraction carries an offset its schematic does not.
     - Moderate
     - Each leaf's script in layout/cells/ places its devices and draws its
       wires at coordinates it states, and layout/lib.tcl keeps only
       device, via, wire, pin and label helpers. The comparator's halves are
       mirror images wired alike, and the core measures 66,014 um2
       against 137,065 (CI run of 9148e9c).
     - DRC and LVS of every leaf and of the core; comparator_offset; the
       extracted rows
   * - R28
     - A fault aimed at model_agreement would rerun conversions at every
       corner.
     - Moderate
     - The model's fault sits on model_zero, on the short model_inl bench.
     - fault pfd_up_stage
   * - R29
     - A default skew in a command's deck wins over the header, and the
       pins' skew check would not see it.
     - Serious
     - conversion.sp sets no skew, python/bench.py links the controller
       into the run folder, and measure.py fails when the pin skew differs
       from SIGNOFF_SKEW by more than 5 ps.
     - tests/test_measure.py (skews given 6 ps off and of the wrong sign)
   * - R30
     - A circuit share of 0.8 count at plus 0.8 ns fails count_corners for
       some tau.
     - Serious
     - Project row circuit_share, at most 0.6 count at plus and minus
       0.8 ns at every corner, read from the model's mean count over one
       code width of skew.
     - row circuit_share
   * - R31
     - Raw counts against an end-point line read up to 0.6 count for a
       perfect loop.
     - Serious
     - model.inl finds each code transition by bisection and takes the
       deviations from the line through the first and last.
     - tests/test_model.py (ideal loop under 0.02, a known leak against
       an independent recurrence); model_inl bench
   * - R32
     - Firmware that raises start again before ready falls reads the old
       count.
     - Serious
     - The datasheet's procedure waits for ready to fall, and gives start
       to ready as synchroniser clocks plus 79.5 clocks.
     - logic bench (restarts before ready falls); doc/datasheet.rst
   * - R33
     - Marking wake_count out of reach would let an unmet row stand at a
       release.
     - Serious
     - It stays pending as unmet, without out_of_reach.
     - signoff/pending

5. Fifth round
==============

The drawing was read against the cost of the benches that hold the core,
the comparator's extracted offset and the line budget of the layout
scripts. The following table lists the findings of this round that the
redraw of the core covers. R25, R34, R36 to R38, R40 and R41 concern the
delay cell and the cost of CI and stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - The comparator's extraction trips at +0.51, +0.30 and +0.76 mV at
       tt, ss_cold and ff_hot, the largest circuit term in the model.
     - Serious
     - The input pair in common-centroid order and the two halves, latch
       included, mirrored about one axis, each pair of mirrored tracks
       between static neighbours. The comparator bench reads +0.019, +0.013 and +0.023 mV at
       tt, ss_cold and ff_hot (CI run of 9148e9c, extracted), and the model's
       offset share at tt and +0.8 ns falls from -0.105 to -0.005 count
       (signoff sim of the conversion, both drawings side by side). It
       reads -0.005 count at every corner in the same CI run.
     - project row comparator_offset, within 0.1 mV at every corner
   * - R39
     - Each gate finger extracts as a PSP device, 531 through ocast_analog.
     - Serious
     - The comparator's pair devices at two fingers of 8 um, the op-amp's
       input pair and output device at two fingers, the output sink kept
       at four. The macro extracts as 469 PSP devices (conversion bench,
       CI run of 9148e9c).
     - conversion bench (psp_devices); tests/test_blocks.py
   * - R42
     - The drawing of doc/failures.rst 1.19 stopped offset sample 1 at
       4.18 us with a time step too small at iref.
     - Serious
     - That drawing was not kept, so the stop could not be run again. On
       the redraw all 20 samples at tt ran to their end before it was
       taken (signoff sim at tt, mean -1.9 ps, sigma 13.6 ps, 3 sigma
       bound -42.8 ps), and CI runs them again. The stop under the 5 ns
       cap stays open with the cap. The CI run of 7df0bd7 on the redraw
       stopped the conversion at tt and zero skew and the wake bench at
       ff_hot where the comparator's output latch flipped inside a long
       step at trtol 15. The benches with the controller now run at
       trtol 7, which ran both through (doc/failures.rst 2.20), as it
       ran every conversion, wake, swap and power-down run of the CI run
       of 9148e9c.
     - offset row over 20 samples, count and wake rows at every corner
   * - R43
     - comparator_decision read 19.1 to 19.3 ns at ff_hot against 20 ns.
     - Moderate
     - The row's bound is 18.5 ns, and the fingers were chosen on the
       schematic before drawing. The redraw decides in 13.9, 16.0 and 17.2 ns at tt,
       ss_cold and ff_hot (CI run of 9148e9c, extracted).
     - comparator_decision, at most 18.5 ns at every corner
   * - R44
     - The layout line budget counted the Python steps.
     - Moderate
     - The 1,000-line bound counts the Tcl scripts, which hold
       990 lines (layout/*.tcl and layout/cells/*.tcl).
     - wc -l of the Tcl scripts


6. Sixth round
==============

The offset row was run at every corner, since it names none. The following
table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R45
     - The offset reads 55.1 ps at ss_cold and 114 ps at ff_hot.
     - Moderate
     - Wider detector timing devices, 52.2 ps at ss_cold. Three attempts
       in doc/failures.rst 1.22.
     - offset row at every corner, pending at ss_cold
   * - R46
     - At ff_hot the dump NAND fired at each leading edge. The offset read
       114 ps.
     - Serious
     - pulseb closes the NAND, and the op-amp's fold sinks are four times
       larger. 29.8 ps (doc/failures.rst 1.23).
     - leg_pair_offset, offset at ff_hot
