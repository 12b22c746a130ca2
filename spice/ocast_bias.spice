* ============================================================================
* ocast_bias.spice        Reference diode, mirror tree and power-down switches
* ============================================================================

.subckt ocast_bias avdd avss iref pd pdb iopa iopb idly1 idly2

* ----------------------------------------------------------------------------
* Reference input
* ----------------------------------------------------------------------------

* The series switch is a full transmission gate, so the pin keeps its headroom
* for a PMOS source at 1.08 V and -40 C.
XM1  iref     pdb   gate     avss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ series switch, n side
XM2  iref     pd    gate     avdd  sg13_lv_pmos w=4u   l=0.13u ng=2   $ series switch, p side
XM3  iref     pdb   avdd     avdd  sg13_lv_pmos w=0.5u l=0.13u ng=1   $ pin pull-up in pd

* ----------------------------------------------------------------------------
* Reference diode, two self-cascoded units
* ----------------------------------------------------------------------------

* Each unit is a long mirror device under a wide cascode device on the same
* gate. The cascode holds the mirror device at 0.1 to 0.17 V drain voltage in
* every branch, so an output anywhere from 0.3 to 0.9 V stays within 2 % of
* half the reference current.
XM4  foot1    gate  avss     avss  sg13_lv_nmos w=3u   l=4u    ng=1   $ 12 um2, long for matching
XM5  gate     gate  foot1    avss  sg13_lv_nmos w=24u  l=1u    ng=4   $ self-cascode
XM6  foot2    gate  avss     avss  sg13_lv_nmos w=3u   l=4u    ng=1   $ 12 um2, long for matching
XM7  gate     gate  foot2    avss  sg13_lv_nmos w=24u  l=1u    ng=4   $ self-cascode
XM8  gate     pd    avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ diode gate to avss in pd

* ----------------------------------------------------------------------------
* Mirror outputs, 2.5 uA each
* ----------------------------------------------------------------------------

XM9  foot3    gate  avss     avss  sg13_lv_nmos w=3u   l=4u    ng=1   $ op-amp A mirror
XM10 iopa     gate  foot3    avss  sg13_lv_nmos w=24u  l=1u    ng=4   $ self-cascode
XM11 gate     pd    avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ gate to avss in pd

XM12 foot4    gate  avss     avss  sg13_lv_nmos w=3u   l=4u    ng=1   $ op-amp B mirror
XM13 iopb     gate  foot4    avss  sg13_lv_nmos w=24u  l=1u    ng=4   $ self-cascode
XM14 gate     pd    avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ gate to avss in pd

XM15 foot5    gate  avss     avss  sg13_lv_nmos w=3u   l=4u    ng=1   $ delay cell 1 mirror
XM16 idly1    gate  foot5    avss  sg13_lv_nmos w=24u  l=1u    ng=4   $ self-cascode
XM17 gate     pd    avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ gate to avss in pd

XM18 foot6    gate  avss     avss  sg13_lv_nmos w=3u   l=4u    ng=1   $ delay cell 2 mirror
XM19 idly2    gate  foot6    avss  sg13_lv_nmos w=24u  l=1u    ng=4   $ self-cascode
XM20 gate     pd    avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ gate to avss in pd

.ends ocast_bias
