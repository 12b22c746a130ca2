* ============================================================================
* ocast_opamp.spice       PMOS-input two-stage Miller op-amp
* ============================================================================

.subckt ocast_opamp avdd avss inp inm out ibias pd pdb

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XM1  ibias    ibias   avdd   avdd  sg13_lv_pmos w=4u   l=2u    ng=1   $ diode, takes 2.5 uA
XM2  tail     ibias   avdd   avdd  sg13_lv_pmos w=8u   l=2u    ng=2   $ tail, 5 uA
XM3  cascode  ibias   avdd   avdd  sg13_lv_pmos w=4u   l=2u    ng=1   $ reference feed, 2.5 uA

* One branch sets both the sink gates and, one diode higher, the cascode gates.
* It carries 2.5 uA, so nbias charges its gates within a few hundred ns of
* power-down release. On a 1.25 uA branch with every sink 4 um long it took
* 600 ns, and the followers then swung from rail to rail in the reset.
XM4  cascode  cascode nbias  avss  sg13_lv_nmos w=4u   l=2u    ng=1   $ cascode bias diode
XM5  nbias    nbias   avss   avss  sg13_lv_nmos w=7.5u l=2u    ng=2   $ sink reference diode

* ----------------------------------------------------------------------------
* Folded-cascode input stage
* ----------------------------------------------------------------------------

* The stage is folded so that its output sits near avdd - 0.45 V and drives
* a PMOS output device; the NMOS sink at the output then keeps its gain at
* 0.15 V, which an NMOS gain device cannot.
XM6  fold1    inm     tail   avdd  sg13_lv_pmos w=20u  l=2u    ng=2   $ input, weak inversion, two fingers drawn A B B A
XM7  fold2    inp     tail   avdd  sg13_lv_pmos w=20u  l=2u    ng=2   $ input, as XM6

* The fold sinks' threshold mismatch was most of the input offset, and each
* leg moves 3.4 to 4.6 ps of offset per mV of it (doc/failures.rst 1.23).
* At 17.6 by 4 um the schematic's offset sigma at ff_hot is 1.3 mV, against
* 2.1 mV at 8.8 by 2 um.
XM8  fold1    nbias   avss   avss  sg13_lv_nmos w=17.6u l=4u   ng=4   $ fold sink, 3.5 uA, area for matching
XM9  fold2    nbias   avss   avss  sg13_lv_nmos w=17.6u l=4u   ng=4   $ fold sink, as XM8
XM10 mirror   cascode fold1  avss  sg13_lv_nmos w=4u   l=1u    ng=1   $ fold cascode
XM11 first    cascode fold2  avss  sg13_lv_nmos w=4u   l=1u    ng=1   $ fold cascode
XM12 mirror   mirror  avdd   avdd  sg13_lv_pmos w=2u   l=2u    ng=1   $ load diode, 1 uA
XM13 first    mirror  avdd   avdd  sg13_lv_pmos w=2u   l=2u    ng=1   $ load

* ----------------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------------

* The nulling resistor is about ten times 1/gm of the output device, so the
* zero sits near the crossover in the left half-plane. In reset, with the
* 4 pF plate and the vcm node as load, 21 kOhm left 54 degrees at ff_hot.
* The output device is short, so its gate charges quickly after power-down
* and its pole stays well above the crossover.
XM14 out      first   avdd   avdd  sg13_lv_pmos w=20u  l=0.5u  ng=2   $ 13.5 uA, weak inversion, small gate, two fingers hold the margin
XM15 out      nbias   avss   avss  sg13_lv_nmos w=28u  l=2u    ng=4   $ weak inversion, saturated at 0.15 V
XR1  first    zero    avss   rppd  w=0.5u l=66u b=0                  $ 35 kOhm, zero near 7 MHz
XC1  zero     out     cap_cmim w=21.6u l=21.6u                         $ 0.7 pF, unity gain near 5 MHz

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------

XM16 ibias    pdb     avdd   avdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   $ bias gates to avdd
XM17 nbias    pd      avss   avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ sink gates to avss
XM18 cascode  pd      avss   avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ cascode gates to avss
XM19 mirror   pdb     avdd   avdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   $ load gates to avdd
XM20 first    pdb     avdd   avdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   $ output gate to avdd
XM21 out      pd      avss   avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ output to avss

.ends ocast_opamp
