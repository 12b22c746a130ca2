# OCAST

OCAST is a first-order delta-sigma time-to-digital converter hard macro on
IHP SG13G2, built from sg13_lv devices at 1.2 V. It measures the skew between
two repeating 10 MHz edges, clk1 and clk2, over plus and minus 0.9 ns at
tau/32 (about 31 ps) a count, draws about 110 uA from avdd while converting
and a fraction of a microampere in power-down. Firmware raises start, waits for
ready, reads count[6:0] and drops start, after which the macro powers itself
down.

Its defining technique is the pseudo-differential resistor charge pump. Up
and down pulses switch rppd resistors from avdd into the virtual grounds of
two integrators held near 0.35 V, so the pulse current does not follow the
integrator outputs. Between pulses each resistor's far end first dumps its
own charge to vcm and then rests on its op-amp's inverting input, so neither
the resistor's capacitance nor the op-amp offset moves any charge.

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

The table lists the figures of one whole sign-off run (`make test` by
`.ci/run` on a clean clone of commit CI_COMMIT, CI_MINUTES minutes on eight
cores). Every bench that holds the core simulates the extraction of its
eight drawn leaves (op-amp, leg, reset switches, capacitor pair, sense
networks, divider, start-up timer and comparator) and the schematics of the
blocks outside the core. Those figures are marked extracted. Counts are
count errors against 32(1 + skew/tau), with tau from the macro's own paths
in the same run.

CI_TABLE

## 3. Layout

The core is drawn in Magic from the kit's device generators by
layout/draw.tcl, which `make layout` runs. Each leaf has a short placement
script in layout/cells/ that orders its devices in rows, and
layout/lib.tcl reads the leaf's schematic, places the generated devices and
wires every net on fixed metal3 tracks in the channels between rows, with
metal4 spines joining the channels. The wiring follows the netlist and the
rows as placed and makes no search. The two integrating capacitors stand
side by side in common-centroid order, both legs are drawn alike with their
eight segments as separate resistors joined in metal, and the two op-amps
and the comparator inputs are mirrored about the core's axis. The core
measures CORE_AREA um2. The figure shows it.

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
20 seeds, and conversions at plus and minus 0.8 ns at the CI tolerance and
at one ten times tighter. SWEEP_STATUS

## 5. Use

Two tools are required beyond the kit: ngspice with d_cosim and Icarus
Verilog, and the project's sign-off command `signoff`. The sign-off verdict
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

`.ci/run` installs what the build needs (pytest and numpy in a virtual
environment, and the Debian packages make and python3-venv), builds the
controller from source and runs `make test`.

## 6. Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | controller and its d_cosim wrappers |
| benches/ | ngspice decks, one a specification row or block |
| layout/ | drawing scripts of the core, its leaves and the GDS steps |
| sweeps/ | sweep recorder, crossings and the recorded results |
| python/ | waveform measurements used by the benches |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurement code, with their cases |
| doc/ | design review and design failures |
