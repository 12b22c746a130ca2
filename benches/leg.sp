OCAST leg bench: charge of ocast_leg against pulse width
* ============================================================================
* leg.sp                  Leg charge against pulse width, 0.1 to 2.5 ns
* ============================================================================

* A 0 V source between the leg and the inverting input measures the current,
* so the corner value of C does not scale the charge.

.include ../spice/ocast_bias.spice
.include ../spice/ocast_vcm.spice
.include ../spice/ocast_opamp.spice
.include ../spice/ocast_leg.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDD   avdd  0  {vdd}
VBS   bsup  0  {vdd}
VPD   pd    0  0
VPDB  pdb   0  {vdd}

* iref from a PMOS source on avdd; its diode sits on a bench supply
IREF  bdiode 0 5u
XP1   bdiode bdiode bsup bsup sg13_lv_pmos w=2u l=2u ng=1
XP2   iref   bdiode avdd avdd sg13_lv_pmos w=2u l=2u ng=1
XB    avdd 0 iref pd pdb ibias idummy1 idummy2 idummy3 ocast_bias
XP3   idummy1 idummy1 avdd avdd sg13_lv_pmos w=4u l=2u ng=1
XP4   idummy2 idummy2 avdd avdd sg13_lv_pmos w=4u l=2u ng=1
XP5   idummy3 idummy3 avdd avdd sg13_lv_pmos w=4u l=2u ng=1

XV    avdd 0 pd pdb vcm ocast_vcm

* ----------------------------------------------------------------------------
* Virtual ground: op-amp, 4 pF and 1.5 pF as in ocast_integrator, follower
* switch until 200 ns
* ----------------------------------------------------------------------------

XA    avdd 0 vcm inm out ibias pd pdb ocast_opamp
XC    inm  out cap_cmim w=51.6u l=51.6u
XG    inm  0   cap_cmim w=31.6u l=31.6u
XF    out  rstg inm 0 sg13_lv_nmos w=1u l=0.13u ng=1
XK    avdd out avdd avdd sg13_lv_pmos w=2u l=1u ng=1
VRST  rstin 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
XR1   rstmid rstin 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XR2   rstmid rstin bsup bsup sg13_lv_pmos w=1u l=0.13u ng=1
XR3   rstg rstmid 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XR4   rstg rstmid bsup bsup sg13_lv_pmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Leg under test and its pulse driver
* ----------------------------------------------------------------------------

XL    avdd 0 vcm legvg pulse ocast_leg
VQ    legvg inm 0
XW1   legvg 0 cparasitic c=3f
XW2   pulse 0 cparasitic c=5f

* Half-height widths 0.1, 0.2, 0.5, 1.0, 1.5, 2.0, 2.5, 0.3 and 0.4 ns at
* 400 ns + k 200 ns. The last two give the model the charge near the
* detector's overlap and stay out of the line.
VPIN  pin 0 pwl(0 0
+ 400n 0    400.1n {vdd}  400.2n 0
+ 600n 0    600.1n {vdd}  600.2n {vdd}  600.3n 0
+ 800n 0    800.1n {vdd}  800.5n {vdd}  800.6n 0
+ 1000n 0   1000.1n {vdd} 1001.0n {vdd} 1001.1n 0
+ 1200n 0   1200.1n {vdd} 1201.5n {vdd} 1201.6n 0
+ 1400n 0   1400.1n {vdd} 1402.0n {vdd} 1402.1n 0
+ 1600n 0   1600.1n {vdd} 1602.5n {vdd} 1602.6n 0
+ 1800n 0   1800.1n {vdd} 1800.3n {vdd} 1800.4n 0
+ 2000n 0   2000.1n {vdd} 2000.4n {vdd} 2000.5n 0)
* The last inverter is the detector's output stage, 2 um and 4 um. A driver
* twice as strong hid a loss that only the conversion showed.
XD1   pmid  pin  0    0    sg13_lv_nmos w=4u l=0.13u ng=1
XD2   pmid  pin  bsup bsup sg13_lv_pmos w=8u l=0.13u ng=1
XD3   pulse pmid 0    0    sg13_lv_nmos w=2u l=0.13u ng=1   $ as ocast_pfd XM26
XD4   pulse pmid bsup bsup sg13_lv_pmos w=4u l=0.13u ng=1   $ as ocast_pfd XM25

* ----------------------------------------------------------------------------
* Charges and the straight-line fit
* ----------------------------------------------------------------------------

* Each window runs from 20 ns before one pulse to 20 ns before the next, so
* the slow tail of each pulse, the line following the virtual ground back
* to vcm, stays in its own window.

* The far end rises above avdd when the drive opens and falls below vcm when
* the dump releases, and rest takes both excursions from the virtual ground.
* The intercept holds what is left of them. The residual is the larger of
* its size and the worst width's distance from the line.

* The line is fitted from 0.2 ns, since the detector never gives a leg a
* shorter pulse (the overlap bench, leg_pulse_min). The 0.1 ns pulse is
* still driven, and its charge is printed apart as short_fc.
.control
save i(vq) v(xl.far) v(avdd) v(vcm) v(out)
tran 10p 2300n 0 1n
let q=integ(i(vq))
meas tran qa0 find q at=380n
meas tran qa1 find q at=580n
meas tran qa2 find q at=780n
meas tran qa3 find q at=980n
meas tran qa4 find q at=1180n
meas tran qa5 find q at=1380n
meas tran qa6 find q at=1580n
meas tran qa7 find q at=1780n
meas tran qa8 find q at=1980n
meas tran qa9 find q at=2180n

* The idle current (drive device leakage, nA at ff_hot) is read before the
* first pulse, where nothing else flows, and taken out of every window.
meas tran ileak avg i(vq) from=300n to=380n
let qleak=ileak*200e-9
let leg_idle_na=ileak*1e9

compose tw values 0.2 0.5 1.0 1.5 2.0 2.5
let qf=tw*0
let short_fc=(qa1-qa0-qleak)*1e15
let qf[0]=(qa2-qa1-qleak)*1e15
let qf[1]=(qa3-qa2-qleak)*1e15
let qf[2]=(qa4-qa3-qleak)*1e15
let qf[3]=(qa5-qa4-qleak)*1e15
let qf[4]=(qa6-qa5-qleak)*1e15
let qf[5]=(qa7-qa6-qleak)*1e15

let n=6
let st=n*mean(tw)
let sq=n*mean(qf)
let stt=n*mean(tw*tw)
let stq=n*mean(tw*qf)
let slope_ua=(n*stq-st*sq)/(n*stt-st*st)
let intercept_fc=(sq-slope_ua*st)/n
let worst_residual_fc=vecmax(abs(qf-(intercept_fc+slope_ua*tw)))
let residual_fc=abs(intercept_fc)
if worst_residual_fc > residual_fc
  let residual_fc=worst_residual_fc
end

* Far-end excursions around the 2.5 ns pulse. Above avdd the drive device's
* drain junction is forward biased.
meas tran supply  find v(avdd) at=1599n
meas tran common  find v(vcm)  at=1599n
meas tran far_top max  v(xl.far) from=1599n to=1610n
meas tran far_low min  v(xl.far) from=1599n to=1610n
let far_over_avdd_mv=(far_top-supply)*1e3
let far_under_vcm_mv=(common-far_low)*1e3

* Each width's charge feeds the model, and the output step of the widest
* pulse gives it the integrating capacitance.
let charge_200ps_fc=qf[0]
let charge_300ps_fc=(qa8-qa7-qleak)*1e15
let charge_400ps_fc=(qa9-qa8-qleak)*1e15
let charge_500ps_fc=qf[1]
let charge_1000ps_fc=qf[2]
let charge_1500ps_fc=qf[3]
let charge_2000ps_fc=qf[4]
let charge_2500ps_fc=qf[5]
meas tran out_before find v(out) at=1599n
meas tran out_after  find v(out) at=1780n
let out_step_mv=(out_before-out_after)*1e3

* The current at rest grows with the output's fall from vcm. Its rise from
* before the first pulse to 200 ns after the last, over that fall, is the
* model's integrator leak.
meas tran late_idle avg i(vq) from=2200n to=2300n
meas tran late_out find v(out) at=2300n
meas tran late_common find v(vcm) at=2300n
let late_idle_na=late_idle*1e9
let out_fall_mv=(late_common-late_out)*1e3

print leg_idle_na
print short_fc
print charge_200ps_fc
print charge_300ps_fc
print charge_400ps_fc
print charge_500ps_fc
print charge_1000ps_fc
print charge_1500ps_fc
print charge_2000ps_fc
print charge_2500ps_fc
print out_step_mv
print late_idle_na
print out_fall_mv
print slope_ua
print intercept_fc
print worst_residual_fc
print residual_fc
print far_over_avdd_mv
print far_under_vcm_mv
.endc

.end
