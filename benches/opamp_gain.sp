OCAST opamp_gain bench: open-loop DC gain of ocast_opamp alone
* ============================================================================
* opamp_gain.sp           Op-amp open-loop gain at two output levels
* ============================================================================

.include ../spice/ocast_opamp.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDD   avdd  0  {vdd}
VPD   pd    0  0
VPDB  pdb   0  {vdd}
VCM   vcm   0  {2 * vdd / 7}

* The bias sink stands in for ocast_bias: an NMOS mirror from a bench
* current on its own supply takes the 2.5 uA that the op-amp's diode gives.
VBS   bsup  0  {vdd}
IREF  bsup  bdiode 2.5u
XN1   bdiode bdiode 0 0 sg13_lv_nmos w=2u l=2u ng=1
XN2   ibias  bdiode 0 0 sg13_lv_nmos w=2u l=2u ng=1

* ----------------------------------------------------------------------------
* Op-amp with its DC loop
* ----------------------------------------------------------------------------

* The inductor closes the loop at DC only, and the series source moves the
* output from vcm to 0.15 V while inm stays at vcm. AC enters at inm.
XDUT  avdd 0 vcm inm out ibias pd pdb ocast_opamp
LFB   out   shift 1e9
VSH   shift inm   dc 0
CIN   inm   acin  1
VAC   acin  0     dc 0 ac 1
CL    out   0     4p

* ----------------------------------------------------------------------------
* Gain at the output's two levels
* ----------------------------------------------------------------------------

.control
save v(out) v(inm) v(vcm)
op
let level = 0.15 - v(vcm)
set shift = "$&level"
ac dec 10 1 100
let gain = db(v(out) / v(inm))
meas ac gain_vcm find gain at=1
set gain_vcm = "$&gain_vcm"
alter vsh dc = $shift
op
let out_low = v(out)
echo "out_low_v = $&out_low"
ac dec 10 1 100
let gain = db(v(out) / v(inm))
meas ac gain_low find gain at=1
let worst = gain_low
if $gain_vcm < gain_low
  let worst = $gain_vcm
end
echo "gain_vcm_db = $gain_vcm"
echo "gain_low_db = $&gain_low"
echo "gain_db = $&worst"
.endc

.end
