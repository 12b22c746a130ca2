# OCAST

OCAST is a first-order delta-sigma time-to-digital converter hard macro on
IHP SG13G2, built from sg13_lv devices at 1.2 V. It measures the skew between
two repeating 10 MHz edges, clk1 and clk2, over plus and minus 0.9 ns at
tau/32 (about 31 ps) a count, draws about 110 uA from avdd while converting
and a fraction of a microampere in power-down. Firmware raises start, waits for
ready, reads count[6:0] and drops start, after which the macro powers itself
down. The datasheet, with the wake-up procedure, the transfer function and
the model, is doc/datasheet.rst.

Its defining technique is the pseudo-differential resistor charge pump. Up
and down pulses switch rppd resistors from avdd into the virtual grounds of
two integrators held near 0.35 V, so the pulse current does not follow the
integrator outputs. Between pulses each resistor's far end first dumps its
own charge to vcm and then rests on its op-amp's inverting input, so the
resistor's capacitance does not empty into the integrator. When the far end
moves from vcm to the inverting input, the far end's and the line's
capacitance take the op-amp's offset times their value from the virtual
ground, so each leg moves the zero-skew offset by 3.4 to 4.6 ps per mV of
op-amp offset. The op-amp's fold sinks are sized for that.

## 1. Block diagram

The figure shows the signal flow of one clock.

```
              +-----------+   clk1a  +-----------+ up  +------------------+
 clk1 ------->| ocast_path|--------->|           |---->| integrator A     |--- outA --+
      dout -->|  delay+mux|  late1   | ocast_pfd |     | op-amp, 4 pF,    |           |
              +-----------+---+      |           |     | ocast_leg        |           v
              +-----------+   |      |           | dn  +------------------+     +------------+
 clk2 ------->| ocast_path|---|----->|           |---->| integrator B     |-outB->| comparator |--> dout
     doutb -->|  delay+mux|   |      +-----------+     +------------------+     +------------+
              +-----------+   |  late2                    ^ vcm (ocast_vcm)          ^ strobe
                              +----------> ocast_strobe ------------------------------+

 iref --> ocast_bias --> op-amps, delay cells         ocast_ctrl (SystemVerilog): start, ready,
                                                       count[6:0], pd and integrator reset
```

The bit dout selects the delayed input of the clk1 path and the direct input
of the clk2 path when it is 1, and the reverse when it is 0. The loop
balances the charge of the two integrators, so the number of ones in 64
clocks is 32(1 + skew/tau), with skew positive when clk1 leads and tau the
measured path delay difference between the two multiplexer states.

The core (ocast_core) holds the two integrators, the divider and the
comparator. Its devices all sit in eight drawn leaves: the op-amp
(ocast_opamp), the resistor leg with its sequencer (ocast_leg), the reset
switches (ocast_reset), both integrating capacitors in one common-centroid
pair (ocast_capacitors), the comparator's input networks (ocast_sense), the
vcm divider (ocast_vcm), the start-up timer (ocast_timer) and the comparator
(ocast_comparator). The integrator and core subcircuits hold wiring only.

## 2. Results

The table lists the figures of the sign-off run of this design, `.ci/run`
on a clean clone of commit f7adf72, which took 55 minutes on eight cores
sharing 32 MiB of last-level cache and ended SIGNOFF OPEN with
leg_pair_offset alone unmet. Each conversion ran the model's block simulations beside it.
Every bench that holds the core simulates the extraction of its eight drawn
leaves (op-amp, leg, reset switches, capacitor pair, sense networks,
divider, start-up timer and comparator) and the schematics of the blocks
outside the core.
Those figures are marked extracted. Counts are count errors against
32(1 + skew/tau), with tau from the macro's own paths in the same run.

| Row | Limit | Corners | Result (extracted core) | Status |
|---|---|---|---|---|
| count_typical | within 1.5 count | tt, -0.8 to +0.8 ns | +0.31, +0.13, 0.00, -0.16, -0.42 | met |
| count_corners | within 1.5 count | all, -0.8, 0, +0.8 ns | tt +0.31 to -0.42, ss_cold +0.98 to -0.14, ff_hot +0.17 to -0.26 | met |
| swap_sum | 63 to 65 | tt, 0.4 ns | 64 (45 and 19) | met |
| offset | \|mean\| + 3 sigma within 50 ps | tt, ss_cold, ff_hot, 20 samples | tt 30.3 ps (mean -1.4, sigma 9.6), ss_cold 39.0 ps (mean -2.0, sigma 12.4), ff_hot 29.8 ps (mean -2.8, sigma 9.0) | met |
| supply_current | at most 130 uA | tt | 113.2 uA | met |
| powerdown_current | at most 1 uA | ff_hot | 0.846 uA | met |
| wake_repeat | within 1 count | all | 0 at every corner | met |
| wake_ready | at most 8.5 us | all | 7.96 us | met |
| wake_count (own row) | within 1.5 count | all, 40 % and 60 % duty | tt -1.19, ss_cold -0.07, ff_hot -0.66 | met |
| opamp_pm | at least 50 degrees | all | tt 81.9, ss_cold 92.3, ff_hot 69.9 | met |
| startup_settle (own row) | at most 1.0 us, vcm, outputs and delay biases | all | 0.498 at every corner | met |
| leg_residual (own row) | at most 1 fC | tt, 20 samples | 0.17 fC | met |
| leg_pair_offset (own row) | \|mean\| + 3 sigma within 15 ps | tt, ss_cold, ff_hot, 20 samples | tt 9.9 ps, ss_cold 19.6 ps, ff_hot 9.0 ps | unmet at ss_cold, pending |
| leg_pulse_min (own row) | at least 200 ps | all | tt 405, ss_cold 669, ff_hot 276 | met |
| model_agreement | within 1 count | tt, five skews | count_gap 0 at every skew (model 6, 19, 32, 45, 58) | met |
| comparator_offset (own row) | within 0.1 mV | all | tt +0.019, ss_cold +0.013, ff_hot +0.023 mV | met |
| circuit_share (own row) | within 0.6 count | all, plus and minus 0.8 ns | tt +0.01 and +0.015, ss_cold +0.035 and 0.00, ff_hot +0.025 and +0.03 (model) | met |
| model_zero (own row) | 31 to 33 | all | 32 at every corner (model) | met |
| model_inl (stretch) | at most 0.5 count | all | tt 0.036, ss_cold 0.048, ff_hot 0.026 (model) | met |
| logic_bench | 0 failures | one | 0 over 44,292 clock edges | met |
| logic_reset | 0 unknown outputs | one | 0 | met |
| flow_violations | 0 | slow and fast | 0 (density rules left to chip assembly) | met |
| flow_setup, flow_hold | at least 0 ns | slow and fast | 8.620 ns setup (slow), 0.111 ns hold (fast) | met |
| flow_derate | at least 5 % | slow and fast | 5 % | met |

The leg's dump NAND now closes at each pulse's leading edge and the op-amp's
fold sinks have four times their area (doc/failures.rst 1.23). The offset
row read 114.3 ps at ff_hot and 52.2 ps at ss_cold before these changes,
in the CI run of cb53b51, and wake_count -1.66 count at ff_hot. The
leg_pair_offset row drives both legs from one driver into ideal virtual
grounds, so that only the legs' own mismatch reaches it. It reads a sigma
of 3.2, 6.1 and 3.0 ps at tt, ss_cold and ff_hot, against 3.8, 8.2 and
24.0 ps before, and misses its 15 ps at ss_cold. The converting current
rose from 108.8 to 113.2 uA with the longer sinks. The offset bench now
runs at trtol 7, since at trtol 15 one sample in about twenty stopped in a
bench clock driver at ff_hot.

In the same run the planted circuit fault bias_clamp_phase (tests/faults)
was caught by startup_settle at 3.10 us at every corner, the detector
fault pfd_up_stage by model_zero with the model's count at zero skew moved
to 34 to 36 at the three corners, and the controller fault
ctrl_settle_short by logic_bench with 24,180 failures. Over the run
tau read 969 to 975 ps at tt, 981 to 988 ps at ss_cold and 939 to 942 ps at
ff_hot, the lowest integrator output was 0.157 V (ss_cold, zero skew), and
the counts at minus and plus 0.8 ns were 6 and 58 at tt, 7 and 58 at ss_cold
and 5 and 59 at ff_hot. The model counted every conversion as the
transistors did but one, 6 against 7 at ss_cold and -0.8 ns, where
count_gap is printed and gates nothing. Every conversion printed 483 PSP
devices in the extracted macro.

The delay cells' tau follows the clock duty. With clk1 at 40 % and clk2
at 60 % the path bench reads a gap between tau1 and tau2 of 47.8 ps at tt,
34 ps at ss_cold and 54 ps at ff_hot (schematic of the paths, outside CI),
against under 1 ps at equal duty, which the wake_count row sees as an
offset of the first count after release. That row read -1.66 count at
ff_hot before the leg's dump NAND was closed at the leading edge
(doc/failures.rst 1.23) and reads -0.66 count now. Five delay cells
without the duty term are recorded in doc/failures.rst (1.18), and
none is in the circuit.

The drawn cells are checked one configuration each in the same run. Every
one ended SIGNOFF PASS with DRC and LVS clean, with the figures below.

| Configuration | Area (um2) | Row | Result (extracted) |
|---|---|---|---|
| ocast_opamp | 3,192 | opamp_dc_gain, at least 60 dB | 69.2 dB, worst |
| ocast_comparator | 2,472 | comparator_decision, at most 18.5 ns | 17.2 ns at ff_hot, worst |
| ocast_sense | 1,495 | sense_time_constant, 15 to 26 ns | 16.6 to 24.1 ns |
| ocast_capacitors | 12,285 | cap_pair_ratio, 0.995 to 1.005 | 1.0002 at every corner |
| ocast_reset | 2,251 | reset_break_before_join, at least 1 ns | 2.5 ns at ff_hot, worst |
| ocast_leg | 2,147 | leg_residual_charge, within 1 fC | -0.36 fC, worst |
| ocast_vcm | 2,927 | vcm_divider_ratio, 0.28 to 0.29 | 0.2843 to 0.2847 |
| ocast_timer | 2,072 | timer_window, 400 to 1000 ns | 518 to 781 ns |
| ocast_core | 66,767 | core_reset_level, at most 5 mV | 0.62 mV, worst |

The planted layout fault opamp_miller_plate (tests/faults) was caught by
LVS in the ocast_opamp configuration. Outside CI, `signoff sim` of the leg
bench on the present leg over 20 seeds read residuals of at most 0.21,
0.24 and 0.12 fC at tt, ss_cold and ff_hot.

## 3. Layout

The core is drawn in Magic from the kit's device generators by
layout/draw.tcl, which `make layout` runs. Each leaf has a script of its own
in layout/cells/ that places every device and draws every wire at the
coordinates it states, and layout/lib.tcl keeps only the device, via,
wire, pin and label helpers. No script reads a schematic, assigns tracks or
searches for a route. The Tcl scripts hold 990 lines together.

The comparator's input pair stands in common-centroid order, inm inp inp
inm on the left and its mirror on the right, and the two halves of the
comparator, latch included, are mirror images about one axis and wired
alike, each pair of mirrored tracks between static neighbours. Both op-amps,
both legs and both reset leaves are one drawing each, placed mirrored about
the core's axis, and the two integrating capacitors stand in common-centroid
order. Devices take few, wide fingers where the matching allows, chosen from
the schematic at every corner before drawing, so the macro extracts as
483 PSP devices through ocast_analog. The core measures 66,767 um2, both
in the CI run of f7adf72. The figure shows it.

![OCAST core layout](doc/ocast_core.png)

Each leaf and the whole core have a configuration of kind analog
(signoff/ocast_*.toml) that runs DRC, LVS and one row on that cell alone.
layout/core_netlist.py writes the core's netlist without wire loads for
the whole-core LVS, and layout/extblock.py adds the resistor block layer
(111/0) that Magic does not write. No GDS or extraction is committed.

## 4. Sweeps outside CI

`make sweeps` runs the long sweeps and records each in sweeps/results.md
with the command that made it, failures included: the blocks' shortest
benches at the specification's crossings (sweeps/crossings.toml), the
conversions at plus and minus 0.9 ns at every corner and crossing, 20-sample
conversions at plus and minus 0.8 ns, the path and comparator benches over
20 seeds, the offset bench over 40 seeds at ss_cold, and conversions at
plus and minus 0.8 ns at the CI tolerance and at one ten times tighter. The
crossings, corners, offset, seeds and tolerance sweeps were run for the
figures here, on the extracted core where a bench holds it. Every sweep
recorded there predates the leg and op-amp changes of doc/failures.rst
1.23 and was not run again on them.
The 20-sample conversions were not run, and stand in signoff/pending. The
conversions at plus and minus 0.9 ns (commit f357c48) erred by at most 1.34
count at the three corners (ss_cold, +0.9 ns) and 1.10 count at the five
crossings (ff_hot_slow_passives, +0.9 ns). At the crossings every block
worked, and opamp_pm and startup_settle, with the delay biases, were met at
each. Tau reached 1217 ps at ss, 85 C and 1.08 V, and the path bench's gap
between tau1 and tau2 at 40 and 60 % duty read 33 to 58 ps. The comparator
bench's decision delay reached 20.3 to 23.2 ns at three crossings, which is
listed in signoff/pending. Over 20 seeds at tt the path bench read tau from
961 to 990 ps (sigma 8.3 ps) with a direct skew sigma of 5.4 ps, and the
comparator an offset of 0.61 mV mean and 0.40 mV sigma. At tt the
conversions at minus and plus 0.8 ns counted 6 and 58 both at reltol 1e-4
with trtol 15, the CI tolerance of that run, and at reltol 1e-5 with
trtol 7, with tau 0.47 and 0.23 % apart.

## 5. Use

The tools required beyond the kit are ngspice with d_cosim, Icarus
Verilog, Yosys and OpenROAD with the stock OpenROAD flow scripts, and the
project's sign-off command `signoff`. The sign-off verdict
is the last line that `signoff run` prints, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which `make test` prints.

One conversion at the typical corner, printing the count and the other
figures of the conversion bench:

```
make conversion SKEW=0.4n
```

The tests, the whole sign-off run and the pending list:

```
make test
```

The controller's bench, its reset test in Icarus and its OpenROAD flow run
alone as `make logic`, `make logic-reset` and `make flow`. The datasheet's
plots are drawn from a whole sign-off run's folder:

```
build/venv/bin/python doc/plots.py build/signoff/ocast/spec
```

`.ci/run` installs what the build and the tests need (pytest, numpy and
matplotlib in a virtual environment, and the Debian packages make and
python3-venv), builds the controller from source and runs `make test`. It
ends with the wall time of every configuration, check and bench, the block
runs of the command benches counted apart, read from signoff's run folders
by python/run_times.py, and the whole run's time with the machine's cores
and last-level cache.

## 6. Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | controller and its d_cosim wrappers |
| benches/ | ngspice decks, one a specification row or block |
| benches/logic/ | controller bench, its reference model and the reset test |
| flow/ | OpenROAD flow settings, constraints and script for the controller |
| layout/ | drawing scripts of the core, its leaves and the GDS steps |
| sweeps/ | sweep recorder, crossings and the recorded results |
| python/ | loop model, its block simulations, the command benches, the waveform measurements and the run-time table |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the model, the measurements and the flow script, with their cases and planted faults |
| doc/ | datasheet, its plot script and plots, design review and design failures |
