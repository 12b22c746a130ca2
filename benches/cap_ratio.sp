OCAST cap_ratio bench: integrating capacitance of each side of ocast_capacitors
* ============================================================================
* cap_ratio.sp            Capacitor pair: side A against side B
* ============================================================================

.include ../spice/ocast_capacitors.spice

* ----------------------------------------------------------------------------
* Plates driven, virtual grounds held
* ----------------------------------------------------------------------------

* Each plate is driven and its inm held at ground through a 0 V source, as
* the op-amp holds it, so only the plate-to-inm capacitance carries current.
VPA  platea 0 dc 0 ac 1
VPB  plateb 0 dc 0 ac 0
VIA  inma   0 0
VIB  inmb   0 0

XDUT 0 inma platea inmb plateb ocast_capacitors

* ----------------------------------------------------------------------------
* Capacitance at 1 MHz
* ----------------------------------------------------------------------------

.control
save i(via) i(vib)
ac lin 1 1meg 1meg
let side_a = abs(i(via)) / (2 * pi * 1e6)
set side_a = "$&side_a"
alter vpa acmag = 0
alter vpb acmag = 1
ac lin 1 1meg 1meg
let side_b = abs(i(vib)) / (2 * pi * 1e6)
let ratio = $side_a / side_b
let side_a_pf = $side_a * 1e12
let side_b_pf = side_b * 1e12
echo "side_a_pf = $&side_a_pf"
echo "side_b_pf = $&side_b_pf"
echo "ratio = $&ratio"
.endc

.end
