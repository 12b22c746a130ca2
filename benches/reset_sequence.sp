OCAST reset_sequence bench: switch order of ocast_reset at the end of reset
* ============================================================================
* reset_sequence.sp       Plate switch open before the join switch closes
* ============================================================================

.include ../spice/ocast_reset.spice

* ----------------------------------------------------------------------------
* Supplies, reset line and the integrator's nodes
* ----------------------------------------------------------------------------

VDD    avdd  0 {vdd}
VBENCH bench 0 {vdd}
VPD    pd    0 0
VEARLY early 0 0
VCM    vcm   0 {2 * vdd / 7}

* rst falls at 100 ns through an inverter pair on the bench supply
VRST   rst_ideal 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
XD1    rst_b rst_ideal bench bench sg13_lv_pmos w=1u   l=0.13u ng=1
XD2    rst_b rst_ideal 0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1
XD3    rst   rst_b     bench bench sg13_lv_pmos w=1u   l=0.13u ng=1
XD4    rst   rst_b     0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1

* The op-amp output and its inverting input, held near vcm through 10 kOhm
XRO    out  vcm 0 rppd w=0.5u l=19u b=0
XRI    inm  vcm 0 rppd w=0.5u l=19u b=0
XCO    out  0 cap_cmim w=20u l=20u
XCP    inm  plate cap_cmim w=51.6u l=51.6u

XDUT   avdd 0 vcm inm out plate rst pd early ocast_reset

* ----------------------------------------------------------------------------
* Plate switch off to join switch on
* ----------------------------------------------------------------------------

.control
save v(xdut.hold) v(xdut.join) v(rst)
tran 20p 150n 0 0.1n
let half = 0.5 * maximum(v(rst))
meas tran hold_off when v(xdut.hold)=$&half fall=1 td=99n
meas tran join_on when v(xdut.join)=$&half rise=1 td=99n
let break_ns = (join_on - hold_off) * 1e9
echo "break_ns = $&break_ns"
.endc

.end
