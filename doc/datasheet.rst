==================
OCAST datasheet
==================

1. Description
==============

OCAST is a first-order delta-sigma time-to-digital converter hard macro on
IHP SG13G2, built from sg13_lv devices at 1.2 V. It measures the skew
between two repeating 10 MHz edges, clk1 and clk2, over plus and minus
0.9 ns, and returns the number of ones in 64 clock periods on count[6:0].
One count is tau/32, about 31 ps. The macro draws about 110 uA from avdd
while converting and under 1 uA in power-down, so firmware can wake it,
read an IO or clock-tree skew and shut it off again.

Each clock passes a current-starved delay cell of about 1 ns and a
multiplexer, and the output bit selects which path is delayed. A NAND
phase-frequency detector turns the two path outputs into up and down
pulses. Each pulse switches an rppd resistor from avdd into the virtual
ground of its own integrator (the pseudo-differential resistor charge
pump), so the pulse current does not follow the integrator outputs. A
StrongARM comparator reads the two integrators once a clock and closes the
loop. A SystemVerilog controller sequences power-down, reset and counting.

2. Pins
=======

The macro pins are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - clk1
     - in
     - First edge, 10 MHz, 40 to 60 % duty. Also the controller clock.
   * - clk2
     - in
     - Second edge, same frequency.
   * - start
     - in
     - Conversion request, a level held until ready rises. Asynchronous.
   * - rst_n
     - in
     - Controller reset, active low.
   * - iref
     - in
     - 5 uA bias reference, sourced into the pin from avdd.
   * - count[6:0]
     - out
     - Ones in the last conversion, 0 to 64. Valid while ready is high.
   * - ready
     - out
     - Count valid. Falls after start falls.
   * - avdd, avss
     - supply
     - Analog supply, 1.08 to 1.32 V.
   * - dvdd, dvss
     - supply
     - Controller supply, the same range.

3. Operation
============

3.1 Conversion
--------------

A rising start passes two synchroniser stages on clk1. On the next falling
edge of clk1 the controller releases power-down, and both integrators stay
in reset for 16 clocks while the bias settles. In reset each op-amp runs as
a follower and its capacitor stores the op-amp's offset, so both outputs
leave reset at vcm. The reset ends on a falling edge. The controller then
counts dout on the next 64 rising edges of clk1, raises ready on the 64th
with count[6:0] valid, and on the following falling edge resets the
detector, idles both legs and powers the analog blocks down.

The timing of one conversion is given in the following table, in periods
of clk1 (100 ns at 10 MHz).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Interval
     - Clocks
     - Time at 10 MHz
   * - start rising to power-down release
     - 1.5 to 2.5
     - 150 to 250 ns
   * - power-down release to end of reset
     - 16
     - 1.6 us
   * - end of reset to ready
     - 63.5
     - 6.35 us
   * - start rising to ready
     - 81 to 82
     - 8.1 to 8.2 us
   * - start falling to ready falling
     - 2 to 3
     - 200 to 300 ns

Release to ready reads 7.96 us at tt, ss_cold and ff_hot on transistors
(wake bench, row wake_ready, CI run of 9148e9c), against 8.5 us.

3.2 Wake-up procedure
---------------------

Firmware reads one skew as follows.

1. Hold rst_n high, feed the 5 uA reference into iref and run both clocks.
2. Raise start.
3. Wait for ready to rise, 82 clocks at the most.
4. Read count[6:0].
5. Drop start.
6. Wait for ready to fall before raising start again.

Step 6 matters because ready falls two to three clk1 edges after start
falls. A start raised again within that time sees ready still high and
reads the old count, and a start that is low for less than one clock is
not seen at all. A start that falls before ready aborts the conversion and
powers the macro down.

4. Transfer function
====================

Skew is positive when clk1 leads clk2. With dout at 0 the up pulse lasts
tau plus the skew, and with dout at 1 the down pulse lasts tau minus the
skew. The loop balances the two charges, so the count is ideally

    count = 32 (1 + skew / tau)

where tau is the difference in path delay between the two multiplexer
states, about 0.97 ns at tt. The conversion starts from the threshold, and
a first-order loop of 64 clocks reset there counts exactly
floor(63x) + 1 with x = (1 + skew/tau)/2. Its error against the ideal
count therefore depends on where the loop ends, between -0.90 and +0.09
count at skew 0.8 tau and mirrored at -0.8 tau. The rest of the error is
the circuit's own share, which the model splits into its terms (section 6).
The figure shows the count error against skew from the model at each
corner, with the transistor conversions as markers. doc/plots.py drew it
from the conversions and the model_inl runs of the CI run of 9148e9c.

.. image:: count_skew.png

5. Electrical characteristics
=============================

Every figure in this section comes from the CI run of 9148e9c. The CI run
of cb53b51, with the detector's timing devices widened, read 0.827 uA in
power-down at ff_hot, 108.8 uA converting at tt and count errors within
0.99 count, and met the same rows. The core
(both integrators with their legs and reset switches, the divider and the
comparator) is simulated from its extracted layout, and the other blocks
from their schematics. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C, slow passives) and ff_hot (1.32 V, 85 C, fast passives).

.. list-table::
   :header-rows: 1
   :widths: 30 18 22 18 12

   * - Parameter
     - Condition
     - Value
     - Limit
     - Origin
   * - Count error, plus and minus 0.8 ns and zero
     - tt
     - +0.30, 0.00, -0.41 count
     - within 1.5
     - extracted
   * - Count error, plus and minus 0.8 ns and zero
     - ss_cold
     - +0.99, 0.00, -1.12 count
     - within 1.5
     - extracted
   * - Count error, plus and minus 0.8 ns and zero
     - ff_hot
     - +1.17, 0.00, -1.26 count
     - within 1.5
     - extracted
   * - Model count minus transistor count, five typical skews
     - tt
     - 0 at every skew
     - within 1
     - model, extracted
   * - Circuit share of the count error, plus and minus 0.8 ns
     - every corner
     - -0.195 to +0.260 count
     - within 0.6 (project)
     - model
   * - Analog supply current, converting
     - tt, 10 MHz, zero skew
     - 107.7 uA
     - at most 130 uA
     - extracted
   * - Analog supply current, power-down
     - ff_hot
     - 0.786 uA
     - at most 1 uA
     - extracted
   * - First conversion after release minus second
     - every corner
     - 0 count
     - within 1
     - extracted
   * - Op-amp phase margin with its integrator load
     - worst corner
     - 67.8 degrees (ff_hot)
     - at least 50
     - extracted
   * - Counts with the clocks exchanged, summed
     - tt, 0.4 ns
     - 64
     - 63 to 65
     - extracted

The figure shows the avdd current of one conversion at tt and zero skew,
averaged over each clock, through power-down, reset and counting
(doc/plots.py, CI run of 9148e9c, extracted core).

.. image:: supply_current.png

6. Model
========

python/model.py runs the loop clock by clock, from the 16-clock reset
through the 64 counted clocks, so the loop's end state is carried exactly.
Each clock's pulse widths follow from the two paths' tau and direct skew
and the detector's overlap on each side. Each leg's charge is read from a
table against pulse width, which holds the virtual-ground bump and the
leg's curvature. The integrator outputs fall by that charge over the
integrating capacitance, with the finite op-amp gain and a leak, and the
comparator decides on their difference with its offset and the smallest
overdrive that it decides inside the strobe one-shot. Every parameter
comes from a short block simulation at the same corner (path, overlap,
leg, opamp_gain, comparator and noise benches), on the same cells and
extractions as the transistor benches. Nothing is fitted to a transistor
conversion.

The conversion bench runs the model beside every transistor conversion and
prints the model's count, its gap to the transistors, and each circuit
term's share of the count error. A share is the model's mean count over
one code width of skew with every term, less the same mean without that
term, so it is a continuous figure. The shares at plus 0.8 ns are listed
in the following table, in counts (CI run of 9148e9c, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term at +0.8 ns
     - tt
     - ss_cold
     - ff_hot
   * - Path tau, tau1 against tau2
     - 0.000
     - +0.005
     - +0.015
   * - Direct skew between the paths
     - -0.010
     - -0.010
     - -0.005
   * - Detector overlap, up against down
     - +0.035
     - +0.045
     - +0.025
   * - Leg curvature and virtual-ground bump
     - -0.075
     - -0.050
     - -0.230
   * - Integrator leak and rest current
     - 0.000
     - +0.005
     - 0.000
   * - Comparator offset
     - -0.005
     - -0.005
     - -0.005
   * - Comparator dead band
     - 0.000
     - +0.005
     - 0.000
   * - Finite op-amp gain, leg mismatch
     - 0.000
     - 0.000
     - 0.000
   * - Circuit share, all terms together
     - -0.045
     - -0.010
     - -0.195
   * - End state of the loop at this skew
     - -0.342
     - +0.007
     - -0.190
   * - Model count, transistor count
     - 58, 58
     - 58, 57
     - 59, 58

At the five typical skews the model counts 6, 19, 32, 45 and 58, as the
transistors do, and the circuit share stays within 0.26 count at plus and
minus 0.8 ns at every corner against the project's 0.6 count bound. With
the redrawn comparator its offset share is 0.005 count at every corner,
against 0.085 to 0.125 count on the drawing before. At ss_cold and
+0.8 ns the ideal count is 58.12, just above a transition, and the model
counts 58 where the transistors count 57, an error of -1.12. At ff_hot and
+0.8 ns the model counts 59 and the transistors 58, an error of -1.26.
There the integrators take about 4 % more down charge for each up charge
than the block simulations give, worth about -0.2 count, which the model
does not yet carry (see the end of this section). At -0.8 ns the model
counts one less than the transistors at ss_cold and ff_hot (6 against 7
and 5 against 6).

The model's INL over plus and minus 0.9 ns, taken at the code transitions
against the line through the first and last, is 0.083, 0.063 and 0.154
count at tt, ss_cold and ff_hot against the 0.5 count stretch bound
(model_inl bench, CI run of 9148e9c). Its count at
zero skew is 32 at every corner. The figure shows the INL at each code.

.. image:: model_inl.png

Integrator noise is estimated from .noise of one integrator between pulses
(noise bench), since ngspice's devices are silent in transient and it has
no periodic noise analysis. The noise at one comparator input, integrated
from 10 kHz to 1 GHz, reads 180, 146 and 215 uV rms at tt, ss_cold and
ff_hot. Taken as independent on both inputs and referred through the leg's
step, this is an input noise of about 105, 115 and 92 ps rms on each decision
(CI run of 9148e9c), or 0.05 to 0.06 count on the conversion's end state.
The estimate does not cancel vcm's share, which is common to both inputs.

The model does not yet carry three effects seen in block simulations: the
tau of each path follows its select pattern, the comparator reads the
integrators through its sense networks before they have fully settled, and
each dout edge leaves about 0.2 mV on the sense inputs. Together they are
estimated at up to 0.2 count, and they are the likely cause of the model's
one-count gaps at ss_cold and ff_hot.

7. Zero-skew offset
===================

The zero-skew offset is the skew at which the integrators' net charge over
16 clocks is zero, with the bit alternating. The limit is 50 ps on
\|mean\| + 3 sigma over 20 fixed-seed mismatch samples, at every corner. The
macro has no trim. The following table gives the offset bench's figures
from the CI run of cb53b51 (extracted core, seeds 1 to 20).

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 22 32

   * - Corner
     - Mean
     - Sigma
     - \|mean\| + 3 sigma
     - Status
   * - tt
     - -2.1 ps
     - 12.6 ps
     - 39.8 ps
     - met
   * - ss_cold
     - -3.1 ps
     - 16.4 ps
     - 52.2 ps
     - fails, pending
   * - ff_hot
     - +7.5 ps
     - 35.6 ps
     - 114.3 ps
     - fails, pending; 19 samples, sample 17 stopped

At ss_cold 40 samples read 46.4 ps, and seeds 21 to 40 alone 44.4 ps
(sweeps/results.md). At ff_hot the samples spread from -59.6 to +94.5 ps,
and the detector before the change of doc/failures.rst 1.22 gave the same
spread on the seeds run beside it. The cause of the ff_hot spread is not
found, and the bench's tolerance has not been shown converged there. At
ss_cold the op-amps, the multiplexers and the detector each give 6 to
10 ps of sigma (schematics, one block's mismatch at a time).

8. Layout
=========

The core is drawn in Magic from the kit's device generators and measures
66,014 um2 on its extracted layout (CI run of 9148e9c). Its eight leaves are
clean in DRC and LVS, and the core is clean as a whole. The following table
gives each leaf's area and the figures of its own rows, all from the
extracted layout in the same run.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Leaf
     - Area (um2)
     - Layout figure (extracted)
   * - ocast_opamp, two placed
     - 2,578
     - DC gain 73.1 dB at ff_hot, worst
   * - ocast_comparator
     - 2,472
     - offset +0.019, +0.013 and +0.023 mV and decision 13.9, 16.0 and
       17.2 ns at tt, ss_cold and ff_hot
   * - ocast_sense, two placed
     - 1,495
     - time constant 16.6 to 24.1 ns
   * - ocast_capacitors
     - 12,285
     - pair ratio 1.0002 at every corner
   * - ocast_reset, two placed
     - 2,251
     - break before join 2.5 ns at ff_hot, worst
   * - ocast_leg, two placed
     - 2,051
     - residual charge -0.70 fC at ff_hot, worst
   * - ocast_vcm
     - 2,927
     - divider ratio 0.2843 to 0.2847
   * - ocast_timer
     - 2,072
     - window 518 to 781 ns

The comparator's input pair stands in common-centroid order and its two
halves, latch included, are mirror images about one axis. Both op-amps,
both legs and both reset leaves are one drawing each, placed mirrored about
the core's axis, and the two integrating capacitors stand side by side in
common-centroid order. The macro extracts as 469 PSP devices through
ocast_analog, bench fixtures left out (conversion bench, CI run of
9148e9c).

.. image:: ocast_core.png

9. Controller
=============

The controller is verified in Icarus by a self-checking bench against a
reference model written apart from the RTL. It covers every count from 0
to 64, fixed and seeded dout patterns, an abort after every clock, start
held through ready, restarts before ready falls and rst_n at 28 points,
and reads 0 mismatches over 44,292 compared clock edges in 256 cases. A
reset test starts three controllers from unknown state and finds no
unknown output after reset (logic and logic_reset benches, CI run of
9148e9c). Two behaviours are worth noting
for firmware. A start pulse that spans exactly one rising edge of clk1
releases power-down for one clock and powers down again. A pulse on rst_n
while start is held starts a new conversion.

The stock OpenROAD flow places and routes the controller at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners with a 5 %
derate. The results are listed in the following table (flow bench, CI run
of 9148e9c).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Routing, antenna and DRC violations
     - 0
     - 0
   * - Worst setup slack, 100 ns clock
     - 8.620 ns (slow)
     - at least 0
   * - Worst hold slack
     - 0.111 ns (fast)
     - at least 0

The violation count leaves out the KLayout deck's 15 density and coverage
rules, which apply to a whole chip and are met at chip assembly. The flow
script prints this exclusion on every run.

10. Known limits
================

The delay cells' tau follows the clock duty, because each edge kicks the
starving device's bias and the bias recovers over about 100 ns. With clk1
at 40 % and clk2 at 60 % duty the two paths' tau differ by 34 to 54 ps at
the three corners, which offsets the count by 16 times that gap over tau.
The first count after release then errs by -1.65 count at ff_hot (wake
bench, CI run of 9148e9c), against 1.5. This row stands unmet in the
pending list until the delay cell is redesigned.

The zero-skew offset misses its 50 ps at ss_cold by 2.2 ps on the seeds
that CI runs, and at ff_hot by far (section 7). Both stand unmet in the
pending list.
