OCAST swap bench: two macros at 0.4 ns, the second with its clock pins exchanged
* ============================================================================
* swap.sp                 Counts with the clock pins exchanged
* ============================================================================

.include blocks.spice

.param skew  = 0.4n
.param first = 10n

* ----------------------------------------------------------------------------
* Supplies, clocks and references
* ----------------------------------------------------------------------------

Vavdd  avdd  0 PWL(0 0 {ramp} {vdd})
Vbench bench 0 PWL(0 0 {ramp} {vdd})

Vclka  clka_src 0 PULSE(0 {vdd} {first}      100p 100p 49.9n 100n)
Vclkb  clkb_src 0 PULSE(0 {vdd} {first+skew} 100p 100p 49.9n 100n)
Xdrva  bench clka_src clka bench_driver
Xdrvb  bench clkb_src clkb bench_driver

Xiref1 avdd bench iref1 bench_iref
Xiref2 avdd bench iref2 bench_iref

* ----------------------------------------------------------------------------
* Macros and their controllers
* ----------------------------------------------------------------------------

* The first macro takes the early edge on clk1, the second on clk2.
Xdut   avdd 0 clka clkb iref1 pd_in rst_in dout ocast_analog
Xswap  avdd 0 clkb clka iref2 swap_pd_in swap_rst_in swap_dout ocast_analog

Vrstn  rstn_src  0 PULSE(0 {dvdd} 5n 100p 100p 1 2)
Vstart start_src 0 PULSE(0 {dvdd} 12n 100p 100p 1 2)

* Vectors run from the most significant bit, as ocast_cosim_pair.sv lists them.
Ain    [swap_dout clkb dout start_src rstn_src clka] [swap_dout_d clkb_d dout_d start_d rstn_d clka_d] to_logic
Actrl  [swap_dout_d clkb_d dout_d start_d rstn_d clka_d]
+      [s6_d s5_d s4_d s3_d s2_d s1_d s0_d sready_d srst_d spd_d
+       c6_d c5_d c4_d c3_d c2_d c1_d c0_d ready_d rst_d pd_d] controllers
Aout   [s6_d s5_d s4_d s3_d s2_d s1_d s0_d sready_d srst_d spd_d
+       c6_d c5_d c4_d c3_d c2_d c1_d c0_d ready_d rst_d pd_d]
+      [swap_count6 swap_count5 swap_count4 swap_count3 swap_count2 swap_count1 swap_count0 swap_ready swap_rst_in swap_pd_in
+       count6 count5 count4 count3 count2 count1 count0 ready rst_in pd_in] to_analog

.model to_logic    adc_bridge (in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p)
.model controllers d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ocast_cosim_pair.vvp"] delay=1n)
.model to_analog   dac_bridge (out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(ready) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
.save v(swap_ready) v(swap_count0) v(swap_count1) v(swap_count2) v(swap_count3) v(swap_count4) v(swap_count5) v(swap_count6)

* Integration, tolerance and step cap are those of the conversion bench.
.options method=gear reltol=1e-3 trtol=0.5

.control
tran 1n 8.25u 0 1n
set wr_singlescale
set wr_vecnames
wrdata swap.dat ready count0 count1 count2 count3 count4 count5 count6 swap_ready swap_count0 swap_count1 swap_count2 swap_count3 swap_count4 swap_count5 swap_count6
.endc
.end
