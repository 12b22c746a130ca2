OCAST swap bench: two conversions at 0.4 ns, the second with the clock pins exchanged
* ============================================================================
* swap.sp                 Counts with the clock pins exchanged
* ============================================================================

.include blocks.spice

.param skew     = 0.4n
.param first    = 10n
.param exchange = 86

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vavdd  avdd  0 PWL(0 0 {ramp} {vdd})
Vbench bench 0 PWL(0 0 {ramp} {vdd})

* ----------------------------------------------------------------------------
* Clocks and reference
* ----------------------------------------------------------------------------

* Each pin's clock is two pulse trains in series. The first runs for the
* first conversion's clocks and stops, the second starts at the following
* clock with the skew moved to the other pin. The exchange falls in the
* power-down between the conversions.
Vclk1  clk1_src  clk1_next PULSE(0 {vdd} {first}                       100p 100p 49.9n 100n {exchange})
Vnext1 clk1_next 0         PULSE(0 {vdd} {first+exchange*100n+skew}    100p 100p 49.9n 100n)
Vclk2  clk2_src  clk2_next PULSE(0 {vdd} {first+skew}                  100p 100p 49.9n 100n {exchange})
Vnext2 clk2_next 0         PULSE(0 {vdd} {first+exchange*100n}         100p 100p 49.9n 100n)
Xdrv1  bench clk1_src clk1 bench_driver
Xdrv2  bench clk2_src clk2 bench_driver

Xiref  avdd bench iref bench_iref

* ----------------------------------------------------------------------------
* Macro and controller
* ----------------------------------------------------------------------------

Xdut   avdd 0 clk1 clk2 iref pd_in rst_in dout ocast_analog

* start falls once the first ready has risen, and rises again after the
* exchange, so the controller powers the macro down and runs a whole second
* conversion, reset included.
Vrstn  rstn_src  0 PULSE(0 {dvdd} 5n 100p 100p 1 2)
Vstart start_src 0 PWL(0 0 12n 0 12.1n {dvdd} 8.3u {dvdd} 8.3001u 0 8.7u 0 8.7001u {dvdd})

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

.save v(clk1) v(clk2) v(pd_in) v(rst_in) v(ready) v(dout)
.save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)

* Integration, tolerances and step cap are those of the conversion bench.
.options method=trap reltol=1e-4 rshunt=1e12

.control
set xtrtol=7
tran 1n 17.05u 0 1n
set wr_singlescale
set wr_vecnames
wrdata swap.dat clk1 clk2 pd_in rst_in ready dout count0 count1 count2 count3 count4 count5 count6
.endc
.end
