OCAST core_reset bench: both integrator outputs of ocast_core held in reset
* ============================================================================
* core_reset.sp           Core in reset: outputs against vcm
* ============================================================================

.include ../spice/ocast_vcm.spice
.include ../spice/ocast_timer.spice
.include ../spice/ocast_opamp.spice
.include ../spice/ocast_leg.spice
.include ../spice/ocast_reset.spice
.include ../spice/ocast_integrator.spice
.include ../spice/ocast_capacitors.spice
.include ../spice/ocast_sense.spice
.include ../spice/ocast_comparator.spice
.include ../spice/ocast_core.spice

* ----------------------------------------------------------------------------
* Supplies, control lines and bias sinks
* ----------------------------------------------------------------------------

VDD    avdd  0 {vdd}
VPD    pd    0 0
VPDB   pdb   0 {vdd}
VRST   rst   0 {vdd}
VUP    up    0 0
VDN    dn    0 0
VSTB   strobe 0 0

* Each op-amp's bias sink stands in for ocast_bias: an NMOS mirror from a
* bench current on its own supply takes 2.5 uA from its diode.
VBS    bsup  0 {vdd}
IREF   bsup  bdiode 2.5u
XN1    bdiode bdiode 0 0 sg13_lv_nmos w=2u l=2u ng=1
XN2    iopa   bdiode 0 0 sg13_lv_nmos w=2u l=2u ng=1
XN3    iopb   bdiode 0 0 sg13_lv_nmos w=2u l=2u ng=1

XDUT   avdd 0 up dn rst strobe pd pdb iopa iopb dout ocast_core

* ----------------------------------------------------------------------------
* Output levels
* ----------------------------------------------------------------------------

.control
save v(xdut.outa) v(xdut.outb) v(xdut.vcm)
op
let error_a = 1000 * (v(xdut.outa) - v(xdut.vcm))
let error_b = 1000 * (v(xdut.outb) - v(xdut.vcm))
let worst_mv = abs(error_a)
if abs(error_b) > worst_mv
  let worst_mv = abs(error_b)
end
let vcm_v = v(xdut.vcm)
echo "vcm_v = $&vcm_v"
echo "error_a_mv = $&error_a"
echo "error_b_mv = $&error_b"
echo "worst_mv = $&worst_mv"
.endc

.end
