# OCAST

OCAST is a first-order delta-sigma time-to-digital converter hard macro on
IHP SG13G2, built from sg13_lv devices at 1.2 V. It measures the skew between
two repeating 10 MHz edges, clk1 and clk2, over plus and minus 0.9 ns at
tau/32 (about 31 ps) a count, draws about 100 uA from avdd while converting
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

## 2. Results

The table lists the figures of one whole sign-off run (`signoff run
signoff/ocast.toml` by `.ci/run` on a clean clone of commit e5f1f3c, 68
minutes on eight cores). No layout has been drawn yet, so every figure is
from the schematic with estimated wire loads, and the rows that ask for the
extracted core are met on the schematic only. Counts are count errors
against 32(1 + skew/tau), with tau from the replica path pair in the same
run.

| Row | Limit | Corners | Result (schematic) | Status |
|---|---|---|---|---|
| count_typical | within 1.5 count | tt, -0.8 to +0.8 ns | +0.21, +0.10, 0.00, -0.12, -0.32 | met |
| count_corners | within 1.5 count | all, -0.8, 0, +0.8 ns | tt +0.21 to -0.32, ss_cold +0.87 to -1.01, ff_hot +0.07 to -0.17 | met, not yet extracted |
| swap_sum | 63 to 65 | tt, 0.4 ns | 64 (45 and 19) | met |
| offset | \|mean\| + 3 sigma within 50 ps | tt, 20 samples | -1366 ps, samples from -1844 to +55 ps | unmet, pending |
| supply_current | at most 130 uA | tt | 100.4 uA | met |
| powerdown_current | at most 1 uA | ff_hot | 0.634 uA | met |
| wake_repeat | within 1 count | all | 0 at every corner | met |
| wake_ready | at most 8.5 us | all | 7.96 us | met |
| wake_count (own row) | within 1.5 count | all, 40 % and 60 % duty | tt -1.18, ss_cold -0.03, ff_hot -0.64 | met |
| opamp_pm | at least 50 degrees | all | tt 62.2, ss_cold 71.5, ff_hot 52.2 | met, not yet extracted |
| model_agreement | within 1 count | tt | no model yet | pending |
| logic_bench, logic_reset, flow rows | | | not built yet | pending |

Over the same run tau read 973 to 978 ps at tt, 985 to 990 ps at ss_cold and
942 to 946 ps at ff_hot, and the lowest integrator output was 0.15 V (ss_cold,
zero skew). The wake bench counts 44, 45 and 45 in both conversions at tt,
ss_cold and ff_hot.

## 3. Use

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

## 4. Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | controller and its d_cosim wrappers |
| benches/ | ngspice decks, one a specification row or block |
| python/ | waveform measurements used by the benches |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurement code, with their cases |
| doc/ | design review and design failures |
