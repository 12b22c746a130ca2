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

* Half-height widths 0.1, 0.2, 0.5, 1.0, 1.5, 2.0 and 2.5 ns at 400 ns + k 200 ns
VPIN  pin 0 pwl(0 0
+ 400n 0    400.1n {vdd}  400.2n 0
+ 600n 0    600.1n {vdd}  600.2n {vdd}  600.3n 0
+ 800n 0    800.1n {vdd}  800.5n {vdd}  800.6n 0
+ 1000n 0   1000.1n {vdd} 1001.0n {vdd} 1001.1n 0
+ 1200n 0   1200.1n {vdd} 1201.5n {vdd} 1201.6n 0
+ 1400n 0   1400.1n {vdd} 1402.0n {vdd} 1402.1n 0
+ 1600n 0   1600.1n {vdd} 1602.5n {vdd} 1602.6n 0)
XD1   pmid  pin  0    0    sg13_lv_nmos w=4u l=0.13u ng=1
XD2   pmid  pin  bsup bsup sg13_lv_pmos w=8u l=0.13u ng=1
XD3   pulse pmid 0    0    sg13_lv_nmos w=4u l=0.13u ng=1
XD4   pulse pmid bsup bsup sg13_lv_pmos w=8u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Charges and the straight-line fit
* ----------------------------------------------------------------------------

.control
save i(vq) v(out) v(vcm)
tran 10p 1800n 0 1n
let q=integ(i(vq))
meas tran ileak1 avg i(vq) from=300n to=390n
meas tran ileak2 avg i(vq) from=1700n to=1790n
meas tran qa0 find q at=380n
meas tran qa1 find q at=580n
meas tran qa2 find q at=780n
meas tran qa3 find q at=980n
meas tran qa4 find q at=1180n
meas tran qa5 find q at=1380n
meas tran qa6 find q at=1580n
meas tran qa7 find q at=1780n
compose tw values 0.1 0.2 0.5 1.0 1.5 2.0 2.5
* The leg's idle current (drive device leakage, nA at ff_hot) flows in every
* window alike; it is printed and taken out, so that each charge is the pulse's.
let ileak=(ileak1+ileak2)/2
let qleak=ileak*200e-9
let qf=tw*0
let qf[0]=(qa1-qa0-qleak)*1e15
let qf[1]=(qa2-qa1-qleak)*1e15
let qf[2]=(qa3-qa2-qleak)*1e15
let qf[3]=(qa4-qa3-qleak)*1e15
let qf[4]=(qa5-qa4-qleak)*1e15
let qf[5]=(qa6-qa5-qleak)*1e15
let qf[6]=(qa7-qa6-qleak)*1e15
let leakna=ileak*1e9
let n=7
let st=n*mean(tw)
let sq=n*mean(qf)
let stt=n*mean(tw*tw)
let stq=n*mean(tw*qf)
let slope=(n*stq-st*sq)/(n*stt-st*st)
let icpt=(sq-slope*st)/n
let res=abs(qf-(icpt+slope*tw))
let worst=vecmax(res)
echo "leg_idle_na = $&leakna"
echo "slope_ua = $&slope"
echo "intercept_fc = $&icpt"
echo "worst_residual_fc = $&worst"
.endc

.end
