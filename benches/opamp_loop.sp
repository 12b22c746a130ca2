OCAST opamp_loop bench: op-amp loop gain with its integrator load
* ============================================================================
* opamp_loop.sp           Op-amp loop gain in both integrator states
* ============================================================================

* The load is the core's own cells, so the same deck runs on their
* extractions. The probe sits between the op-amp and the out net, the one
* place where the loop leaves a drawn leaf.

.include ../spice/ocast_bias.spice
.include ../spice/ocast_vcm.spice
.include ../spice/ocast_opamp.spice
.include ../spice/ocast_leg.spice
.include ../spice/ocast_reset.spice
.include ../spice/ocast_capacitors.spice
.include ../spice/ocast_sense.spice
.include ../spice/ocast_comparator.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDD   avdd  0  {vdd}
VBS   bsup  0  {vdd}
VPD   pd    0  0
VPDB  pdb   0  {vdd}
VRUN  run   0  0
VRST  reset 0  {vdd}

* iref from a PMOS source on avdd; its diode sits on a bench supply
IREF  bdiode 0 5u
XP1   bdiode bdiode bsup bsup sg13_lv_pmos w=2u l=2u ng=1
XP2   iref   bdiode avdd avdd sg13_lv_pmos w=2u l=2u ng=1
XB    avdd 0 iref pd pdb ibiasa ibiasb ibiasc idummy ocast_bias
XP3   idummy idummy avdd avdd sg13_lv_pmos w=4u l=2u ng=1

* ----------------------------------------------------------------------------
* State a: integrating, output at vcm
* ----------------------------------------------------------------------------

XVA   avdd 0 pd pdb vcma                              ocast_vcm
XAA   avdd 0 vcma inma oa ibiasa pd pdb               ocast_opamp
VPA   oa   outa dc 0 ac 1
IPA   0    outa dc 0 ac 0
XSA   avdd 0 vcma inma outa platea run pd run         ocast_reset
XLA   avdd 0 vcma inma pulsea                         ocast_leg
XCA   0 inma platea sidea sidea                       ocast_capacitors
XTA   0 outa sensea                                   ocast_sense
XKA   avdd 0 sensea vcma 0 decisiona                  ocast_comparator
VLA   pulsea 0 0
VZA   sidea  0 0
XW1A  inma   0 cparasitic c=3f
XW2A  outa   0 cparasitic c=13f
XW3A  platea 0 cparasitic c=2f
XW4A  vcma   0 cparasitic c=25f
LDA   outa   inma 1e9

* ----------------------------------------------------------------------------
* State b: integrating, output at 0.15 V
* ----------------------------------------------------------------------------

XVB   avdd 0 pd pdb vcmb                              ocast_vcm
XAB   avdd 0 vcmb inmb ob ibiasb pd pdb               ocast_opamp
VPB   ob   outb dc 0 ac 1
IPB   0    outb dc 0 ac 0
XSB   avdd 0 vcmb inmb outb plateb run pd run         ocast_reset
XLB   avdd 0 vcmb inmb pulseb                         ocast_leg
XCB   0 sideb sideb inmb plateb                       ocast_capacitors
XTB   0 outb senseb                                   ocast_sense
XKB   avdd 0 vcmb senseb 0 decisionb                  ocast_comparator
VLB   pulseb 0 0
VZB   sideb  0 0
XW1B  inmb   0 cparasitic c=3f
XW2B  outb   0 cparasitic c=13f
XW3B  plateb 0 cparasitic c=2f
XW4B  vcmb   0 cparasitic c=25f
* DC path shifted so that the output sits at 0.15 V
VLOW  low    0 0.15
ESHB  shiftb inmb low vcmb 1
LDB   outb   shiftb 1e9

* ----------------------------------------------------------------------------
* State c: reset, the heaviest load
* ----------------------------------------------------------------------------

XVC   avdd 0 pd pdb vcmc                              ocast_vcm
XAC   avdd 0 vcmc inmc oc ibiasc pd pdb               ocast_opamp
VPC   oc   outc dc 0 ac 1
IPC   0    outc dc 0 ac 0
XSC   avdd 0 vcmc inmc outc platec reset pd run       ocast_reset
XLC   avdd 0 vcmc inmc pulsec                         ocast_leg
XCC   0 inmc platec sidec sidec                       ocast_capacitors
XTC   0 outc sensec                                   ocast_sense
XKC   avdd 0 sensec vcmc 0 decisionc                  ocast_comparator
VLC   pulsec 0 0
VZC   sidec  0 0
XW1C  inmc   0 cparasitic c=3f
XW2C  outc   0 cparasitic c=13f
XW3C  platec 0 cparasitic c=2f
XW4C  vcmc   0 cparasitic c=25f

* ----------------------------------------------------------------------------
* Two AC runs and Tian's formula
* ----------------------------------------------------------------------------

.control
save v(oa) v(outa) i(vpa) v(ob) v(outb) i(vpb) v(oc) v(outc) i(vpc)
op
echo "dc_outa_v = $&v(outa)"
echo "dc_outb_v = $&v(outb)"
echo "dc_outc_v = $&v(outc)"
ac dec 40 10 1e9
let tva=-v(oa)/v(outa)
let tvb=-v(ob)/v(outb)
let tvc=-v(oc)/v(outc)
alter vpa acmag=0
alter vpb acmag=0
alter vpc acmag=0
alter ipa acmag=1
alter ipb acmag=1
alter ipc acmag=1
ac dec 40 10 1e9
let tia=-i(vpa)/(i(vpa)+1)
let tib=-i(vpb)/(i(vpb)+1)
let tic=-i(vpc)/(i(vpc)+1)
let ta=(ac1.tva*tia-1)/(ac1.tva+tia+2)
let tb=(ac1.tvb*tib-1)/(ac1.tvb+tib+2)
let tc=(ac1.tvc*tic-1)/(ac1.tvc+tic+2)
let ga=db(ta)
let gb=db(tb)
let gc=db(tc)
let pa=180/pi*cph(ta)
let pb=180/pi*cph(tb)
let pc=180/pi*cph(tc)
meas ac ga0 find ga at=100
meas ac gb0 find gb at=100
meas ac gc0 find gc at=100
meas ac fa when ga=0 fall=1
meas ac fb when gb=0 fall=1
meas ac fc when gc=0 fall=1
meas ac pha find pa when ga=0 fall=1
meas ac phb find pb when gb=0 fall=1
meas ac phc find pc when gc=0 fall=1
meas ac f180a when pa=-180 fall=1
meas ac f180b when pb=-180 fall=1
meas ac f180c when pc=-180 fall=1
meas ac gma find ga at=f180a
meas ac gmb find gb at=f180b
meas ac gmc find gc at=f180c
let gmarga=-gma
let gmargb=-gmb
let gmargc=-gmc
let gmw=gmarga
if gmargb < gmw
  let gmw=gmargb
end
if gmargc < gmw
  let gmw=gmargc
end
let pma=180+pha
let pmb=180+phb
let pmc=180+phc
let pmw=pma
let fw=fa
if pmb < pmw
  let pmw=pmb
  let fw=fb
end
if pmc < pmw
  let pmw=pmc
  let fw=fc
end
let fwm=fw/1e6
let fam=fa/1e6
let fbm=fb/1e6
let fcm=fc/1e6
echo "loop_gain_vcm_db = $&ga0"
echo "loop_gain_low_db = $&gb0"
echo "loop_gain_reset_db = $&gc0"
echo "pm_integ_vcm_deg = $&pma"
echo "pm_integ_low_deg = $&pmb"
echo "pm_reset_deg = $&pmc"
echo "ugf_integ_vcm_mhz = $&fam"
echo "ugf_integ_low_mhz = $&fbm"
echo "ugf_reset_mhz = $&fcm"
echo "gain_margin_db = $&gmw"
echo "pm_deg = $&pmw"
echo "ugf_mhz = $&fwm"
.endc

.end
