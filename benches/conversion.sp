OCAST conversion bench: one conversion of the whole macro with its controller
* ============================================================================
* conversion.sp           One whole conversion at one skew
* ============================================================================

.include blocks.spice

* The skew comes from signoff's header alone, so the deck sets no default.
.param first = 10n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The bench drivers have a supply of their own, so that avdd carries the
* macro and its reference source alone.
Vavdd  avdd  0 PWL(0 0 {ramp} {vdd})
Vbench bench 0 PWL(0 0 {ramp} {vdd})

* ----------------------------------------------------------------------------
* Clocks and reference
* ----------------------------------------------------------------------------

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
* python/bench.py links the controller into the run's folder.
.model to_logic   adc_bridge (in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p)
.model controller d_cosim (simulation="ivlng" sim_args=["ocast_cosim.vvp"] delay=1n)
.model to_analog  dac_bridge (out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Tau comes from the macro's own paths. At every counted clock dout picks the
* delayed clk1 path or the delayed clk2 path, so both path outputs are saved.
.save v(clk1) v(clk2) v(xdut.clk1a) v(xdut.clk2a) v(pd_in) v(rst_in) v(ready) v(dout)
.save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) i(vavdd)
.save v(xdut.xcore.outa) v(xdut.xcore.outb)

* Any XSPICE device makes ngspice cut the truncation tolerance trtol from 7
* to 1 for the whole circuit, unless xtrtol sets it. The run keeps the path
* bench's reltol 1e-4 with the trapezoidal rule at ngspice's own trtol 7.
* At trtol 15 the redrawn comparator's latch flipped inside 0.3 to 0.7 ns
* steps and the run stopped there with a time step too small, and at 30 the
* loop lost its count (doc/failures.rst 2.18 and 2.20).
* The 1 TOhm shunt on every node ends a time step too small at iref, as in
* the offset bench, and leaks 1 pA a volt.
.options method=trap reltol=1e-4 rshunt=1e12

.control
set xtrtol=7
tran 1n 8.25u 0 1n
let i_avdd = i(vavdd)
let clk1a = v(xdut.clk1a)
let clk2a = v(xdut.clk2a)
let outa = v(xdut.xcore.outa)
let outb = v(xdut.xcore.outb)
set wr_singlescale
set wr_vecnames
wrdata conversion.dat clk1 clk2 clk1a clk2a pd_in rst_in ready dout count0 count1 count2 count3 count4 count5 count6 i_avdd outa outb
.endc
.end
