OCAST wake bench: power-down, then two conversions by handshake
* ============================================================================
* wake.sp                 First and second conversion after power-down
* ============================================================================

.include blocks.spice

.param skew  = 0.4n
.param first = 10n

* ----------------------------------------------------------------------------
* Supplies, clocks and reference
* ----------------------------------------------------------------------------

Vavdd  avdd  0 PWL(0 0 {ramp} {vdd})
Vbench bench 0 PWL(0 0 {ramp} {vdd})

* clk1 at 40 % duty and clk2 at 60 %, the pins' extremes, so that clk2 is
* still high when power-down is released on the falling edge of clk1.
Vclk1  clk1_src 0 PULSE(0 {vdd} {first}      100p 100p 39.9n 100n)
Vclk2  clk2_src 0 PULSE(0 {vdd} {first+skew} 100p 100p 59.9n 100n)
Xdrv1  bench clk1_src clk1 bench_driver
Xdrv2  bench clk2_src clk2 bench_driver

Xiref  avdd bench iref bench_iref

* ----------------------------------------------------------------------------
* Macro and controller
* ----------------------------------------------------------------------------

Xdut   avdd 0 clk1 clk2 iref pd_in rst_in dout ocast_analog

* Power-down with the clocks running until 1 us. start then falls once ready
* has risen, and rises again 0.4 us later for the second conversion.
Vrstn  rstn_src  0 PULSE(0 {dvdd} 5n 100p 100p 1 2)
Vstart start_src 0 PWL(0 0 1u 0 1.0001u {dvdd} 9.25u {dvdd} 9.2501u 0 9.65u 0 9.6501u {dvdd})

Ain    [dout start_src rstn_src clk1] [dout_d start_d rstn_d clk1_d] to_logic
Actrl  [dout_d start_d rstn_d clk1_d] [c6_d c5_d c4_d c3_d c2_d c1_d c0_d ready_d rst_d pd_d] controller
Aout   [c6_d c5_d c4_d c3_d c2_d c1_d c0_d ready_d rst_d pd_d] [count6 count5 count4 count3 count2 count1 count0 ready rst_in pd_in] to_analog

* Vectors run from the most significant bit, as ocast_cosim.sv lists them.
.model to_logic   adc_bridge (in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p)
.model controller d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ocast_cosim.vvp"] delay=1n)
.model to_analog  dac_bridge (out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Tau comes from the macro's own paths in the first conversion.
.save v(clk1) v(clk2) v(xdut.clk1a) v(xdut.clk2a) v(pd_in) v(rst_in) v(ready) v(dout)
.save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)

* Integration, tolerances and step cap are those of the conversion bench.
.options method=trap reltol=1e-4 rshunt=1e12

.control
set xtrtol=7
tran 1n 17.85u 0 1n
let clk1a = v(xdut.clk1a)
let clk2a = v(xdut.clk2a)
set wr_singlescale
set wr_vecnames
wrdata wake.dat clk1 clk2 clk1a clk2a pd_in rst_in ready dout count0 count1 count2 count3 count4 count5 count6
.endc
.end
