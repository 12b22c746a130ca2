OCAST vcm_ratio bench: divider output of ocast_vcm alone
* ============================================================================
* vcm_ratio.sp            Divider ratio with power-down released
* ============================================================================

.include ../spice/ocast_vcm.spice

VDD   avdd 0 {vdd}
VPD   pd   0 0
VPDB  pdb  0 {vdd}

XDUT  avdd 0 pd pdb vcm ocast_vcm

* Both op-amps' input gates hang on vcm
XG1   0 vcm 0 avdd sg13_lv_pmos w=20u l=2u ng=4
XG2   0 vcm 0 avdd sg13_lv_pmos w=20u l=2u ng=4

.control
save v(vcm) v(avdd)
op
let ratio = v(vcm) / v(avdd)
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
echo "ratio = $&ratio"
.endc

.end
