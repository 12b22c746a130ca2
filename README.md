# OCAST

OCAST is a first-order delta-sigma time-to-digital converter hard macro on
IHP SG13G2, built from sg13_lv devices at 1.2 V. It measures the skew between
two repeating 10 MHz edges, clk1 and clk2, over plus and minus 0.9 ns at
tau/32 (about 31 ps) a count, draws tens of microamperes while converting and
a fraction of a microampere in power-down. Firmware raises start, waits for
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

The table lists the figures of the named CI run, each marked by what was
simulated. No layout has been drawn yet, so every transistor figure is from
the schematic with estimated wire loads.

RESULTS_TABLE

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
