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
(wake bench, row wake_ready, CI run of f7adf72), against 8.5 us.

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
from the conversions and the model_inl runs of the CI run of f7adf72.

.. image:: count_skew.png

5. Electrical characteristics
=============================

Every figure in this section comes from the CI run of f7adf72. The core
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
     - +0.31, 0.00, -0.42 count
     - within 1.5
     - extracted
   * - Count error, plus and minus 0.8 ns and zero
     - ss_cold
     - +0.98, 0.00, -0.14 count
     - within 1.5
     - extracted
   * - Count error, plus and minus 0.8 ns and zero
     - ff_hot
     - +0.17, 0.00, -0.26 count
     - within 1.5
     - extracted
   * - Model count minus transistor count, five typical skews
     - tt
     - 0 at every skew
     - within 1
     - model, extracted
   * - Circuit share of the count error, plus and minus 0.8 ns
     - every corner
     - 0.000 to +0.035 count
     - within 0.6 (project)
     - model
   * - Analog supply current, converting
     - tt, 10 MHz, zero skew
     - 113.2 uA
     - at most 130 uA
     - extracted
   * - Analog supply current, power-down
     - ff_hot
     - 0.846 uA
     - at most 1 uA
     - extracted
   * - First conversion after release minus second
     - every corner
     - 0 count
     - within 1
     - extracted
   * - Op-amp phase margin with its integrator load
     - worst corner
     - 69.9 degrees (ff_hot)
     - at least 50
     - extracted
   * - Counts with the clocks exchanged, summed
     - tt, 0.4 ns
     - 64
     - 63 to 65
     - extracted

The figure shows the avdd current of one conversion at tt and zero skew,
averaged over each clock, through power-down, reset and counting
(doc/plots.py, CI run of f7adf72, extracted core).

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
in the following table, in counts (CI run of f7adf72, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term at +0.8 ns
     - tt
     - ss_cold
     - ff_hot
   * - Path tau, tau1 against tau2
     - 0.000
     - 0.000
     - +0.015
   * - Direct skew between the paths
     - -0.010
     - -0.010
     - +0.005
   * - Detector overlap, up against down
     - +0.020
     - +0.035
     - +0.020
   * - Leg curvature and virtual-ground bump
     - 0.000
     - -0.025
     - 0.000
   * - Integrator leak and rest current
     - +0.005
     - +0.005
     - +0.005
   * - Comparator offset
     - -0.005
     - -0.005
     - 0.000
   * - Comparator dead band
     - 0.000
     - +0.005
     - +0.005
   * - Finite op-amp gain, leg mismatch
     - 0.000
     - 0.000
     - 0.000
   * - Circuit share, all terms together
     - +0.015
     - 0.000
     - +0.030
   * - End state of the loop at this skew
     - -0.332
     - -0.003
     - -0.173
   * - Model count, transistor count
     - 58, 58
     - 58, 58
     - 59, 59

At the five typical skews the model counts 6, 19, 32, 45 and 58, as the
transistors do, and the circuit share stays within 0.035 count at plus and
minus 0.8 ns at every corner against the project's 0.6 count bound. At
ss_cold and -0.8 ns the ideal count is 6.02, just above a transition, and
the model counts 6 where the transistors count 7, an error of +0.98. Before
the leg's dump NAND was closed at the leading edge (doc/failures.rst 1.23)
the leg curvature share read -0.23 count at ff_hot and +0.8 ns, and that
conversion erred by -1.26 count.

The model's INL over plus and minus 0.9 ns, taken at the code transitions
against the line through the first and last, is 0.036, 0.048 and 0.026
count at tt, ss_cold and ff_hot against the 0.5 count stretch bound
(model_inl bench, CI run of f7adf72). Its count at
zero skew is 32 at every corner. The figure shows the INL at each code.

.. image:: model_inl.png

Integrator noise is estimated from .noise of one integrator between pulses
(noise bench), since ngspice's devices are silent in transient and it has
no periodic noise analysis. The noise at one comparator input, integrated
from 10 kHz to 1 GHz, reads 190, 159 and 223 uV rms at tt, ss_cold and
ff_hot. Taken as independent on both inputs and referred through the leg's
step, this is an input noise of about 112, 126 and 95 ps rms on each decision
(CI run of f7adf72), or 0.05 to 0.06 count on the conversion's end state.
The estimate does not cancel vcm's share, which is common to both inputs.

The model does not yet carry three effects seen in block simulations: the
tau of each path follows its select pattern, the comparator reads the
integrators through its sense networks before they have fully settled, and
each dout edge leaves about 0.2 mV on the sense inputs. Together they are
estimated at up to 0.2 count, and they are the likely cause of the model's
one-count gap at ss_cold and -0.8 ns.

7. Zero-skew offset
===================

The zero-skew offset is the skew at which the integrators' net charge over
16 clocks is zero, with the bit alternating. The limit is 50 ps on
\|mean\| + 3 sigma over 20 fixed-seed mismatch samples, at every corner. The
macro has no trim. The following table gives the offset bench's figures
from the CI run of f7adf72 (extracted core, seeds 1 to 20).

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 22 32

   * - Corner
     - Mean
     - Sigma
     - \|mean\| + 3 sigma
     - Status
   * - tt
     - -1.4 ps
     - 9.6 ps
     - 30.3 ps
     - met
   * - ss_cold
     - -2.0 ps
     - 12.4 ps
     - 39.0 ps
     - met
   * - ff_hot
     - -2.8 ps
     - 9.0 ps
     - 29.8 ps
     - met

At ff_hot the row read 114.3 ps (CI run of cb53b51) while each leg's dump
NAND fired at the pulse's leading edge and fought the drive, by an amount
that the threshold spread of a few of the leg's inverters set. pulseb now
closes that NAND first (doc/failures.rst 1.23). The six widest ff_hot
samples at a tenfold tighter tolerance move the figure to 30.0 ps. With mismatch in one block at a time, before the op-amp's
fold sinks were enlarged, the op-amps gave 8.3 ps of the sigma at ff_hot, the
paths 6.0 ps, the detector 3.9 ps, the bias block 3.8 ps and the legs
3.2 ps. Each leg moves the offset by 3.4 to 4.6 ps per mV of its op-amp's
offset, because its far end returns from vcm to the virtual ground after
every dump. The legs' own share is also held by the leg_pair_offset row,
two legs from one driver into ideal virtual grounds, which reads 3.2, 6.1
and 3.0 ps of sigma at tt, ss_cold and ff_hot. At ss_cold that is 19.6 ps at
3 sigma against its 15 ps bound, and the row stands unmet in the pending
list (doc/failures.rst 1.23).

8. Layout
=========

The core is drawn in Magic from the kit's device generators and measures
66,767 um2 on its extracted layout (CI run of f7adf72). Its eight leaves are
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
     - 3,192
     - DC gain 69.2 dB, worst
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
     - 2,147
     - residual charge -0.36 fC, worst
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
common-centroid order. The macro extracts as 483 PSP devices through
ocast_analog, bench fixtures left out (conversion bench, CI run of
f7adf72).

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
f7adf72). Two behaviours are worth noting
for firmware. A start pulse that spans exactly one rising edge of clk1
releases power-down for one clock and powers down again. A pulse on rst_n
while start is held starts a new conversion.

The stock OpenROAD flow places and routes the controller at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners with a 5 %
derate. The results are listed in the following table (flow bench, CI run
of f7adf72).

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
the three corners (path bench, schematic), which offsets the count by 16
times that gap over tau. The first count after release errs by -1.19 count
at tt, -0.07 at ss_cold and -0.66 at ff_hot (wake bench, CI run of
f7adf72), within the 1.5 count of the wake_count row.

The two legs' own share of the offset reads 19.6 ps at 3 sigma at ss_cold,
against the 15 ps of the leg_pair_offset row (section 7). It stands unmet
in the pending list.
