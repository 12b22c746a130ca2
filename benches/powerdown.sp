OCAST powerdown bench: idle current after a conversion at 0.8 ns, clocks running
* ============================================================================
* powerdown.sp            Analog supply current in power-down
* ============================================================================

.include blocks.spice

.param skew  = 0.8n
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
* Macro and controller
* ----------------------------------------------------------------------------

Xdut   avdd 0 clk1 clk2 iref pd_in rst_in dout ocast_analog

Vrstn  rstn_src  0 PULSE(0 {dvdd} 5n 100p 100p 1 2)
Vstart start_src 0 PULSE(0 {dvdd} 12n 100p 100p 1 2)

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

.save v(pd_in) v(ready) i(vavdd) v(xdut.xcore.xinta.xl1.far) v(xdut.xcore.xintb.xl1.far)

* The current is read over the second microsecond after power-down, when the
* divider capacitor and the op-amp nodes have settled.

* Integration, tolerances and step cap are those of the conversion bench.
.options method=trap reltol=1e-4 rshunt=1e12

.control
set xtrtol=7
tran 1n 10.3u 0 1n
meas tran off_at when v(pd_in)=0.6 rise=1 td=1u
let window_start = off_at + 1u
let window_stop  = off_at + 2u
meas tran idle avg i(vavdd) from=$&window_start to=$&window_stop
meas tran far_a_v avg v(xdut.xcore.xinta.xl1.far) from=$&window_start to=$&window_stop
meas tran far_b_v avg v(xdut.xcore.xintb.xl1.far) from=$&window_start to=$&window_stop
let iavdd_ua = -idle * 1e6
print iavdd_ua
.endc
.end
