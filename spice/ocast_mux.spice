* ============================================================================
* ocast_mux.spice         Two-input multiplexer with matched direct buffer
* ============================================================================

.subckt ocast_mux avdd avss delayed direct sel out

* ----------------------------------------------------------------------------
* Select inverter
* ----------------------------------------------------------------------------

XM1  selb     sel      avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM2  selb     sel      avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Direct buffer
* ----------------------------------------------------------------------------

* The second stage copies the restoring inverter of ocast_delay, and the dummy
* gates copy the strobe input, so both mux inputs see the same edge and load.
XM3  directb  direct   avdd     avdd  sg13_lv_pmos w=2u    l=0.13u ng=1   $ first stage
XM4  directb  direct   avss     avss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM5  buffered directb  avdd     avdd  sg13_lv_pmos w=4u    l=0.35u ng=2   $ restoring inverter copy
XM6  buffered directb  avss     avss  sg13_lv_nmos w=2u    l=0.6u  ng=1   $ restoring inverter copy
XM7  avdd     buffered avdd     avdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1   $ strobe input copy
XM8  avss     buffered avss     avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ strobe input copy
XW1  buffered avss     cparasitic c=5f                                     $ strobe wire copy

* ----------------------------------------------------------------------------
* Input gates
* ----------------------------------------------------------------------------

XM9  pickd    delayed  avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ NAND(delayed, sel)
XM10 pickd    sel      avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XM11 pickd    delayed  stackd   avss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM12 stackd   sel      avss     avss  sg13_lv_nmos w=1u    l=0.13u ng=1

XM13 pickb    buffered avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ NAND(buffered, selb)
XM14 pickb    selb     avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XM15 pickb    buffered stackb   avss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM16 stackb   selb     avss     avss  sg13_lv_nmos w=1u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* Output NAND
* ----------------------------------------------------------------------------

* Two half-width stacks with the inputs in opposite order, so that neither
* input sits nearer the output.
XM17 out      pickd    avdd     avdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XM18 out      pickb    avdd     avdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XM19 out      pickd    stack1   avss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ pickd on top
XM20 stack1   pickb    avss     avss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM21 out      pickb    stack2   avss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ pickb on top
XM22 stack2   pickd    avss     avss  sg13_lv_nmos w=1u    l=0.13u ng=1

.ends ocast_mux
