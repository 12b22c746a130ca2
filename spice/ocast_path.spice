* ============================================================================
* ocast_path.spice        Input gate, delay cell and multiplexer of one clock
* ============================================================================

.subckt ocast_path avdd avss clk pd pdb sel ibias out late

* ----------------------------------------------------------------------------
* Input gate
* ----------------------------------------------------------------------------

* NAND with pdb, then an inverter strong enough for the delay cell input.
XM1  gatedb   clk      avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ NAND(clk, pdb)
XM2  gatedb   pdb      avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XM3  gatedb   clk      stack    avss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM4  stack    pdb      avss     avss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM5  gated    gatedb   avdd     avdd  sg13_lv_pmos w=4u    l=0.13u ng=2   $ drives both branches
XM6  gated    gatedb   avss     avss  sg13_lv_nmos w=2u    l=0.13u ng=1
XW1  gated    avss     cparasitic c=3f                                     $ fan-out wire

* ----------------------------------------------------------------------------
* Delay cell and multiplexer
* ----------------------------------------------------------------------------

Xdelay avdd avss pd pdb gated late ibias ocast_delay
XW2  late     avss     cparasitic c=3f                                     $ delay cell to mux

Xmux avdd avss late gated sel out ocast_mux

.ends ocast_path
