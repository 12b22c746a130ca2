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
(wake bench, row wake_ready, CI run of 1498c47), against 8.5 us.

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

5. Electrical characteristics
=============================

The figures below come from the sign-off runs named in each row. The core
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
     - +0.32, 0.00, -0.42 count
     - within 1.5
     - extracted
   * - Count error, plus and minus 0.8 ns and zero
     - ss_cold
     - +0.92, 0.00, -1.07 count
     - within 1.5
     - extracted
   * - Count error, plus and minus 0.8 ns and zero
     - ff_hot
     - +0.21, 0.00, -1.31 count
     - within 1.5
     - extracted
   * - Analog supply current, converting
     - tt, 10 MHz
     - 111.5 uA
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
     - 65.3 degrees (ff_hot)
     - at least 50
     - extracted
   * - Counts with the clocks exchanged, summed
     - tt, 0.4 ns
     - 64
     - 63 to 65
     - extracted

6. Model
========

python/model.py models the loop clock by clock from the two paths' tau,
the detector's overlap on each side, each leg's charge against pulse
width, the op-amp's gain, the integrator's leak and the comparator's offset
and dead band. Each parameter comes from a short block simulation at the
same corner, on the same cells and extractions as the transistor benches.
Integrator noise from .noise is printed apart as an estimate, since
ngspice's devices are silent in transient.

7. Zero-skew offset
===================

The zero-skew offset is the skew at which the integrators' net charge over
16 clocks is zero, with the bit alternating. Over 20 fixed-seed mismatch
samples at tt it reads a mean of -2.1 ps and a sigma of 14.9 ps, so
|mean| + 3 sigma is 46.8 ps against the 50 ps limit (offset bench, CI run of
1498c47, extracted core). The samples lie between -29.3 and +19.2 ps. The
macro has no trim.

8. Layout
=========

The core is drawn in Magic from the kit's device generators and measures
137,065 um2. Its eight leaves are clean in DRC and LVS, and the core is
clean as a whole. The two integrating capacitors stand side by side in
common-centroid order, both legs are drawn alike, and the op-amps and the
comparator inputs are mirrored about the core's axis.

.. image:: ocast_core.png

9. Known limits
===============

The delay cells' tau follows the clock duty, because each edge kicks the
starving device's bias and the bias recovers over about 100 ns. With clk1
at 40 % and clk2 at 60 % duty the two paths' tau differ by 34 to 54 ps at
the three corners, which offsets the count by 16 times that gap over tau.
The first count after release then errs by -1.68 count at ff_hot (wake
bench, CI run of 1498c47), against 1.5. This row stands unmet in the
pending list until the delay cell is redesigned.
