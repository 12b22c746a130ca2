OCAST timer_delay bench: start-up window of ocast_timer alone
* ============================================================================
* timer_delay.sp          Power-down release to the fall of early
* ============================================================================

.include ../spice/ocast_timer.spice

VDD    avdd  0 {vdd}
VBENCH bench 0 {vdd}

* pdb rises at 200 ns through an inverter pair on the bench supply
VPD    pdb_ideal 0 PWL(0 0 200n 0 200.1n {vdd})
XD1    pd   pdb_ideal bench bench sg13_lv_pmos w=1u   l=0.13u ng=1
XD2    pd   pdb_ideal 0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1
XD3    pdb  pd        bench bench sg13_lv_pmos w=1u   l=0.13u ng=1
XD4    pdb  pd        0     0     sg13_lv_nmos w=0.5u l=0.13u ng=1

XDUT   avdd 0 pdb early ocast_timer

* early drives the inverter of each reset leaf, with the wire between them
XL1    earlyba early avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XL2    earlyba early 0    0    sg13_lv_nmos w=0.3u l=0.13u ng=1
XL3    earlybb early avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XL4    earlybb early 0    0    sg13_lv_nmos w=0.3u l=0.13u ng=1
XW1    early 0 cparasitic c=10f

.control
save v(early) v(pdb)
tran 1n 2000n 0 2n
let half = 0.5 * maximum(v(pdb))
meas tran released when v(pdb)=$&half rise=1
meas tran ended when v(early)=$&half fall=1 td=201n
let window_ns = (ended - released) * 1e9
echo "window_ns = $&window_ns"
.endc

.end
