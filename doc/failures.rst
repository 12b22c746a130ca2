======================
OCAST design failures
======================

1. Blocks
=========

Each failure below was met while a block was designed at its own bench. The
cause is given first and then the fix now in the circuit.

1.1 Reference mirror
--------------------

A plain mirror of 4 um length gave about 10 % error at a 0.7 V output,
because its Early voltage is only about 4 V. Each branch is now a
self-cascoded unit, and every output holds within about 2 % of 2.5 uA.

1.2 Op-amp gain at 0.15 V
-------------------------

An NMOS output device at 0.15 V has a gm/gds of only 7 to 15 at ff_hot, and
cascoding the first-stage load then needed that stage's output above 0.25 V,
which conflicts with a weak-inversion output device. The gain was 56 to
58 dB. A folded-cascode first stage now drives a PMOS output device, with a
weak-inversion NMOS sink at the output, and the gain is 74 to 82 dB.

1.3 Op-amp current
------------------

Long weak-inversion NMOS sinks mirrored 27 to 49 % high, because of their
different drain voltages and finger counts, and the op-amp drew 32 uA. They
were resized by simulation to 24.3 uA, and the nulling resistor was raised to
21 kOhm to recover the phase margin.

1.4 Phase margin in reset
-------------------------

In reset the vcm node (25 kOhm and 2 pF) behind the 4 pF plate forms a
pole-zero pair that costs up to 30 degrees, and the margin was 49 degrees at
tt. A 10 kOhm rppd in series with the plate switch isolates that pole, and
the worst margin is now 64 degrees.

1.5 Virtual-ground bump
-----------------------

Above its unity-gain frequency the op-amp's output impedance is about its
nulling resistor, so the output followed inm and inm rose 55 mV in a 2.5 ns
pulse, leaving the leg current about 6 % low. A 1.5 pF cap_cmim from inm to
avss now holds the bump to 11 mV in a 2 ns pulse.

1.6 Leg sequencer
-----------------

The first sequencer was a NOR latch cleared by its own RC timer. That is a
negative-feedback loop, and at ss_cold it settled at a middle level with the
dump switch half on. The timer now has no feedback path: the drive gate
charges it and a weak long device empties it.

Long inverter chains and a weakly driven timer then lost the dump phase for
0.1 ns pulses, adding 1.5 fC. The drive path is now three inverters, the
timer is charged straight from the drive gate, and a ratioed rest gate rises
slowly.

1.7 Leg intercept
-----------------

The far end floats near avdd in the gap between drive and dump, which left
0.4 to 1.6 fC at zero width. A 1.4 um dump device, whose release charge
cancels it, brings the intercept to 0.07 fC at tt and 0.45 fC at ss_cold.

1.8 Delay-cell bias
-------------------

With the power-down switch under the starving device, the channel that forms
at each rising edge pulled the bias node down by 0.14 V and the delay grew to
15 ns. An NMOS dummy on the input, whose channel vanishes as the input rises,
now returns that charge.

The same channel charge lifts the delay node about 0.45 V above avdd at each
edge. This fixed part of the delay grows with the supply and already offsets
most of the larger swing, so a large resistor share made tau fall with the
supply. The resistor now supplies only about 10 % of the starving current.

An NMOS series switch in the fixed branch, and later a 10 um PMOS mirror,
left saturation at 1.08 V, and tau fell with the supply. The switch was
removed and the mirror devices are 8 um long and wider.

1.9 Detector overlap
--------------------

The overlap of up and dn comes from gate delays alone, which vary about 2.1
times between ff_hot and ss_cold, while the intended window of 100 to 200 ps
is a factor of 2. Removing a four-inverter chain and widening the reset path
brought tt from 500 ps to 167 ps, but ss_cold is 250 ps. This is not a
specification row. A delay that varies less over corners, such as a small
rppd RC, would be needed to fit every corner.

1.10 Comparator offset
----------------------

The first StrongARM had a 38 um2 input pair under a strong tail, so the pair
ran in strong inversion with a gain of only about 3.5 before the latch took
over, and the offset sigma over 20 samples was 2.59 mV. Delaying the tail
behind the reset switches and enlarging the latch pairs gave 0.9 to 1.2 mV.
A long current-limiting tail puts the 77 um2 pair in weak inversion, and the
sigma is now 0.41 mV. The decision takes 11.5 ns, within the 40 ns strobe.

While the strobe is high, the weak tail keeps charging the pair's gate
capacitance, about 0.45 pF a side, through the integrator outputs. The
comparator averages 9.5 uA at tt. The charge returns when the comparator
resets.

1.11 Comparator kick on the virtual grounds
------------------------------------------

The first assembled offset bench read -24 to -38 ps at zero skew with no
mismatch, and the first whole conversion at +0.4 ns counted 1.2 below the
ideal. The virtual grounds swung by up to 140 mV at every rising edge. The
strobe fell with the delayed clocks, just as the legs began to drive and
dump, and the StrongARM's 77 um2 input pair kicked about 90 fC into each
integrator output at its reset. Through the 4 pF capacitor that step moved
the virtual ground, so the legs' drive and dump currents changed, and
differently on the two sides.

The strobe was made a one-shot meant to last about 26 ns from the fall of
both delayed clocks, so that the reset kick lands in the quiet half of the
clock, and each comparator input now sits behind 10 kOhm and 2 pF, so the
kick reaches the op-amp as a slow current. The zero-skew offset of the
nominal sample fell to -3.1 ps (offset bench at tt). That figure was taken
with the one-shot's timer inverted, as 1.13 describes. The network costs phase margin, 52 degrees
at ff_hot against 64 without it. A network of 20 kOhm and 1 pF with the same
time constant gave 57 degrees but an offset of -29.6 ps, because the kick
then moves the comparator's inputs twice as far, so it was not kept.

1.12 Gain error from short overlap pulses
-----------------------------------------

The first whole conversions at tt counted 7, 44 and 57 at -0.8, +0.4 and
+0.8 ns, errors of +1.27, -1.17 and -1.38 that grow with the skew. The loop
behaved as if tau were 1.024 ns, 5 % above the replica's 0.973 ns. Each leg
receives the detector overlap on every clock, and at 130 to 170 ps the
pulse from the detector is too short for the leg to deliver its straight-line
charge, so the overlap charge no longer cancels between the legs. That
cause is inferred from the fit and from the fix below; the charge of a
single overlap pulse was not measured on its own. Two small
inverters and a 10 fF capacitor in the detector's reset path stretch the
overlap to 343 ps at tt, 430 ps at ss_cold and 272 ps at ff_hot, so every
pulse lies on the leg's straight line. The conversions at -0.8 and +0.8 ns
at tt then counted 6 and 58, errors of +0.29 and -0.39.

1.13 Strobe timer inverted
-------------------------

A waveform of a whole conversion showed the strobe rising about 30 ns after
both delayed clocks fell and falling only with the next rising delayed
clock, so the comparator still reset while the legs drove. The gate after
the timer inverter had been given the inverse of what it needed, and the
one-shot marked the end of its window instead of the window itself. The
NAND now takes the timer inverter's output directly, so the strobe rises
with both delayed clocks low and falls about 26 ns later. With 40 % and
60 % duty the inverted timer would also have left only about 10 ns of
strobe before the next rising edge, an estimate from its 30 ns delay that
was not simulated.

1.14 Start-up of vcm and the followers
--------------------------------------

The start-up bench, run on the first cut of the core, read 1.55 us from
power-down release to vcm and both outputs within 1 mV of their final
values at tt, against a 1.6 us reset. vcm rose to 0.26 V, fell back as the
plates loaded it, and overshot to 0.57 V, and both followers sat at 0 V for
600 ns and then swung to 0.66 V. Three causes stacked up. The op-amp's sink
gates (394 um2) charged from a 1.25 uA branch in about 600 ns, so the first
stage could not pull the output device's gate down. While a follower
swung, its plate, held on vcm through 10 kOhm, pulled the 24 kOhm divider
with 4 pF, and vcm then recovered with a time constant near 250 ns. The
comparator kicked the outputs by about 15 mV at every strobe of the reset.

The sink branch now carries 2.5 uA into 2 um sinks, and nbias is up within
150 ns. A new leaf, ocast_timer, holds a signal early high for about
620 ns after release, and while it is high each reset leaf joins its plate
to its own output, so the swinging followers draw nothing from vcm. The
strobe idles with the detector through the reset. A shorter output device
(20 um by 0.5 um) halves the time its gate takes to come down. The
settling then read 0.6 us at tt and ss_cold and 0.5 us at ff_hot, and at
most 0.6 us at the five crossings (schematic, startup bench).

A first timer of about 520 ns ended before the followers had settled at
ss with fast passives (0.90 us), because its RC is shortest there while the
op-amps are slowest. The timer was lengthened by a fifth.

1.15 Op-amp margin in reset at ff_hot
-------------------------------------

Loaded with the core's own cells, the op-amp kept 64 degrees at tt but
54.8 degrees at ff_hot in reset, where it drives the 4 pF plate through the
vcm node. The nulling resistor of 21 kOhm put its zero near 20 MHz, too far
above the 3.6 MHz crossover to lend phase there. At 35 kOhm with a 0.7 pF
Miller capacitor, and with the shorter output device of 1.14, the lowest
margin is 70.9 degrees at ff_hot and 68.2 degrees over the crossings, with
at least 11.3 dB of gain margin (schematic, opamp_loop). 40 kOhm gave a
little more margin but only 10 dB of gain margin at ss_cold, where the loop
gain flattens near 0 dB above the zero.

1.16 Leg on its drawing
-----------------------

The first extraction of the drawn leg put 15 to 26 fF of wiring on each
sequencer node, against a few femtofarads of gates in the schematic. A
0.1 ns pulse then gave no charge, a 0.2 ns pulse lost 0.6 fC against the
line, and a tt conversion at +0.4 ns counted 40 against 45.2. The leaves
were swapped for their schematics one at a time, and only the leg moved the
count. Spreading the leg's tracks to a 1.5 um pitch took the coupling
between sequencer nodes (18 fF from the timer to dumpb) away, and the
counts at -0.8, +0.4 and +0.8 ns became 7, 44 and 57, still 1.2 to 1.4
counts off.

Each stage of the drive chain is now sized for its wiring. The first such
cut let a 0.1 ns pulse half open the drive while the timer, charged from
the drive gate, stayed low, so the far end was left undumped and 3 to 11 fC
followed the pulse. The timer now charges from the first inverter's output,
one stage ahead of the drive gate. The gap between the drive's end and the
dump's start had also grown, to about 0.2 ns at ss_cold, with the far end
floating near avdd, and the intercept read 1.4 to 2.3 fC. A wider dump
NAND, a 6 um dump driver and a 4 um dump device bring the gap to 63 ps at
ff_hot, 89 ps at tt and 137 ps at ss_cold. The weak pull-up that ends the
dump now drove the larger driver and stretched the dump to 2.6 to 3.3 ns,
which raises the share of op-amp offset that the leg carries, so it is
1 um wide and the dump lasts 1.2 to 1.5 ns.

The 1.5 um pitch also moved the metal3 straps that join the fingers of a
two-finger device off their contacts, since they sat half a pitch from the
contact's centre. KLayout reported two Via2 enclosures (V2.c1) on the drive
device. The straps now stay within the contact at any pitch.

1.17 Detector output stage
--------------------------

With the drive chain sized for its wiring, the leg bench read a straight
line from 0.2 ns, but conversions on the drawn leg at tt counted 7, 44 and
56 at -0.8, +0.4 and +0.8 ns, errors of +1.31, -1.18 and -2.41, and
ss_cold and ff_hot erred by 1.9 to 2.3 counts at plus and minus 0.8 ns.
The leg bench drove the pulse with a 4 um and 8 um inverter, the detector
with 0.5 um and 1 um, into a leg input that had grown to 10 um of gates and
16 fF of wiring. Driven as the detector drove it, the leg swallowed the
0.2 ns pulse and its intercept fell to -1.2 fC. The detector's output stage
is now 2 um and 4 um behind a 2 um NAND, and the leg bench drives through
an inverter of the same size. The conversions on the drawn core then erred
by +0.32, -0.16 and -0.42 at tt, +0.92 and -1.07 at ss_cold and +0.21 and
-1.31 at ff_hot (one run each, conversion bench).

1.18 Delay that follows the clock duty
--------------------------------------

The wake bench runs clk1 at 40 % and clk2 at 60 % duty, and its first count
on the drawn core read 44 at ff_hot against 45.68 (wake_count -1.68). A
conversion at +0.4 ns with equal duty read 45 at the same corner. With the
unequal duty the macro's own paths read tau1 965 ps and tau2 905 ps, against
944 ps and 934 ps with equal duty, and the path bench at 40 and 60 % duty
reads a gap of 47.8 ps at tt, 34 ps at ss_cold and 54 ps at ff_hot, against
under 1 ps at equal duty. The gap alone moves the count by 16 times gap over
tau, about -1.0 at ff_hot. Each edge at the delay cell's input kicks nbias
by about 0.1 V through the starving device's channel and its dummy, and the
mirror diode restores it over about a hundred nanoseconds, so the bias at a
rising edge follows the length of the low phase before it. The foot node
also rises slowly through the low phase. Isolating the comparator from the
integrator outputs with ideal buffers changed neither count.

Three changes were tried on the schematic of the paths and none is in the
circuit. A 3 pF bias capacitor with the starving device narrowed to 5.4 um
cut the gap to 8 ps with tau at 976, 984 and 954 ps, but the bias then
settled 1.9 to 2.0 us after power-down release, past the 1.6 us reset. An
input gate that opens for 15 ns at each rising edge, from a 100 kOhm and
0.22 pF timer, cut the gap to -0.9 to -2.4 ps with the bias settled within
0.5 us. But the strobe, which follows the delayed pulses, then came at their
end instead of at the falling clock edges, a conversion at +0.8 ns at ff_hot
read -1.81, the supply at ff_hot rose from 126 to 139 uA, and five of ten
offset samples with the trapezoidal rule, two of eight with gear, stopped
with a time step too small 12 to 14 ns after a rising edge. A sweep of the
bias capacitor alone gave gaps of 22, 9 and 5 ps at 1, 3 and 5 pF at tt,
with tau falling to 920 ps at tt and 895 ps at ff_hot at 1 pF, under the 0.9
ns that the plus and minus 0.9 ns range needs.

A cell with the switch above the starving device, whose source then stays on
avss, showed no kick and no gap, but its tau fell to 163 ps at tt and moved
by -21 and +33 % at ff_hot and ss_cold, since the present cell's tau rests
on the kick itself.

A fourth cell was designed and is not in the circuit. It gives the starving
device an equal dummy and drives every terminal of both to a rail in both
phases. In the low phase a small PMOS pulls the foot to avdd, so the
starving device is off with all its terminals high, while the dummy, whose
channel is the cell input, is on at 0 V. In the high phase the two swap.
nbias then sees the same gate charge at every rising edge whatever the
phase before it lasted. Without node capacitor or resistor share, and with
a 14.3 um2 mirror diode, the path bench read tau 998.8, 1040.5 and 997.1 ps
and a duty gap of -0.42, +0.34 and -1.72 ps at tt, ss_cold and ff_hot
(schematic), and 1002.8 ps at tt with reltol 1e-5. The wake bench at ff_hot
counted 44 in both conversions against 44.87 (wake_count -0.87), and
conversions at +0.8 ns erred by -0.84 at ff_hot and -0.65 at ss_cold
(signoff sim, drawn core with the drawing of section 1.19, which these
runs also hold). But the offset bench's 20 samples at tt read a
mean of -2.95 ps and a sigma of 18.4 ps, -58.3 ps against the 50 ps limit,
where the present cell read -46.8 ps with a sigma of 14.9 ps in the CI run
of 4f1b85b. Over 20 seeds
the path bench read a direct skew sigma of 8.8 ps against 5.7 ps with the
present cell. The dummy's 24 um2 of gate on the cell input, against 10.8,
carries the input gate's mismatch into the direct path. An input inverter
twice as strong left the direct skew sigma at 8.0 ps (16 seeds), and a
separate inverter pair to drive the dummy cut it to 3.9 ps but moved tau to
1.20 ns. The offset row is in the specification and wake_count is the
project's own, so the present cell stays until the balanced cell is resized
around a driven dummy.

Four sizings of the balanced cell failed before that. Keeping the node
capacitor, the resistor and the 6 um starving device gave tau 729 ps, since
the remaining kick during the discharge speeds the current up. Lengthening
tau with a larger node capacitor or a narrower starving device gave 994 ps
at tt but 1058 and 955 ps at ss_cold and ff_hot. Lowering the mirror
current by 38 % lengthened tau by only 22 %, because the kick sets much of
the current. A dummy split between the input and the output cut the kick
but loaded the output, and tau moved by -15 % between 1.08 and 1.32 V.

A fifth cell, with the dummy driven by an inverter pair of its own, was
sized on the path bench and is not in the circuit yet. It keeps the fourth
cell's rails on every terminal, drops the node capacitor and the resistor
share (XC2, XM4, XR1 and XR2), and makes the dummy equal to the starving
device. Every other device keeps the present cell's size. The changed and
added devices are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Device
     - Size
     - Role
   * - XM13, PMOS
     - 0.5 um by 0.13 um
     - foot to avdd while in is low
   * - XM14, XM15
     - 1 and 0.5 um by 0.13 um
     - dummy driver's input stage, small input load
   * - XM16, XM17
     - 4 um in two fingers and 2 um, by 0.13 um
     - drive the dummy's channel
   * - XM10, NMOS dummy
     - 6 um by 4 um, channel on the driven node
     - equal to the starving device XM8
   * - XM5, mirror diode
     - 1.55 um by 11 um
     - sets tau (1.3 um gave 905 ps and 1.45 um 972 ps at tt)

On the schematic of the paths it reads tau 1018, 1065 and 995 ps and a
duty gap of -0.22, -0.96 and -1.15 ps at tt, ss_cold and ff_hot (signoff
sim of the path bench), and 1019.6 ps with a gap of -0.30 ps at tt at
reltol 1e-5. Over seeds 1 to 20 at tt the sigma of skew_ps minus half of
tau_gap_ps reads 6.21 ps against 7.55 ps for the present cell, and the
direct skew sigma falls from 5.39 to 3.73 ps. The two cells hold different
devices, so the draws of one seed are not matched device for device. The
bias settles in 0.40 us and startup_settle reads 0.598 us at tt. Before
each rising edge nbias reads 0.5665 V after the 40 % and the 60 % low
phase alike. At the rising edge the node rises to about 1.75 V for about
0.3 ns as the starving device's channel forms, which forward-biases the
reset device's drain junction a little and carries part of tau. Whether a
non-quasi-static model keeps that was not run. The supply sweep at one
process, the tighter tolerance at ss_cold and ff_hot, and the power-down,
wake, offset and conversion benches are not run on this cell.

1.19 Fewer fingers in the comparator and op-amp, not taken
----------------------------------------------------------

The extraction writes one device for every gate finger, so the comparator's
input pair of eight devices with eight fingers each becomes 64 PSP devices,
and every whole-macro bench spends its time evaluating them. A drawing with
two fingers of 8 um for each pair device, and two fingers instead of four
for the op-amp's input pair and output device, was tried. Three things went
wrong on the way, all seen on the extraction. Written drain first, each pair
device gave its drain both outer stripes, 23.5 um2 a side against 16.3, and
comparator_decision read 20.07 ns at ss_cold. Written tail first it left
13.9 um2. With the inputs' spines beside dout and dout_b, 7.5 fF coupled a
latch edge 6 ns before the strobe into inm, moved the inputs 3.7 mV apart
and turned a 2 mV decision at tt. Two free columns left 2.1 fF. The
op-amp's output sink at two fingers of 14 um took 17.0 uA against 12.4 uA,
since the wider NMOS finger has a lower threshold than its 3.75 um
reference, so it kept four fingers. The comparator then extracted as 56
devices and the op-amp as 31, against 104 and 37. comparator_decision read
15.97, 18.98 and 19.38 ns at tt, ss_cold and ff_hot (15.67, 18.65 and 19.14
as drawn), and opamp_loop's phase margin 75.2, 85.7 and 63.9 degrees (76.6,
87.2 and 65.3), and a conversion at +0.8 ns at tt ran 9 % faster. The change
is not in the circuit. Mismatch sample 1 of the offset bench at tt stopped
at 4.18 us with a time step too small at iref, so the offset row could not
be read, and the drawing stays as it was until that sample runs.

The redraw of section 1.21 takes the two-finger pair, tail first, and the
op-amp's two-finger input pair and output device. The drawing of this
section was not kept, so its stop could not be run again. On the redraw all
20 offset samples at tt ran to their end.

1.20 Model one count from the transistors at two corner skews
-------------------------------------------------------------

With every parameter from its block simulation, the model counts 6, 19,
32, 45 and 58 at the five typical skews, as the transistors do. At ss_cold
it counts 6 at -0.8 ns, where the drawn core counted 7, and at ff_hot 59 at
+0.8 ns, where the drawn core counted 58 (CI run of 1498c47). In both cases
the ideal loop sits within a tenth of a code of a transition, so a shift of
3 to 8 ps of skew decides the count. Three effects that the block
simulations show are not in the model yet. The conversion's own paths read
tau1 974.0 and tau2 964.1 ps at tt and +0.8 ns, where the path bench reads
971.8 ps for both, because each path's tau follows its select pattern (the
bias kick of section 1.18), worth about -0.08 count there. The comparator
reads the integrators through its 16 to 24 ns sense networks about 50 ns
after the pulses, so about a tenth of each clock's step is not yet seen at
the strobe. Each dout edge also leaves about 0.2 mV on the sense inputs
that favours the next toggle. The model's count_gap is printed at ss_cold
and ff_hot and gates nothing, and the circuit share stays within 0.2 count
at every corner.

The outputs of the CI run of 2cc510b at +0.8 ns were read 70 ns after each
counted edge, inside the strobe. Both outputs rise about 20 mV in a clock
as the legs' dumps lift vcm and fall again when the strobe ends, so the
difference must be read at one time in each clock. It moves by 4.67 mV in a
clock with dout at 0 and by -0.455 mV with dout at 1 at tt, where the
model's blocks give 4.16 and -0.405 mV. The ratio of the two steps, which
sets the count, reads 0.0975 against the model's 0.0973 at tt, but 0.1089
against 0.1043 at ss_cold and 0.0860 against 0.0825 at ff_hot. The loop
there takes about 4 % more down charge for each up charge than the blocks
give, worth -0.2 count at +0.8 ns, which is about the part of the ff_hot
error that the model misses. The pattern-dependent tau above is the likely
cause, and the path block at equal duty and alternating select does not
see it.

1.21 Leaves redrawn from explicit scripts
----------------------------------------

Every leaf is now drawn by a script that places its devices and draws its
wires at coordinates it states. Each failure below was met on the way and
is mended in the drawing.

In the comparator's first cut the drain tracks to the reset switches ran
beside the upper track of the set and reset pair, so reset coupled 2.46 fF
to drain_inp and set 0.60 fF. dout never changed at 2 mV at ff_hot and the
decision bench gave no value. Each pair of mirrored tracks now runs between
static tracks, avss around set and reset and avdd around the pair gates and
the latch outputs. A via2 strap on a 0.5 um reset-switch stripe left metal2
under its minimum area, and takes a metal2 patch. The PMOS and NMOS gate
vias of one latch net stood 0.25 um apart, and the PMOS via moved to the
inner finger's contact.

In the op-amp's first build LVS found ibias and pdb shorted, since XM16
stood in the gate list of ibias as well as pdb. A 0.28 um ring stub fell
under the metal2 minimum area, and the fold columns' vias landed on no
metal3 where single-stripe straps were not joined. The ring is now taken at
its upper corner and every net's stripes are joined by one line. The leg's
ten two-finger devices at one finger each moved leg_intercept from -2.52 to
-2.92 fC at ff_hot and from -0.84 to -1.16 fC at ss_cold (schematic), so the
leg keeps its fingers.

The reset leaf's two 40 fF top plates, led towards each other, left 1.36 um
of TopMetal1 where 1.64 um is the rule, and now leave in opposite
directions. In the timer a guard ring's via2 landed beside its supply track,
since the track spanned only the points listed on it, and every ring is now
listed among its supply track's terminals. In the capacitor pair the
bottom-plate drops of an upper and a lower unit stood at one x and shorted
platea to plateb, so the upper row's drop stands 1 um towards the axis and
the lower row's 1 um away from it. In the divider the switch's gate stub
stood on its middle source stripe and shorted avdd to pd, so its drain and
source are strapped inside the device.

The leaf scripts first ran in one scope, and the core met the divider's
array of heights under a name of its own. Each script now runs in a scope
of its own.

1.22 Zero-skew offset at ss_cold and ff_hot
-------------------------------------------

The offset row names no corner, so its 20 samples run at tt, ss_cold and
ff_hot. At ss_cold the circuit of section 1.21 read 55.1 ps over seeds 1 to
20 (mean -1.5 ps, sigma 17.9 ps) and 47.1 ps over seeds 21 to 40 (mean
+3.7 ps, sigma 14.5 ps), against 50 ps (signoff sim at ss_cold, 40 samples,
extracted core). At the slow, cold, low-supply corner the gates that time
the pulse edges are slow, so a given threshold spread moves the edges
further.

The share of each block was read by turning the kit's mismatch off
(mm_ok=0) in every device but those of one group, on the schematics at
ss_cold over 20 seeds. On the overlap bench the detector's up minus down
width spread by 11.7 ps sigma, of which the 0.5 um NMOS of the set NAND
gave 9.1 ps, the output latch 4.3 ps, the output NAND 3.4 ps, the output
inverter 2.0 ps and the bench's own input inverters 3.4 ps. On the leg
bench one leg's charge at 0.5 ns spread by 0.052 fC, about 6.3 ps of pulse,
and the op-amp alone by as much, its largest part from the fold sinks XM8
and XM9. The leg's own devices gave 0.030 fC. With the widened detector below,
the offset bench itself read a sigma of 6.7 ps with mismatch in the
detector alone, 8.8 ps in the paths (6.7 ps in the multiplexers alone),
8.2 ps in the integrators (9.8 ps in the op-amps alone), 3.6 ps in the bias
block and 3.0 ps in the bench drivers. Each share is one run of 20 seeds,
so each sigma holds to about a sixth.

The first attempt, now in the circuit, widens the detector's devices that
time the edges. The set NAND's NMOS went from 0.5 to 3 um, the output latch
from 1.5 to 3 um and the output NAND's NMOS from 2 to 4 um. The overlap
bench then read a width spread of 6.4 ps sigma at ss_cold, the set NAND
1.2 ps of it, and overlaps of 405, 668 and 276 ps at tt, ss_cold and
ff_hot (CI run of cb53b51). The offset bench at ss_cold read 52.2 ps over seeds 1 to 20 (mean
-3.1 ps, sigma 16.4 ps) and 44.4 ps over seeds 21 to 40 (mean +2.1 ps,
sigma 14.1 ps), 46.4 ps over all 40. The samples are paired, since each
device draws the same numbers, and they moved by 6.5 ps sigma.

The second attempt, not taken, widened the latch and the output NAND's
PMOS to 4 um and the multiplexers' input NANDs to 2 um and output NAND to
4 and 2 um. The overlap bench read 5.7 ps and the path bench's direct skew
plus half the tau gap moved by only 1.6 ps sigma, with tau 11 ps longer at
ss_cold. The offset bench at ss_cold read 54.2 ps over seeds 1 to 20 and
45.1 ps over seeds 21 to 40, worse than the first attempt, and the
detector and multiplexers leaked 89 nA more at ff_hot in power-down.

The third attempt, not taken, gave the op-amp's fold sinks XM8 and XM9 four
times the area at the same W/L, 17.6 um by 4 um in four fingers, since the
leg bench had named the op-amp the largest share of a leg's spread and the
sinks the largest share of the op-amp's. On the leg bench one leg's charge
at 0.5 ns then spread by 0.045 fC against 0.052 fC, and on the schematics
the offset bench at ss_cold read a sigma of 13.4 ps against 15.4 ps over
the same 19 seeds (3 sigma bound 40.7 ps, and 46.6 ps for the present
op-amp over all 20). Seed 18 stopped there at 2.3 ns with a time step too
small at clk1, and ran with the present op-amp. The op-amp was redrawn with
the sinks beside each other and the cascodes, output sink and switch moved
25.5 um out. It was clean in DRC and LVS alone and in the core (3,192 um2
against 2,578, core 66,767 um2), read a phase margin of 69.9 degrees at
ff_hot and settled at start-up in 0.50 us. On the extracted core the offset
bench at ss_cold read 53.6 ps over 40 samples (mean +0.9 ps, sigma 17.6
ps), 56.5 ps over seeds 1 to 20 and 53.8 ps over seeds 21 to 40. Magic
writes each finger as a device, so the extracted samples draw on other
devices than the first attempt's and are not paired with them. The gain
seen on the schematics did not show on the drawing, so the present op-amp
stays.

The CI run of cb53b51 ran the row at ff_hot for the first time. Its 19
samples spread from -59.6 to +94.5 ps (mean +7.5 ps, sigma 35.6 ps), and
sample 17 stopped at 3.88 us with a time step too small at clk1. On the
same seeds the detector before the first attempt read within 9 ps of it on
every seed run (signoff sim at ff_hot, 14 seeds), seed 9 -58.5 ps against
-59.6 ps and seed 16 +100.6 ps against +94.5 ps, so the spread predates
this change. Its cause is not found, and no run at a tenfold tighter
tolerance stands beside it.

The widest shares left are the op-amps, the multiplexers and the detector,
6 to 10 ps sigma each, so no one block brings the row under 50 ps at
ss_cold on every seed set. The row stays pending at ss_cold with the first
attempt's figure.

1.23 Dump at the leading edge, and the op-amp offset each leg carries
----------------------------------------------------------------------

The CI run of cb53b51 read the offset row at ff_hot as 114.3 ps over 19
samples. The leg timer charges from the first inverter (section 1.16), so at
every leading edge it rose two stages before the drive gate fell, and the
two-input dump NAND (timer and driveb) fired. At ff_hot the dump gate
reached 0.95 V while the drive was on (0.40 V at tt), and the dump device
fought the drive through most of a short pulse. The charge that fight took
turned on the race between the timer and the drive chain, so the
threshold spread of a few inverters moved it by tens of picoseconds of
pulse, and more at 85 C, where the dump device turns on further. The leg
pair bench (benches/leg_pair.sp, both legs from one driver into ideal
virtual grounds) read an offset sigma of 24.0 ps at ff_hot, 8.2 ps at
ss_cold and 3.8 ps at tt on the extracted leg (signoff sim, 20 samples).

pulseb is now a third input of the dump NAND, in the stack between driveb
and timer, with its own PMOS to avdd. It falls before the timer can rise,
so the NAND stays closed at the leading edge, and driveb, the last input to
rise after a pulse, still starts the dump. The dump gate then peaks at
0.15 V during the drive. The leg pair bench reads 3.0 ps at ff_hot,
6.1 ps at ss_cold and 3.2 ps at tt (extracted, 20 samples), the leg's
residual charge at most 0.24 fC, and the offset bench at ff_hot 49.7 ps
(mean -5.5 ps, sigma 14.7 ps). The same 20 samples at reltol 1e-5 and
trtol 7 read 50.9 ps, so that circuit sat at the row's limit.

With mismatch in one block at a time, the offset bench at ff_hot then read
a sigma of 8.3 ps from the op-amps, 6.0 ps from the paths, 3.9 ps from the
detector, 3.8 ps from the bias block and 3.2 ps from the legs (20 samples
each, 19 for the paths, where one stopped). Each leg's far end is dumped to
vcm and then rests on its virtual ground, so every pulse draws the far
end's and the line's capacitance times the op-amp offset from the virtual
ground. On the extracted leg with an ideal virtual ground, one leg moves
the offset by 3.4 ps per mV of virtual-ground offset at ff_hot, 3.9 ps at tt
and 4.6 ps at ss_cold. Of this, the far end's 8.6 fF of wiring gives 0.35 ps
per mV at ff_hot and 1.0 ps per mV at ss_cold, and the dump's length almost
nothing (a timer three times faster moved it by 0.14 ps per mV). The extracted op-amp's
offset read 1.5 mV sigma at ff_hot over 40 seeds, 1.67 mV with mismatch in
the fold sinks alone and 0.71 mV in every other device.

The fold sinks XM8 and XM9 now have four times the area at the same W/L,
17.6 um by 4 um in four fingers. On the schematic the op-amp's offset sigma
at ff_hot goes from 2.1 to 1.3 mV on the same 40 seeds, and on the drawing
the sinks' own share goes from 1.67 to 1.12 mV. The offset bench at ff_hot
reads 29.8 ps (mean -2.8 ps, sigma 9.0 ps, signoff sim, 20 samples), and
the six widest samples at reltol 1e-5 move it to 30.0 ps. The extracted
samples are not paired with those before, since the sinks' fingers are
new devices. A sink design of this size was tried on the ss_cold offset
before (section 1.22, third attempt) and read no gain there, on draws
that were not paired either. With both changes the CI run of f7adf72 read
the offset row at 30.3, 39.0 and 29.8 ps at tt, ss_cold and ff_hot, so the
row is met at every corner. The same run read wake_count at -0.66 count at
ff_hot, against -1.65 before, and count errors within 0.98 count at every
corner.

At ss_cold the leg pair bench still reads a sigma of 6.1 ps, 19.6 ps at
3 sigma against the 15 ps bound of leg_pair_offset. On the schematic (20 seeds, mismatch in one
group at a time) the resistor segments give 3.0 ps, the dump device 2.8 ps,
the input inverter 2.4 ps and the other sequencer gates 0.5 to 1.6 ps each.
Two changes were tried on the schematic with every device drawing the same
numbers. A dump device 0.2 um long took the pair's sigma from 5.5 to
4.6 ps, and with the input inverter also 0.2 um long at 1.5 times the width
it read 4.1 ps, at 3.0 ps at tt and ff_hot. The input inverter is the
detector's load, which that change raises by 2.3 times its gate area. Scaled
to the drawing, 4.1 ps still gives about 14.5 ps against 15 ps, and neither
change is drawn yet.

2. Benches
==========

2.1 Conversion run time
-----------------------

The first conversion at typical with reltol 1e-4 and a 1 ns step limit had
not finished after 12 minutes. A 1 us run took 350 s at about 35 ms a time
point, most of it in device evaluation (about 10 us for each PSP MOS
evaluation). The XSPICE bridges of the controller double the time points at
every clock edge, even with only the dout bridge present, and the replica
pair adds half the devices again. The conversion-type benches now ease the
relative tolerance to 1e-3, and with the 0.2 ns step cap of 2.4 one
conversion at typical takes about 13 minutes on one core (11 minutes with a
0.5 ns cap, 9 minutes with 10 ns).

2.2 Time step too small
-----------------------

With gear integration at a relative tolerance of 1e-3 the conversion at
+0.4 ns stopped at 6.17 us with a time step too small, and it stopped at the
same place with a tighter truncation tolerance. Trapezoidal integration ran
the whole conversion in the same time, with and without a 1 TOhm shunt on
every node, so the conversion-type benches use it.

The conversion at zero skew then stopped in the same way at 4.2006 us, at
the same time in every repeat. Hysteresis on the dout bridge alone, a
femtosecond time precision in the controller and a smaller minimum
breakpoint all stopped there too. A controller output delay of 1 ns in
d_cosim (its default) in place of 100 ps, a bridge input delay of 1 ns, or
tighter absolute and charge tolerances each ran past it. The benches use the
1 ns controller delay, which moves every controller line 1 ns after its
clock edge and nothing else. Hysteresis on the clock bridge is not usable:
the unknown state between its thresholds makes two rising edges in Icarus
and the controller counts each clock twice.

2.3 Replica selects
-------------------

The first replica pair took one select for both paths, so both were delayed
in the same clock, where the macro always delays one path and not the other.
The replica selects are now complementary, as in the macro. Its tau stayed
at 970 to 974 ps at tt, against 1005 ps from the path bench, so the select
pattern was not the cause of that gap, which is still open.

2.4 Operating point and latch flips
-----------------------------------

At ss_cold every conversion stopped before its first time point, because
the operating point of the powered-down macro did not converge (gmin and
source stepping both failed). The conversion at +0.4 ns at tt stopped at
1.10 us with a time step too small at the controller's select buffer. The
whole-macro benches now raise the supplies and the reference from zero over
5 ns, so the operating point is the trivial one, and both runs then reached
the end of the conversion.

A conversion at +0.4 ns with looser absolute and charge tolerances (1e-10 A
and 1e-13 C) and a 10 ns step limit counted 1 against 45. Its waveform
showed a detector flip-flop setting between clock edges, with no input
edge, inside a single 1.5 ns time step, after which the down pulse lasted
from each clk2 edge to the next clk1 edge. With the same tolerances and the
step capped at 0.2 ns it counted 43, with a direct skew of 4.9 ps in the
replica against 0.2 to 0.6 ps elsewhere, so those tolerances were dropped.
With the default tolerances and the supply ramp it counted 45 with the step
limited to 10 ns, 0.5 ns and 0.2 ns alike (one run each), and the
whole-macro benches take the 0.2 ns cap as a margin against such flips.

2.5 Offset sample stopped
-------------------------

Mismatch sample 8 of the offset bench stopped at 672 ns in its zero-skew run
with a time step too small at iref, so the offset row had no figure. Gear
integration, a 0.1 ns step cap and a 1 TOhm shunt on every node each ran
past that point, and the offset bench takes the shunt, which is the
cheapest. The sample then read 54.7 ps. Of the other nineteen samples,
sixteen moved by less than 0.5 ps, sample 17 by 1.3 ps and sample 10 by
4.9 ps, and sample 19, whose response to the known skew is about twelve
times smaller than the others', moved from -910 ps to -1844 ps.

2.6 Conversion settings and speed
---------------------------------

The settings of 2.1, 2.2 and 2.4 were replaced. ngspice cuts the truncation
tolerance trtol from 7 to 1 for the whole circuit whenever an XSPICE device
is present, so the landed deck ran at trtol 1 without saying so. At trtol 2
the trapezoidal rule rang on the latches between edges and a detector
flip-flop set with no input edge, the flip of 2.4. The detector is fully
static, so that flip was numerical and not a held-latch fault. The
conversion-type benches now run gear with trtol 0.5 and a 1 ns step cap, and
take tau from the macro's own paths instead of a replica pair.

A trapezoidal deck without the replica, at trtol 1 and a 1 ns cap, ran side
by side with the landed deck at tt in 470 s against 1137 s (32,389 against
66,292 time points). The gear deck took about 8.5 minutes on the schematic,
not timed beside the landed deck, and about 16 minutes on the drawn core
with seven runs sharing eight cores. Both miss the 4 minutes aimed at, and
conversion_time stays pending.

2.7 Tau gap of the replica
--------------------------

The replica read tau 3 % under the path bench. The path bench loaded each
delayed node with 10 fF, twice the macro's estimate, and the eased
tolerance of the old deck took a further 1.5 % off every pulse. With the
macro's 5 fF on the delayed nodes the path bench reads 972 ps at tt,
984 ps at ss_cold and 941 ps at ff_hot, and the path cells in a conversion
read within 0.5 % of that.

2.8 Offset bench tolerance
--------------------------

Samples 17 and 19 of the offset row lost most of the up side's response
(R15). No block showed a fault: at reltol 1e-3 the trapezoidal rule rang
on the leg's far end, and the ringing moved charge that the circuit does
not, while at reltol 1e-4 both samples responded like the others. The offset
bench now follows the controller's sequence (R14) and runs the trapezoidal
rule at reltol 1e-4 with a 1 ns cap.

The row first read 59.6 ps on the schematic. With the leg's dump cut from
1.5 to 1.9 ns down to 0.75 to 0.9 ns it read 48.0 ps against 50 ps (sigma
15.9 ps), met on the schematic. A third attempt that
quadrupled the delay cells' starving mirror to cut their mismatch was
dropped, because tau rose to 1356 ps. The op-amp's own offset, about
2.3 mV sigma, reaches the count through the leg at about 4 ps a millivolt.

2.9 Repeated time in a waveform table
-------------------------------------

The first CI run on the drawn core lost the wake figures at ff_hot: three
rows of wake.dat carried the same printed time, 16.450000000 us, because
ngspice stepped far below the 11 digits that wrdata prints near a
breakpoint, and the measurement refused a time that does not increase. It
now keeps the last row of such a run and still refuses a time that falls.
Read again from the same file, the run gave a first count of 44 against
45.68 (wake_count -1.68, listed as unmet), a count step of 0 and ready at
7.96 us.

2.10 Offset bench in one run
----------------------------

The offset bench ran the zero skew and the known skew as two transients,
each with its own power-up and 16 clocks of reset, 7.1 us in all, and its
20 samples took about a quarter of the cores in a CI run. The known skew
now follows the zero skew in the same transient, from 3610 ns on,
5.2 us in all. On mismatch sample 1 at tt (extracted core) the two-run
bench read -23.91 ps and the one-run bench -23.83 ps at reltol 1e-4 and
-24.03 ps at 1e-5. Both outputs still rise out of reset in the first
window, so each side's printed response carries a common step of about
1.9 mV (A +6.08 and B -1.96 mV against +4.17 and -3.85 mV), which the net
charge does not.

2.11 Conversion settings tried for speed
----------------------------------------

A 3 us cut of the conversion deck at tt on the extracted core (gear, reltol
1e-3, trtol 0.5, 1 ns cap) took 173 s for 17,483 time points, of which
4,383 were rejected, and 56,740 iterations, with four fifths of the time in
device evaluation. Beside it, sharing the cores with up to four other
runs, vntol 1e-5 with abstol 1e-10 took 176 s, a 2 ns cap 175 s, and trtol
1 took 155 s for 14,146 time points. A whole conversion at +0.8 ns at
trtol 1 counted 58 as before, but its paths read tau 966.7 ps against
969.1 ps at trtol 0.5 and 972 ps from the path bench, 0.55 % under, which
R13 does not allow. None of the three was taken. The drawn comparator
extracted then as 104 single-finger devices against 39 in its schematic, and
the whole core as about 120 devices more than its schematics, which adds to
every evaluation (section 1.19 has a change that was tried).

2.12 Swap and wake benches for speed
------------------------------------

The swap bench ran two macros side by side, and with twice the devices and
the union of both macros' time points it took 2,810 s under eight runs in
CI, the longest single run. It now runs one macro through two conversions
by handshake, the clocks changing pins during the power-down between them.
It counted 45 and 19 at tt as before, in 1,423 s with about five runs
sharing the cores. A second run of a conversion with a reset command
between the two was tried first, but the co-simulated controller lost its
ports after the reset (mismatched XSPICE and co-simulator input counts). The
wake bench holds power-down for 1 us after the supply ramp instead of 2 us
and drops start 0.14 us after ready instead of 0.48 us, which takes its run
from 19.25 to 17.85 us. A conversion at +0.8 ns at tt with the comparator
and op-amp of section 1.19 took 693 s against 763 s for the earlier drawing,
run side by side, and counted 58 in both, but that drawing is not taken
(section 1.19).

2.13 Conversion as a command bench
----------------------------------

The conversion bench became a command that writes the deck with signoff's
header and netlist and runs the model's block simulations on a second core
beside it. The command's deck and the landed plain deck, run side by side
on this machine at tt with up to four other runs, took 26 and 25 minutes
for one conversion (+0.8 and +0.4 ns), so nothing was gained or lost. The
command's deck counted 58 at +0.8 ns with tau 969.1 ps and 111.38 uA, the
figures of the CI run of 1498c47. The block simulations take about four
minutes on their own core, so they end long before the conversion.

2.14 Leg charge near the overlap
--------------------------------

The model first read the leg's charge at 0.2 and 0.5 ns only and drew a
straight segment between them. The detector's late pulse lasts its overlap,
353 ps at tt, so every clock's short pulse fell on that segment, and the
leg's curvature read as 0.25 count of the error at plus and minus 0.8 ns.
The leg bench now adds pulses of 0.3 and 0.4 ns after the others, outside
its straight-line fit, and the share is 0.05 count at tt, 0.07 at ss_cold
and 0.11 at ff_hot.

2.15 Path block for the model
-----------------------------

The path bench took 315 s at tt for its two runs of 1 us with steps capped
at 0.1 ns. Each conversion's model needs only the equal-duty tau, so the
block run sets path_runs=1, path_step=1n and path_last=6 on ngspice's command
line and measures clocks 2 to 5. It takes 49 s and reads tau 971.78 ps
against 972.06 ps from the whole path bench, whose own figures did not move.

2.16 Whole CI run on a slower machine
-------------------------------------

`.ci/run` on a clean clone of 2cc510b started at the same design as the
run of 1498c47, which took 64 minutes, with only the model's block
simulations added beside each conversion. On this machine (eight cores
sharing 8 MiB of last-level cache) each conversion took 29 to 35 minutes
with eight runs sharing the cores, against 12 to 14 minutes in the run of
1498c47, and each offset sample about 9 minutes. The wake runs, each about
two conversions long, started only after 87 minutes, behind the 11
conversions, the swap bench and the 20 offset samples, so the whole run
needs well over CI's 120 minutes on this machine. It had not ended when
these figures were recorded. The block simulations take about a tenth of
the run's core time. The fix lies in the conversion's cost
(conversion_time in signoff/pending).

2.17 Conversion settings and offset window for CI time
------------------------------------------------------

The CI run of 2cc510b did not end inside CI's 120 minutes. On this machine
one conversion at +0.8 ns at tt took 22 minutes alone (gear, reltol 1e-3,
trtol 0.5, 1 ns cap), and the files of that run show each conversion at
33 to 41 minutes while eight conversions and their block simulations
shared the eight cores. A profile of a 0.6 us cut put 54 % of the time in
the PSP model and 16 % in its maths calls, so the cost is PSP evaluations,
527 transistors times the Newton iterations. Eight copies of that cut run
at once took 1.3 times as long each as one alone, so eight runs at a time
is still the fastest use of the machine.

A 2 us cut of the conversion at tt was run with each setting below, each
beside one other run, with ngspice's own counts.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time
     - Accepted points
     - Rejected points
     - Iterations
   * - gear, reltol 1e-3, trtol 0.5, 1 ns cap (before)
     - 237 s
     - 9,412
     - 2,805
     - 39,352
   * - gear, reltol 1e-4, trtol 7, 1 ns cap
     - 209 s
     - 8,634
     - 2,567
     - 38,892
   * - trapezoidal, reltol 1e-4, trtol 7, 1 ns cap (taken)
     - 171 s
     - 6,815
     - 1,885
     - 30,961
   * - trapezoidal, reltol 1e-4, trtol 7, 5 ns cap
     - 164 s
     - 5,552
     - 1,889
     - 27,881

ngspice sets trtol to 1 wherever an XSPICE device is present, and only
'set xtrtol' lifts that. The conversion, swap, wake and powerdown benches
now run the trapezoidal rule at reltol 1e-4 and trtol 7, the tolerance of
the path bench, with the offset bench's 1 TOhm shunt. At reltol 1e-4 the
trapezoidal rule did not ring on the latches, as it did at 1e-3 (2.6). At
tt the whole conversions counted 6 and 58 at minus and plus 0.8 ns, as
before, with tau 973.7 and 969.5 ps against 972.1 ps from the path bench,
each in about 20.5 minutes with twelve runs sharing the cores. At +0.8 ns
the 83 dout bits matched the earlier settings' bit for bit, the two
outputs read 2 ns before each clk1 edge differed by at most 0.73 mV, and
dout changed only inside the strobe, 66 to 69 ns into the clock.
Beside them, the same deck at reltol 1e-5 (make sweep-tolerance, 46
minutes each) also counted 6 and 58, with tau 974.9 and 971.3 ps, 0.12 and
0.19 % above the CI settings' figures. Its dout bits at +0.8 ns held the
same ones, two of them one clock apart.

The offset bench's known-skew window was cut from sixteen clocks to eight,
its charge counted twice, which takes 0.8 us off each of the 20 samples.
Samples 1 to 8 read within 0.3 ps of the CI run of 2cc510b (sample 1
-23.91 against -23.83 ps, sample 6 13.52 against 13.79 ps).

A schedule of the CI run's benches in the order signoff starts them, with
the times seen on this machine, put the run of 2cc510b at about 165
minutes and the run with these changes at about 115, still over the 80
minutes allowed. conversion_time stays pending.

2.18 Truncation tolerance of the conversion
-------------------------------------------

Once the matrix solve took about 4 s of a 284 s run, the time went into
device loads at every Newton iteration, and the steps rejected for their
truncation error cost about a quarter of the points. A 3 us cut of the
conversion at tt and +0.8 ns was run with each setting below, five runs
side by side on the machine of 2.17, with ngspice's own counts.

.. list-table::
   :header-rows: 1

   * - Setting (trapezoidal, reltol 1e-4, 1 TOhm shunt)
     - Time
     - Iterations
     - Accepted points
     - Rejected points
   * - trtol 7, 1 ns cap (2.17)
     - 283.6 s
     - 55,384
     - 11,680
     - 3,517
   * - trtol 7, 1 ns cap, KLU
     - 278.6 s
     - 55,353
     -
     -
   * - trtol 7, 1 ns cap, abstol 1e-10, vntol 1e-5
     - 277.3 s
     - 53,663
     -
     -
   * - trtol 7, 5 ns cap
     - 266.0 s
     - 51,680
     - 9,973
     - 3,593
   * - trtol 15, 1 ns cap
     - 225.4 s
     - 44,181
     - 9,264
     - 2,368
   * - trtol 30, 1 ns cap
     - 184.7 s
     - 36,715
     - 7,604
     - 1,718
   * - gear maxord 2, trtol 15, 1 ns cap
     - 272.5 s
     - 56,702
     -
     -

Whole conversions at tt at plus and minus 0.8 ns were then run on the
present machine (one AMD EPYC, 32 MiB of last-level cache, eight cores),
six runs side by side. The table gives each setting's count and tau
against the path bench's 972.1 ps.

.. list-table::
   :header-rows: 1

   * - Setting
     - Counts at -0.8 and +0.8 ns
     - Tau (ps)
     - Time
     - Points
   * - trtol 7 (2.17)
     - 6 and 58
     - 973.7 and 969.5
     - 707 and 723 s
     - 37,123 and 37,323
   * - trtol 15 (taken)
     - 6 and 58
     - 970.3 and 969.1
     - 579 and 567 s
     - 29,026 and 28,973
   * - trtol 30
     - 42 and no count
     - 969.5 at -0.8 ns
     - 359 and 364 s
     - 22,869 and 23,141

At trtol 30 both conversions failed. At -0.8 ns an output fell to -13 mV
and the loop counted 42, and at +0.8 ns dout was 1 on 63 of the 64
counted clocks. Their waveforms were not read, so the setting was dropped
with its cause unknown. The waveforms of trtol 15 were read against those
of trtol 7. At -0.8 ns the 83 dout bits matched and the two outputs read
2 ns before each clk1 edge differed by at most 0.89 mV. At +0.8 ns the
outputs differed by at most 0.66 mV up to clock 72, where one pair of bits
came one clock apart (clocks 72 and 73), as at reltol 1e-5 in 2.17, and
3.9 mV after it. At trtol 15 the counts held and tau stayed within
0.31 % of the path bench, inside the 0.5 % of R13. The conversion, swap,
wake and powerdown benches now run at trtol 15, 1.25 times as fast as at
trtol 7 side by side. The offset bench keeps trtol 7, since its sample 1
read -24.23 ps at trtol 15 and -26.74 ps at trtol 30 against -23.91 ps, on
a row 3.3 ps inside its limit. `make sweep-tolerance` now runs the tight
deck at reltol 1e-5 and trtol 7.

2.19 Step cap and tolerances on a slower machine
------------------------------------------------

The CI run of f70fd4d did not end inside CI's 120 minutes. On the present
machine (one AMD EPYC, eight cores sharing 8 MiB of last-level cache) one
conversion at tt and +0.8 ns took 13 min 18 s alone against 6 min 04 s on
the machine of 2.18, 2.2 times as long, so the CI run of 3c65daf, which
took 62 minutes there, could take up to 2.2 times as long here. Each
setting below was run at tt with up to ten runs sharing the eight cores.

.. list-table::
   :header-rows: 1

   * - Setting
     - Bench
     - Result
     - Time
   * - 5 ns cap, trtol 15
     - conversion, minus and plus 0.8 ns
     - counts 4 and 58 against 6 and 58, tau 970.7 and 968.3 ps
     - 21 min for the pair
   * - 5 ns cap, trtol 15
     - offset, 20 samples
     - sample 11 stopped at 2.31 us with a time step too small at pd, the
       other 19 gave |mean| + 3 sigma of 47.2 ps (sample sigma)
     - about 10 min a sample
   * - 1 ns cap, trtol 15
     - offset, sample 11 alone
     - -5.13 ps against -5.80 ps at trtol 7
     - 325 s against 384 s
   * - trapezoidal, trtol 15
     - startup at tt
     - 0.598 us, final values within 1 uV of the same deck at reltol 1e-5
     - 0.8 times that of gear at trtol 7, three corners side by side

At minus 0.8 ns under the 5 ns cap, integrator B's output fell 63 mV
within clock 53, from 0.324 V to 0.261 V, while A moved 2 mV. dout then
stayed 0 to the end and the loop lost two counts. The cap stays at 1 ns on
every bench that holds the macro. The offset bench now runs at trtol 15.
Beside it, samples 1 and 11 at reltol 1e-5 and trtol 7 read -24.14 and
-5.58 ps, against -24.23 and -5.13 ps at trtol 15 and -23.91 and -5.80 ps
at trtol 7, so the looser truncation tolerance moves a sample by at most
0.45 ps from the tight run. The start-up bench runs at the trapezoidal
rule with trtol 15.

With these settings the CI run of 5d147b7 took 86 minutes on this machine,
of which 74 minutes went to the macro's rows and 8 minutes to the planted
faults, against the 80 minutes allowed. conversion_time stays pending.

2.20 Latch flip inside a long trapezoidal step
----------------------------------------------

On the redraw of 1.21 two runs of the CI run of 7df0bd7 stopped with a time
step too small and its cause unrecorded. The conversion at tt and zero skew
stopped at 2.374 us and the wake bench at ff_hot at 14.886 us, 64 and
76 ns after a clk1 edge, each while the comparator was deciding. A copy of the
tt deck saved the comparator's nodes. Over the last six accepted steps,
four of 0.67 to 0.75 ns and then 0.39 and 0.29 ns, set rose from 0.40 to
0.71 V and set_b fell from 1.20 to 0.59 V through the output latch's
threshold, and dout had begun to rise. Newton then failed at every step down to 1.25e-21 s with no
node named, and an iteration limit of 50 instead of 10 stopped it at the
same time. Under gear the same flip was taken in steps of 21 to 160 ps and
dout rose in about 1 ns. The redraw extracts 6 fF on set_b and reset_b
against 21 fF before, and the landed comparator's extraction in the same
deck ran past the stop. Why Newton fails at a vanishing step was not
found.

The settings below were run on copies of the two stopped decks, up to
eight runs side by side on the eight cores. The counts are read by the
project's measure code from each run's table.

.. list-table::
   :header-rows: 1

   * - Setting (reltol 1e-4 unless given)
     - Conversion at tt and zero skew
     - Wake at ff_hot
   * - trapezoidal, trtol 15
     - stopped at 2.374 us
     - stopped at 14.886 us
   * - trapezoidal, trtol 15, itl4 50
     - stopped at 2.374 us
     - not run
   * - trapezoidal, trtol 15, xmu 0.4
     - count 32, tau 967.5 ps, 418 s
     - stopped at 2.886 us
   * - trapezoidal, trtol 15, xmu 0.45
     - not run
     - first count 48
   * - gear, trtol 15
     - count 32, tau 968.5 ps, 579 s
     - stopped by hand before its end
   * - trapezoidal, trtol 7
     - count 32, tau 972.5 ps, 500 s
     - first count 44, 1,387 s
   * - trapezoidal, trtol 15, xmu 0.4, reltol 1e-5
     - count 32, tau 973.0 ps, 797 s
     - not run
   * - trapezoidal, trtol 7, reltol 1e-5
     - count 32, tau 974.7 ps, 970 s
     - not run

With xmu 0.45 the wake's first count moved from 44 to 48, and with xmu
0.4 the conversion's tau read 0.7 % short of the tight run, so the damping
is not used. Gear read tau 0.6 % short. The trapezoidal rule at trtol 7 ran
both decks through, read the wake's first count as the CI run of 5d147b7
did, and kept tau within 0.23 % of the tight run. Its 83 dout bits at zero
skew matched the tight run's, and the outputs read 2 ns before each clk1
edge differed from it by at most 0.20 mV. The conversion, wake, swap and
power-down benches, which hold the controller, now run at trtol 7. The
offset and start-up benches hold no XSPICE device and keep trtol 15, since
the offset bench's 20 samples at tt ran through on the redraw. A deck of
the extracted comparator alone, strobed 1,000 times at trtol 15 with inputs
0.05 to 8 mV apart, also ran through.

A conversion at tt and +0.8 ns took 676 s at trtol 7 against 617 s for the
landed drawing at its trtol 15, run side by side on eight cores sharing
32 MiB of last-level cache, both counting 58. With both at trtol 7, again
side by side, it took 651 s against 727 s, since the redraw carries 469 PSP
devices against 531. The CI run of 9148e9c then ran every conversion, wake,
swap and power-down run through at trtol 7 and took 45 minutes on the same
machine.

2.21 Offset samples stopped in a clock driver
---------------------------------------------

At trtol 15 one offset sample in about twenty stopped at ff_hot with a
time step too small in a bench clock driver, between 2.3 and 3.9 us (sample
17 of the CI run of cb53b51 at clk1, and sample 3 with the circuit of
section 1.23 at the clk1 driver's inner node at 2.51 us). That sample read
-6.68 ps at trtol 7, -6.72 ps at reltol 1e-5 and trtol 7, and -7.91 ps at
trtol 15 with a 3 fF load on the driver's inner node. The offset bench now
runs at trtol 7, where all twenty samples at ff_hot ran through. They took
9.6 minutes on eight cores, and the same circuit at trtol 15 took 9.7
minutes with one sample stopped early, neither run alone on the machine.
Run side by side on the same eight cores, two ff_hot samples took 3.5
minutes with this circuit at trtol 7 against 2.9 minutes with the circuit
of cb53b51 at trtol 15, about a fifth more, with the trtol change and the
larger devices not told apart.
