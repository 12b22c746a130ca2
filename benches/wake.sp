OCAST wake bench: long power-down, then two conversions by handshake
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

* Power-down with the clocks running until 2 us. start then falls once ready
* has risen, and rises again for the second conversion.
Vrstn  rstn_src  0 PULSE(0 {dvdd} 5n 100p 100p 1 2)
Vstart start_src 0 PWL(0 0 2u 0 2.0001u {dvdd} 10.6u {dvdd} 10.6001u 0 11u 0 11.0001u {dvdd})

Ain    [dout start_src rstn_src clk1] [dout_d start_d rstn_d clk1_d] to_logic
Actrl  [dout_d start_d rstn_d clk1_d] [c6_d c5_d c4_d c3_d c2_d c1_d c0_d ready_d rst_d pd_d] controller
Aout   [c6_d c5_d c4_d c3_d c2_d c1_d c0_d ready_d rst_d pd_d] [count6 count5 count4 count3 count2 count1 count0 ready rst_in pd_in] to_analog

* Vectors run from the most significant bit, as ocast_cosim.sv lists them.
.model to_logic   adc_bridge (in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p)
.model controller d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ocast_cosim.vvp"] delay=1n)
.model to_analog  dac_bridge (out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Replica pair for tau
* ----------------------------------------------------------------------------

* The replica selects are complementary, as in the macro, and change every clock at 80 ns, after clk2 has fallen.
Vrep   rep   0 PWL(0 0 {ramp} {vdd})
Vsel   sel_src 0 PULSE(0 {vdd} {first+80n} 100p 100p 99.9n 200n)
XS1    rep_sel1 sel_src  rep rep sg13_lv_pmos w=1u   l=0.13u ng=1
XS2    rep_sel1 sel_src  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
XS3    rep_sel2 rep_sel1 rep rep sg13_lv_pmos w=1u   l=0.13u ng=1
XS4    rep_sel2 rep_sel1 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1

Xrbias rep 0 rep_iref 0 rep rep rep rep_idly1 rep_idly2          ocast_bias
Xriref rep bench rep_iref bench_iref
Xrp1   rep 0 clk1 0 rep rep_sel1 rep_idly1 rep_out1 rep_late1      ocast_path
Xrp2   rep 0 clk2 0 rep rep_sel2 rep_idly2 rep_out2 rep_late2      ocast_path
Xrpfd  rep 0 rep_out1 rep_out2 0 rep_up rep_dn                    ocast_pfd
Xrstb  rep 0 rep_late1 rep_late2 0 rep_strobe                     ocast_strobe
XWr1   rep_out1   0 cparasitic c=5f
XWr2   rep_out2   0 cparasitic c=5f
XWr3   rep_late1  0 cparasitic c=5f
XWr4   rep_late2  0 cparasitic c=5f
XWr5   rep_up     0 cparasitic c=15f
XWr6   rep_dn     0 cparasitic c=15f
XWr7   rep_strobe 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(clk1) v(clk2) v(rep_sel1) v(rep_sel2) v(rep_out1) v(rep_out2) v(pd_in) v(rst_in) v(ready) v(dout)
.save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)

* The tolerance and the 0.2 ns step cap are those of the conversion bench,
* where larger steps let a settled latch of the detector flip.
.options method=trap reltol=1e-3

.control
tran 1n 19.5u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata wake.dat clk1 clk2 rep_sel1 rep_sel2 rep_out1 rep_out2 pd_in rst_in ready dout count0 count1 count2 count3 count4 count5 count6
.endc
.end
