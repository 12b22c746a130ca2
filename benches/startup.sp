OCAST startup bench: vcm, integrator outputs and delay biases after power-down release
* ============================================================================
* startup.sp              Settling of vcm, outputs and delay biases in reset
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

* Power-down is held for 1 us with the clocks running and released on the
* falling edge of clk1 at 1060 ns, as the controller releases it. Reset is
* then held for 30 clocks instead of 16, so that the value each node settles
* to can be read after the controller's reset would have ended at 2660 ns.
Vpd    pd_src  0 PWL(0 {vdd} 1060n {vdd} 1060.1n 0)
Vrst   rst_src 0 {vdd}
XG1    pd_b    pd_src  bench bench sg13_lv_pmos w=1u   l=0.13u ng=1
XG2    pd_b    pd_src  0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1
XG3    pd_in   pd_b    bench bench sg13_lv_pmos w=1u   l=0.13u ng=1
XG4    pd_in   pd_b    0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1
XG5    rst_b   rst_src bench bench sg13_lv_pmos w=1u   l=0.13u ng=1
XG6    rst_b   rst_src 0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1
XG7    rst_in  rst_b   bench bench sg13_lv_pmos w=1u   l=0.13u ng=1
XG8    rst_in  rst_b   0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

Xdut   avdd 0 clk1 clk2 iref pd_in rst_in dout ocast_analog
XWd    dout 0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(xdut.xcore.vcm) v(xdut.xcore.outa) v(xdut.xcore.outb) v(avdd)
.save v(xdut.xpath1.xdelay.nbias) v(xdut.xpath2.xdelay.nbias)

* The conversion bench's integration and truncation tolerance. At every
* corner they read the same settling times as gear at trtol 7, with final
* values within 0.01 mV, in four fifths of the time.
.options method=trap trtol=15

.control
tran 1n 4.06u 0 1n

* Each node is read once a clock, 2 ns before the falling edge of clk1 on
* which the controller could end the reset, and its final value is the last
* read. A node that ends away from its level (vcm off 2/7 of the supply by
* more than 10 %, an output more than 50 mV from vcm, a delay-cell bias
* outside 0.4 to 0.8 of the supply) never settled, and counts as the whole
* window, so a dead op-amp, divider or bias cannot pass. The delay-cell
* biases set tau, so they must settle with the rest.
let release = 1060n
let last = 30
let reads = vector(last)
let times = vector(last)
let k = 0
while k < last
  let times[k] = release + 98n + k * 100n
  let k = k + 1
end

let worst = 0
let window = times[last - 1] + 100n - release
let supply = v(avdd)[length(v(avdd)) - 1]
let index = 0
foreach node vcm outa outb bias1 bias2
  if index = 0
    let level = 2 / 7 * supply
    let allowed = 0.1 * level
    set probe = xcore.vcm
  end
  if index = 1 | index = 2
    let level = vcm_final
    let allowed = 50m
    set probe = xcore.$node
  end
  if index > 2
    let level = 0.6 * supply
    let allowed = 0.2 * supply
  end
  if index = 3
    set probe = xpath1.xdelay.nbias
  end
  if index = 4
    set probe = xpath2.xdelay.nbias
  end
  let k = 0
  while k < last
    let when = times[k]
    meas tran sample find v(xdut.$probe) at=$&when > /dev/null
    let reads[k] = sample
    let k = k + 1
  end
  let final = reads[last - 1]
  let settled = 0
  let k = last - 1
  while k >= 0
    if abs(reads[k] - final) > 1m
      let settled = times[k] + 100n - release
      break
    end
    let k = k - 1
  end
  if abs(final - level) > allowed
    let settled = window
  end
  let lowest = vecmin(reads) - final
  let highest = vecmax(reads) - final
  let settle_us = settled * 1e6
  let under_mv = lowest * 1e3
  let over_mv = highest * 1e3
  if index = 0
    let vcm_final = final
  end
  let index = index + 1
  echo "{$node}_final_v = $&final"
  echo "{$node}_settle_us = $&settle_us"
  echo "{$node}_under_mv = $&under_mv"
  echo "{$node}_over_mv = $&over_mv"
  if settled > worst
    let worst = settled
  end
end
let settle_us = worst * 1e6
echo "settle_us = $&settle_us"
.endc
.end
