OCAST comparator bench: input offset and decision delay
* ============================================================================
* comparator.sp           Comparator offset search and decision delay
* ============================================================================

.include ../spice/ocast_comparator.spice

* ----------------------------------------------------------------------------
* Supplies and strobe driver
* ----------------------------------------------------------------------------

Vavdd  avdd  0 {vdd}
Vavss  avss  0 0
Vbench bench 0 {vdd}

* The strobe comes through an inverter pair on the bench supply. Its period is
* one clock: high from 10 ns to 55 ns, then low until the next clock.
Vclk   clk_ideal 0 PULSE(0 {vdd} 10n 100p 100p 44.9n 100n)
XD1    clk_b  clk_ideal bench bench sg13_lv_pmos w=2u l=0.13u ng=1
XD2    clk_b  clk_ideal 0     0     sg13_lv_nmos w=1u l=0.13u ng=1
XD3    strobe clk_b     bench bench sg13_lv_pmos w=4u l=0.13u ng=2
XD4    strobe clk_b     0     0     sg13_lv_nmos w=2u l=0.13u ng=1
XW1    strobe 0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Inputs and load
* ----------------------------------------------------------------------------

* inp steps up 2 mV at 80 ns and back at 180 ns, between strobes, for the
* delay run. The offset search reads dout at 50 ns, before the first step.
Vinm   inm 0 0.3
Vinp   inp 0 DC 0.3
Vstep  inp_step inp PWL(0 0 80n 0 80.1n 2m 180n 2m 180.1n 0)

XDUT   avdd avss inp_step inm strobe dout ocast_comparator

* dout feeds a buffer inverter and the two multiplexer selects.
XL1    dout_b dout avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XL2    dout_b dout avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XW2    dout 0 cparasitic c=6f

.save v(dout) v(dout_b) v(strobe)

* ----------------------------------------------------------------------------
* Offset search and delay
* ----------------------------------------------------------------------------

.control
set noaskquit
let lo = -12m
let hi = 12m
let vcm = 0.3
let step = 0
while step < 18
  let mid = (lo + hi) / 2
  let level = vcm + mid
  alter vinp dc = $&level
  tran 50p 50n 0 50p
  let last = length(v(dout)) - 1
  let decision = v(dout)[last] - v(dout_b)[last]
  if decision > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let trip = (lo + hi) / 2
let offset_mv = trip * 1000
echo offset_mv = $&offset_mv

* Delay run: 1 mV below the trip point for the first strobe, 1 mV above for
* the second, 1 mV below again for the third.
let level = vcm + trip - 1m
alter vinp dc = $&level
tran 50p 290n 0 50p
let half = 0.5 * maximum(v(strobe))
meas tran t_rise_strobe when v(strobe)=$&half rise=2 > /dev/null
meas tran t_rise_dout when v(dout)=$&half rise=1 td=100n > /dev/null
meas tran t_fall_strobe when v(strobe)=$&half rise=3 > /dev/null
meas tran t_fall_dout when v(dout)=$&half fall=1 td=200n > /dev/null
let delay_up = (t_rise_dout - t_rise_strobe) * 1e9
let delay_down = (t_fall_dout - t_fall_strobe) * 1e9
let delay_ns = delay_up
if delay_down > delay_up
  let delay_ns = delay_down
end
echo delay_ns = $&delay_ns
.endc

.end
