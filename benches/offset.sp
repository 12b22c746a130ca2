OCAST offset bench: zero-skew offset from the net integrator charge
* ============================================================================
* offset.sp               Zero-skew offset, select alternating
* ============================================================================

.include blocks.spice

.param skew  = 0
.param first = 10n

* ----------------------------------------------------------------------------
* Supplies, clocks and reference
* ----------------------------------------------------------------------------

Vavdd  avdd  0 PWL(0 0 {ramp} {vdd})
Vbench bench 0 PWL(0 0 {ramp} {vdd})

Vclk1  clk1_src 0 PULSE(0 {vdd} {first}      100p 100p 49.9n 100n)
Vclk2  clk2_src 0 PULSE(0 {vdd} {first+skew} 100p 100p 49.9n 100n)
Xdrv1  bench clk1_src clk1 bench_driver
Xdrv2  bench clk2_src clk2 bench_driver

Xiref  avdd bench iref bench_iref

* ----------------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------------

* No controller: power-down stays low, the integrators leave reset on the
* falling edge at 560 ns, and the select alternates every clock at 60 ns,
* while every input is low. The detector is held for two more clocks and
* again after sixteen pulses, so both charge reads fall where the outputs
* have settled and the strobe is low.
Vpd    pd_src   0 0
Vrst   rst_src  0 PWL(0 {vdd} 560n {vdd} 560.1n 0)
Vhold  hold_src 0 PWL(0 {vdd} 760n {vdd} 760.1n 0 2360n 0 2360.1n {vdd})
Vsel   sel_src  0 PULSE(0 {vdd} {first+60n} 100p 100p 99.9n 200n)
XS1    select   sel_src  bench bench sg13_lv_pmos w=1u   l=0.13u ng=1
XS2    select   sel_src  0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1
XH1    holdb    hold_src bench bench sg13_lv_pmos w=1u   l=0.13u ng=1
XH2    holdb    hold_src 0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1
XH3    hold     holdb    bench bench sg13_lv_pmos w=1u   l=0.13u ng=1
XH4    hold     holdb    0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Paths, detector and integrators
* ----------------------------------------------------------------------------

Xctl    avdd 0 pd_src rst_src select pd pdb rst unused selectb spare ocast_control
Xbias   avdd 0 iref pd pdb iopa iopb idly1 idly2              ocast_bias
Xpath1  avdd 0 clk1 pd pdb select  idly1 clk1a late1          ocast_path
Xpath2  avdd 0 clk2 pd pdb selectb idly2 clk2a late2          ocast_path
Xpfd    avdd 0 clk1a clk2a hold up dn                         ocast_pfd
Xstrobe avdd 0 late1 late2 pd strobe                          ocast_strobe
Xcore   avdd 0 up dn rst strobe pd pdb iopa iopb decision     ocast_core

XW1 pd      0 cparasitic c=30f
XW2 pdb     0 cparasitic c=30f
XW3 rst     0 cparasitic c=10f
XW4 hold    0 cparasitic c=5f
XW5 select  0 cparasitic c=8f
XW6 selectb 0 cparasitic c=8f
XW7 clk1a   0 cparasitic c=5f
XW8 clk2a   0 cparasitic c=5f
XW9 late1   0 cparasitic c=5f
XW10 late2  0 cparasitic c=5f
XW11 up     0 cparasitic c=5f
XW12 dn     0 cparasitic c=5f
XW13 strobe 0 cparasitic c=5f
XW14 iopa   0 cparasitic c=10f
XW15 iopb   0 cparasitic c=10f
XW16 idly1  0 cparasitic c=10f
XW17 idly2  0 cparasitic c=10f
XW18 spare  0 cparasitic c=2f
XW20 unused 0 cparasitic c=2f
XW19 decision 0 cparasitic c=8f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The charge is read at 740 ns, before the first pulse at 810 ns, and at
* 2740 ns, 430 ns after the sixteenth, each time 30 ns after a rising edge.
.save v(xcore.outa) v(xcore.outb)

* The figure is a ratio of two charges from the same circuit, which the
* eased tolerance leaves far below a picosecond.
* The tolerance and the 0.2 ns step cap are those of the conversion bench,
* where larger steps let a settled latch of the detector flip.

* A 1 TOhm shunt on every node lets mismatch sample 8 run through, which
* otherwise stops at 672 ns with a time step too small at iref. It draws
* under 1 pA from the virtual grounds, about 0.6 fC over the sixteen clocks,
* and equally on both sides.
.options method=trap reltol=1e-3 rshunt=1e12

.control
tran 1n 2.75u 0 0.2n
meas tran a_start find v(xcore.outa) at=740n
meas tran b_start find v(xcore.outb) at=740n
meas tran a_stop  find v(xcore.outa) at=2740n
meas tran b_stop  find v(xcore.outb) at=2740n
let net_zero = (b_stop - b_start) - (a_stop - a_start)
set net_zero = $&net_zero

alterparam skew = 0.2n
reset
tran 1n 2.75u 0 0.2n
meas tran a_start_known find v(xcore.outa) at=740n
meas tran b_start_known find v(xcore.outb) at=740n
meas tran a_stop_known  find v(xcore.outa) at=2740n
meas tran b_stop_known  find v(xcore.outb) at=2740n
let net_known = (b_stop_known - b_start_known) - (a_stop_known - a_start_known)

* The first run's result is carried over as a variable, because its vectors
* stay with the first plot.
let offset_ps = -$net_zero / (net_known - $net_zero) * 200
print offset_ps
.endc
.end
