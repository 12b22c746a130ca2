OCAST comparator bench: offset, smallest overdrive and decision delay
* ============================================================================
* comparator.sp           Comparator offset, overdrive and strobe one-shot
* ============================================================================

.include ../spice/ocast_strobe.spice
.include ../spice/ocast_sense.spice
.include ../spice/ocast_comparator.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vavdd  avdd  0 {vdd}
Vavss  avss  0 0
Vbench bench 0 {vdd}
Vpd    pd    0 0

* ----------------------------------------------------------------------------
* Clock and strobe one-shot
* ----------------------------------------------------------------------------

* The 10 MHz clock is high for 52 ns, as the delayed clocks are in the
* macro. It starts high and falls at 10 ns, so the strobes rise near 10
* and 110 ns.
Vclk   clk 0 PULSE({vdd} 0 10n 100p 100p 47.9n 100n)

* Delayed clocks, each ending in a copy of the delay cell's restoring inverter
XC1    clk1_b clk    bench bench sg13_lv_pmos w=2u l=0.13u ng=1
XC2    clk1_b clk    0     0     sg13_lv_nmos w=1u l=0.13u ng=1
XC3    late1  clk1_b bench bench sg13_lv_pmos w=4u l=0.35u ng=2   $ as ocast_delay XM11
XC4    late1  clk1_b 0     0     sg13_lv_nmos w=2u l=0.6u  ng=1   $ as ocast_delay XM12
XC5    clk2_b clk    bench bench sg13_lv_pmos w=2u l=0.13u ng=1
XC6    clk2_b clk    0     0     sg13_lv_nmos w=1u l=0.13u ng=1
XC7    late2  clk2_b bench bench sg13_lv_pmos w=4u l=0.35u ng=2   $ as ocast_delay XM11
XC8    late2  clk2_b 0     0     sg13_lv_nmos w=2u l=0.6u  ng=1   $ as ocast_delay XM12
XW1    late1  0 cparasitic c=8f                                   $ to the mux and the strobe
XW2    late2  0 cparasitic c=8f                                   $ to the mux and the strobe

XS     avdd avss late1 late2 pd strobe ocast_strobe
XW3    strobe 0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Inputs through the sense networks, and the load on dout
* ----------------------------------------------------------------------------

* Each source stands for an integrator output and reaches the comparator
* through its own ocast_sense, which holds the StrongARM's kick for about
* 25 ns, so every decision leaves the next strobe a kick of its own.
Vinm   source_inm 0 0.3
Vinp   source_inp 0 PWL(0 0.3 1n 0.3)
XTM    avss source_inm inm ocast_sense
XTP    avss source_inp inp ocast_sense

XDUT   avdd avss inp inm strobe dout ocast_comparator

* dout feeds a buffer inverter and the two multiplexer selects
XL1    dout_b dout avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XL2    dout_b dout avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XW4    dout 0 cparasitic c=6f

* The latch would otherwise start at its metastable point and kick the
* inputs by about 2 mV when it falls to one side just before the strobe.
.param preset = 0
.ic v(dout) = {preset}

* ----------------------------------------------------------------------------
* Offset, overdrive and delay
* ----------------------------------------------------------------------------

.control
set noaskquit
save v(avdd) v(strobe) v(dout) v(xdut.set) v(xdut.reset)
let common = 0.3
let supply = 0

* Trip point, one strobe a step
* The sign of the StrongARM outputs' race at the end of the strobe gives the
* decision, so a slow decision that has not yet reached the latch still
* counts and the trip is not shifted by the strobe's width. A strobe that
* follows another 100 ns later finds the tail node still charged and trips
* 0.04 to 0.07 mV higher (tt, ff_hot), which the rising overdrive takes in.
* Steps are capped at 0.1 ns, since a 0.5 ns cap read the trip 15 uV high.
let lo = -8m
let hi = 8m
let step = 0
while step lt 14
  let mid = (lo + hi) / 2
  let level = common + mid
  alter @vinp[pwl] = [ 0 $&level 1n $&level ]
  tran 50p 70n 0 0.1n
  let supply = v(avdd)[0]
  let half = 0.5 * supply
  let race = v(xdut.set) - v(xdut.reset)
  meas tran offset_end when v(strobe)=$&half fall=1
  meas tran offset_race find race at=offset_end
  if offset_race gt 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let trip = (lo + hi) / 2
if abs(trip) gt 7.9m
  echo "Error: the trip point lies outside the search range"
end
let offset_mv = trip * 1e3
echo "offset_mv = $&offset_mv"

* Smallest overdrive, rising and falling dout
* The latch starts in the opposite state, the first strobe holds it with
* the source 5 mV beyond the trip, and the source steps to the trial
* overdrive at once. The sense networks still hold 0.3 % (ff_hot) to 1.6 %
* (ss_cold) of that step at the second strobe, so the figure errs high by
* up to 0.08 mV. dout is read just before the next rising clock edge.
let overdrive_rise_mv = 0
let overdrive_fall_mv = 0
let delay_rise_ns = 0
let delay_fall_ns = 0
let strobe_ns = 0
foreach direction 1 -1
  if $direction gt 0
    alterparam preset = 0
  else
    alterparam preset = $&supply
  end
  reset

  let lo = 0.01m
  let hi = 5m
  let decided = 0
  let step = 0
  while step lt 7
    let mid = sqrt(lo * hi)
    let first = common + trip - $direction * 5m
    let second = common + trip + $direction * mid
    alter @vinp[pwl] = [ 0 $&first 0.1n $&first 0.2n $&second ]
    tran 50p 160n 0 0.1n
    let half = 0.5 * v(avdd)[0]
    let race = v(xdut.set) - v(xdut.reset)
    meas tran previous_end when v(strobe)=$&half fall=1
    meas tran previous_race find race at=previous_end
    meas tran trial_start when v(strobe)=$&half rise=2
    meas tran trial_end when v(strobe)=$&half fall=2
    meas tran before find v(dout) at=trial_start
    meas tran after find v(dout) at=157n
    if $direction * previous_race gt -0.3
      echo "Error: the first strobe did not decide the opposite state"
    end
    if trial_end gt 157n
      echo "Error: the strobe outlasts the clock's low phase"
    end
    if abs(after - before) gt half
      let hi = mid
      let decided = 1
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end
  if decided eq 0
    echo "Error: no overdrive up to 5 mV changes dout inside one strobe"
  end

* Decision delay at 1 mV overdrive
  let first = common + trip - $direction * 5m
  let second = common + trip + $direction * 1m
  alter @vinp[pwl] = [ 0 $&first 0.1n $&first 0.2n $&second ]
  tran 50p 160n 0 0.1n
  let half = 0.5 * v(avdd)[0]
  meas tran delay_start when v(strobe)=$&half rise=2
  meas tran delay_end when v(strobe)=$&half fall=2
  meas tran delay_dout when v(dout)=$&half cross=1 td=$&delay_start
  if $direction gt 0
    let overdrive_rise_mv = hi * 1e3
    let delay_rise_ns = (delay_dout - delay_start) * 1e9
    let strobe_ns = (delay_end - delay_start) * 1e9
  else
    let overdrive_fall_mv = hi * 1e3
    let delay_fall_ns = (delay_dout - delay_start) * 1e9
  end
  destroy all
end

let overdrive_min_mv = overdrive_rise_mv
if overdrive_fall_mv gt overdrive_min_mv
  let overdrive_min_mv = overdrive_fall_mv
end
let delay_ns = delay_rise_ns
if delay_fall_ns gt delay_ns
  let delay_ns = delay_fall_ns
end
echo "overdrive_rise_mv = $&overdrive_rise_mv"
echo "overdrive_fall_mv = $&overdrive_fall_mv"
echo "overdrive_min_mv = $&overdrive_min_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "strobe_ns = $&strobe_ns"
.endc

.end
