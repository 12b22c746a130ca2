* ============================================================================
* ocast_comparator.spice  PMOS-input StrongARM comparator with SR latch
* ============================================================================

.subckt ocast_comparator avdd avss inp inm strobe dout

* ----------------------------------------------------------------------------
* Strobe inverters
* ----------------------------------------------------------------------------

* The tail switch turns on two inverter delays after the reset switches turn
* off, so no reset switch carries current while the pair integrates.
XM1  strobe_b  strobe   avdd avdd sg13_lv_pmos w=2u    l=0.13u ng=2   $ drives reset switches
XM2  strobe_b  strobe   avss avss sg13_lv_nmos w=1u    l=0.13u ng=1
XM3  strobe_d  strobe_b avdd avdd sg13_lv_pmos w=1u    l=0.13u ng=1   $ tail delay
XM4  strobe_d  strobe_b avss avss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM5  tail_gate strobe_d avdd avdd sg13_lv_pmos w=1u    l=0.13u ng=1   $ drives tail switch
XM6  tail_gate strobe_d avss avss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* StrongARM stage
* ----------------------------------------------------------------------------

* The tail is a long device that limits the current, so the wide pair
* integrates in weak inversion. Its high gm/I gives enough gain before the
* cross-coupled pairs engage that their offset counts for little.
XM7  tail      tail_gate avdd avdd sg13_lv_pmos w=1u    l=1u    ng=1   $ current-limiting tail switch

* Each side is four separate instances, so the length and width errors average
* out as the threshold errors do (copies made with m share one draw). Two
* fingers of 8 um each put the drain on one middle stripe, and the extraction,
* which writes a device for every finger, holds 16 pair devices instead of 64.
XM8  drain_inm inm tail avdd sg13_lv_pmos w=16u   l=1.2u  ng=2   $ 77 um2 a side for 0.35 mV
XM9  drain_inm inm tail avdd sg13_lv_pmos w=16u   l=1.2u  ng=2   $ inm side
XM10 drain_inm inm tail avdd sg13_lv_pmos w=16u   l=1.2u  ng=2   $ inm side
XM11 drain_inm inm tail avdd sg13_lv_pmos w=16u   l=1.2u  ng=2   $ inm side
XM12 drain_inp inp tail avdd sg13_lv_pmos w=16u   l=1.2u  ng=2   $ inp side
XM13 drain_inp inp tail avdd sg13_lv_pmos w=16u   l=1.2u  ng=2   $ inp side
XM14 drain_inp inp tail avdd sg13_lv_pmos w=16u   l=1.2u  ng=2   $ inp side
XM15 drain_inp inp tail avdd sg13_lv_pmos w=16u   l=1.2u  ng=2   $ inp side

* The inm side carries more current when inp > inm, so its output (set) wins.
XM16 set       reset    drain_inm avdd sg13_lv_pmos w=4u    l=0.5u  ng=2   $ cross-coupled PMOS
XM17 set       reset    drain_inm avdd sg13_lv_pmos w=4u    l=0.5u  ng=2   $ cross-coupled PMOS
XM18 reset     set      drain_inp avdd sg13_lv_pmos w=4u    l=0.5u  ng=2   $ cross-coupled PMOS
XM19 reset     set      drain_inp avdd sg13_lv_pmos w=4u    l=0.5u  ng=2   $ cross-coupled PMOS
XM20 set       reset    avss      avss sg13_lv_nmos w=4u    l=1u    ng=2   $ cross-coupled NMOS
XM21 set       reset    avss      avss sg13_lv_nmos w=4u    l=1u    ng=2   $ cross-coupled NMOS
XM22 reset     set      avss      avss sg13_lv_nmos w=4u    l=1u    ng=2   $ cross-coupled NMOS
XM23 reset     set      avss      avss sg13_lv_nmos w=4u    l=1u    ng=2   $ cross-coupled NMOS

XM24 drain_inm strobe_b avss      avss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ reset switch
XM25 drain_inp strobe_b avss      avss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ reset switch
XM26 set       strobe_b avss      avss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ reset switch
XM27 reset     strobe_b avss      avss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ reset switch

* ----------------------------------------------------------------------------
* Output inverters and SR latch
* ----------------------------------------------------------------------------

* Both StrongARM outputs rise together before they part. The inverters switch
* well above the point where they part, so the latch never sees set and reset
* together and dout cannot glitch.
XM28 set_b     set      avdd avdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ high threshold
XM29 set_b     set      avss avss sg13_lv_nmos w=0.3u  l=0.5u  ng=1   $ weak pull-down
XM30 reset_b   reset    avdd avdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ high threshold
XM31 reset_b   reset    avss avss sg13_lv_nmos w=0.3u  l=0.5u  ng=1   $ weak pull-down

XM32 dout      set_b    avdd      avdd sg13_lv_pmos w=1u    l=0.13u ng=1   $ NAND latch
XM33 dout      dout_b   avdd      avdd sg13_lv_pmos w=1u    l=0.13u ng=1
XM34 dout      set_b    dout_low  avss sg13_lv_nmos w=1u    l=0.13u ng=1
XM35 dout_low  dout_b   avss      avss sg13_lv_nmos w=1u    l=0.13u ng=1
XM36 dout_b    reset_b  avdd      avdd sg13_lv_pmos w=1u    l=0.13u ng=1   $ NAND latch
XM37 dout_b    dout     avdd      avdd sg13_lv_pmos w=1u    l=0.13u ng=1
XM38 dout_b    reset_b  dout_b_low avss sg13_lv_nmos w=1u   l=0.13u ng=1
XM39 dout_b_low dout    avss      avss sg13_lv_nmos w=1u    l=0.13u ng=1

.ends
