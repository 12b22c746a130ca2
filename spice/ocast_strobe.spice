* ============================================================================
* ocast_strobe.spice      Comparator strobe from the two delayed clocks
* ============================================================================

.subckt ocast_strobe avdd avss late1 late2 pd strobe

* ----------------------------------------------------------------------------
* NOR of both delayed clocks and pd
* ----------------------------------------------------------------------------

XM1  stack1   pd       avdd     avdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1   $ NOR(pd, late1, late2)
XM2  stack2   late1    stack1   avdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XM3  both_low late2    stack2   avdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XM4  both_low pd       avss     avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM5  both_low late1    avss     avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM6  both_low late2    avss     avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* One-shot of about 25 ns
* ----------------------------------------------------------------------------

* The strobe ends about 25 ns after both clocks fall, so the comparator's
* reset kick on the integrator outputs settles well before the next pulses,
* instead of landing on them at the next rising edge.
XM11 clear    both_low avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ inverse of both_low
XM12 clear    both_low avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XR1  both_low timer    avss     rppd  w=0.5u l=250u b=0                   $ 130 kOhm
XC1  timer    avss     cap_cmim w=14u l=14u                               $ 0.29 pF, RC about 38 ns
XM13 timer    clear    avss     avss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ empties the timer at once
XM14 running  timer    avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ trips near avdd/2
XM15 running  timer    avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Buffer for the comparator clock
* ----------------------------------------------------------------------------

XM7  strobeb  both_low avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ NAND(both_low, running)
XM16 strobeb  running  avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XM8  strobeb  both_low stack3   avss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM17 stack3   running  avss     avss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM9  strobe   strobeb  avdd     avdd  sg13_lv_pmos w=4u    l=0.13u ng=2   $ 10 to 20 fF StrongARM clock
XM10 strobe   strobeb  avss     avss  sg13_lv_nmos w=2u    l=0.13u ng=1

.ends ocast_strobe
