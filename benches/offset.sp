OCAST offset bench: zero-skew offset from the net integrator charge
* ============================================================================
* offset.sp               Zero-skew offset, select alternating
* ============================================================================

.include blocks.spice

.param first = 10n
.param known = 0.2n

* ----------------------------------------------------------------------------
* Supplies, clocks and reference
* ----------------------------------------------------------------------------

Vavdd  avdd  0 PWL(0 0 {ramp} {vdd})
Vbench bench 0 PWL(0 0 {ramp} {vdd})

* clk2 is two sources in series. The first gives 36 edges in step with clk1,
* up to 3510 ns, and the second goes on from 3610 ns, late by the known skew.
Vclk1  clk1_src  0         PULSE(0 {vdd} {first}             100p 100p 49.9n 100n)
Vclk2  clk2_src  clk2_late PULSE(0 {vdd} {first}             100p 100p 49.9n 100n 36)
Vlate  clk2_late 0         PULSE(0 {vdd} {first+3600n+known} 100p 100p 49.9n 100n)
Xdrv1  bench clk1_src clk1 bench_driver
Xdrv2  bench clk2_src clk2 bench_driver

Xiref  avdd bench iref bench_iref

* ----------------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------------

* No controller. Each line changes 1 ns after a falling edge of clk1, as the
* controller's lines do, and reaches the macro through a bench driver.
* Power-down is released on the falling edge at 260 ns, where a start raised
* with the supplies would release it, and the integrators stay in reset for
* 16 clocks, until the falling edge at 1860 ns. The detector and the strobe
* are held by pd or rst, as in the macro, so the first pulse starts at
* 1910 ns.
.param release = {first+250n}
.param resume  = {release+1600n}
Vpd    pd_src   0 PWL(0 {vdd} {release+1n} {vdd} {release+1.1n} 0)
Vrst   rst_src  0 PWL(0 {vdd} {resume+1n}  {vdd} {resume+1.1n}  0)
Xdrvpd bench pd_src  pd_in  bench_driver
Xdrvrs bench rst_src rst_in bench_driver

* The select alternates every clock, changing at 60 ns while every input of
* the detector and the multiplexers is low.
Vsel   sel_src  0 PULSE(0 {vdd} {first+60n} 100p 100p 99.9n 200n)
Xdrvsl bench sel_src select bench_driver

* ----------------------------------------------------------------------------
* Paths, detector and integrators
* ----------------------------------------------------------------------------

Xctl    avdd 0 pd_in rst_in select pd pdb rst hold selectb spare ocast_control
Xbias   avdd 0 iref pd pdb iopa iopb idly1 idly2              ocast_bias
Xpath1  avdd 0 clk1 pd pdb select  idly1 clk1a late1          ocast_path
Xpath2  avdd 0 clk2 pd pdb selectb idly2 clk2a late2          ocast_path
Xpfd    avdd 0 clk1a clk2a hold up dn                         ocast_pfd
Xstrobe avdd 0 late1 late2 hold strobe                        ocast_strobe
Xcore   avdd 0 up dn rst strobe pd pdb iopa iopb decision     ocast_core

XW1  pd       0 cparasitic c=30f
XW2  pdb      0 cparasitic c=30f
XW3  rst      0 cparasitic c=10f
XW4  hold     0 cparasitic c=5f
XW5  select   0 cparasitic c=8f
XW6  selectb  0 cparasitic c=8f
XW7  clk1a    0 cparasitic c=5f
XW8  clk2a    0 cparasitic c=5f
XW9  late1    0 cparasitic c=5f
XW10 late2    0 cparasitic c=5f
XW11 up       0 cparasitic c=5f
XW12 dn       0 cparasitic c=5f
XW13 strobe   0 cparasitic c=5f
XW14 iopa     0 cparasitic c=10f
XW15 iopb     0 cparasitic c=10f
XW16 idly1    0 cparasitic c=10f
XW17 idly2    0 cparasitic c=10f
XW18 spare    0 cparasitic c=2f
XW19 decision 0 cparasitic c=8f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(xcore.inma) v(xcore.outa) v(xcore.inmb) v(xcore.outb)

* The leg's far end moves within tens of picoseconds. At a relative
* tolerance of 1e-3 the trapezoidal rule rang on it through the dump, the
* charge of each pulse wandered by up to 1 mV from clock to clock, and the
* nominal sample read -10.0 ps against -2.1 ps at 1e-4 and -1.2 ps at 1e-5.
* At 1e-4 a 1 ns step cap reads -1.2 ps, as the 0.2 ns cap of the conversion
* bench does within a picosecond, in a fifth less time. The widest mismatch
* sample read 31.2 ps here and 28.6 ps at 1e-5.

* A 1 TOhm shunt on every node lets a mismatch sample run through that
* otherwise stopped at 672 ns with a time step too small at iref. It draws
* under 1 pA from the virtual grounds, about 0.6 fC over the sixteen clocks,
* and equally on both sides.

* At trtol 15 about one sample in twenty stopped at ff_hot with a time step
* too small in a bench clock driver, between 2.3 and 3.9 us. At trtol 7 that
* sample ran through and read within 0.04 ps of reltol 1e-5. Keep the 1 ns
* cap, since at 5 ns sample 11 stopped at 2.31 us with a time step too small
* at pd.
.options method=trap reltol=1e-4 trtol=7 rshunt=1e12

* Each integrator's charge is read as the voltage across its capacitor, 45 ns
* after the first, the seventeenth and the thirty-third pulse and just before
* the strobe, so every read follows a pulse and a comparator kick alike.
* Within a clock the kick moves the outputs by 30 mV and the virtual grounds
* by 25 mV, which settle only late in the clock, so neither an output alone
* nor a read at the first pulse, 50 ns after the reset ends, gives the charge.
* The read times follow from first and release.

* The sixteen clocks at zero skew come first and eight at the known skew
* follow in the same run. The known window only scales the offset, so it is
* half as long and its charge counts twice, which takes 0.8 us off every
* sample. Both outputs fall about 2 mV less in the first window, which still
* holds their rise out of reset, so each side's response carries that common
* step and the net charge does not.
.control
tran 1n 4.356u 0 1n
let across_a = v(xcore.inma) - v(xcore.outa)
let across_b = v(xcore.inmb) - v(xcore.outb)
meas tran a_start find across_a at=1955n
meas tran b_start find across_b at=1955n
meas tran a_turn  find across_a at=3555n
meas tran b_turn  find across_b at=3555n
meas tran a_stop  find across_a at=4355n
meas tran b_stop  find across_b at=4355n
let charge_a_zero  = a_turn - a_start
let charge_b_zero  = b_turn - b_start
let charge_a_known = 2 * (a_stop - a_turn)
let charge_b_known = 2 * (b_stop - b_turn)

* Each side's response to the known skew, 200 ps, is printed, so that a
* side that has lost it shows at once.
let net_zero  = charge_a_zero - charge_b_zero
let net_known = charge_a_known - charge_b_known
let offset_ps = -net_zero / (net_known - net_zero) * 200
let response_a_mv = (charge_a_known - charge_a_zero) * 1e3
let response_b_mv = (charge_b_known - charge_b_zero) * 1e3
print offset_ps
print response_a_mv
print response_b_mv
.endc
.end
