OCAST leg_intercept bench: charge of ocast_leg alone against pulse width
* ============================================================================
* leg_intercept.sp        Leg charge at four widths into an integrator
* ============================================================================

.include ../spice/ocast_leg.spice
.include ../spice/ocast_opamp.spice

* ----------------------------------------------------------------------------
* Supplies and the virtual ground
* ----------------------------------------------------------------------------

* The virtual ground is an op-amp with the integrator's 4 pF and 1.5 pF, so
* that its bump during a pulse takes part as in the core. A 0 V source
* between the leg and the inverting input counts the leg's charge.
VDD   avdd  0 {vdd}
VBS   bsup  0 {vdd}
VPD   pd    0 0
VPDB  pdb   0 {vdd}
VCM   vcm   0 {2 * vdd / 7}

IREF  bsup  bdiode 2.5u
XN1   bdiode bdiode 0 0 sg13_lv_nmos w=2u l=2u ng=1
XN2   ibias  bdiode 0 0 sg13_lv_nmos w=2u l=2u ng=1

XA    avdd 0 vcm inm out ibias pd pdb ocast_opamp
XC    inm  out cap_cmim w=51.6u l=51.6u
XG    inm  0   cap_cmim w=31.6u l=31.6u

* Follower switch until 150 ns, so that the output starts at vcm
VRST  rstin 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
XF    out  rstg inm 0 sg13_lv_nmos w=1u l=0.13u ng=1
XR1   rstmid rstin 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XR2   rstmid rstin bsup bsup sg13_lv_pmos w=1u l=0.13u ng=1
XR3   rstg rstmid 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XR4   rstg rstmid bsup bsup sg13_lv_pmos w=1u l=0.13u ng=1

XDUT  avdd 0 vcm vg pulse ocast_leg
VQ    vg    inm 0
XW1   vg    0 cparasitic c=3f

* ----------------------------------------------------------------------------
* Pulses through a two-inverter driver
* ----------------------------------------------------------------------------

* Half-height widths 0.2, 0.5, 1.0 and 2.0 ns at 400 ns + k 200 ns
VPIN  pin 0 pwl(0 0
+ 400n 0    400.1n {vdd}  400.2n {vdd}  400.3n 0
+ 600n 0    600.1n {vdd}  600.5n {vdd}  600.6n 0
+ 800n 0    800.1n {vdd}  801.0n {vdd}  801.1n 0
+ 1000n 0   1000.1n {vdd} 1002.0n {vdd} 1002.1n 0)
XD1   pmid  pin  0    0    sg13_lv_nmos w=4u l=0.13u ng=1
XD2   pmid  pin  bsup bsup sg13_lv_pmos w=8u l=0.13u ng=1
XD3   pulse pmid 0    0    sg13_lv_nmos w=4u l=0.13u ng=1
XD4   pulse pmid bsup bsup sg13_lv_pmos w=8u l=0.13u ng=1
XW2   pulse 0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Charges and the fit
* ----------------------------------------------------------------------------

.control
save i(vq)
tran 10p 1200n 0 1n
let q = integ(i(vq))

* Each window runs from 20 ns before one pulse to 20 ns before the next, and
* the idle current, read before the first pulse, is taken out of each
meas tran ileak avg i(vq) from=300n to=380n
meas tran q0 find q at=380n
meas tran q1 find q at=580n
meas tran q2 find q at=780n
meas tran q3 find q at=980n
meas tran q4 find q at=1180n
compose width values 0.2 0.5 1.0 2.0
let qleak = ileak * 200e-9
let charge = width * 0
let charge[0] = (q1 - q0 - qleak) * 1e15
let charge[1] = (q2 - q1 - qleak) * 1e15
let charge[2] = (q3 - q2 - qleak) * 1e15
let charge[3] = (q4 - q3 - qleak) * 1e15
let n = 4
let sx = n * mean(width)
let sy = n * mean(charge)
let sxx = n * mean(width * width)
let sxy = n * mean(width * charge)
let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let intercept = (sy - slope * sx) / n
echo "slope_ua = $&slope"
echo "intercept_fc = $&intercept"
.endc

.end
