* ============================================================================
* ocast_pfd.spice         NAND phase-frequency detector with held release
* ============================================================================

.subckt ocast_pfd avdd avss a b hold up dn

* ----------------------------------------------------------------------------
* Flip-flop on a (drives up)
* ----------------------------------------------------------------------------

* The arm latch sets while the input is low and clears on reset, so after a
* reset the flip-flop waits for a new rising edge.

* The devices that time the edges, from the input to up rising, are wide
* for matching. At 0.5 um the set NAND alone gave the up and down widths a
* spread of about 9 ps at ss_cold, where the gates are slow (overlap bench,
* 20 seeds). The arm latch and the qb side hold states only and stay small.
XM1   arm_a    a        avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ arm latch
XM2   arm_a    armb_a   avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM3   arm_a    a        stack1_a avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM4   stack1_a armb_a   avss     avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM5   armb_a   rstb     avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM6   armb_a   arm_a    avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM7   armb_a   rstb     stack2_a avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM8   stack2_a arm_a    avss     avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

XM9   set_a    a        avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ set on the rising edge
XM10  set_a    arm_a    avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM11  set_a    a        stack3_a avss  sg13_lv_nmos w=3u    l=0.13u ng=1   $ 3 um: set delay spread at ss_cold
XM12  stack3_a arm_a    avss     avss  sg13_lv_nmos w=3u    l=0.13u ng=1   $ as XM11

XM13  q_a      set_a    avdd     avdd  sg13_lv_pmos w=3u    l=0.13u ng=1   $ output latch, 3 um for matching
XM14  q_a      qb_a     avdd     avdd  sg13_lv_pmos w=3u    l=0.13u ng=1
XM15  q_a      set_a    stack4_a avss  sg13_lv_nmos w=3u    l=0.13u ng=1
XM16  stack4_a qb_a     avss     avss  sg13_lv_nmos w=3u    l=0.13u ng=1
XM17  qb_a     rstb     avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM18  qb_a     q_a      avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM19  qb_a     rstb     stack5_a avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM20  stack5_a q_a      avss     avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

XM21  drive_a  q_a      avdd     avdd  sg13_lv_pmos w=2u    l=0.13u ng=1   $ NAND(q, rstb): reset ends up at once
XM22  drive_a  rstb     avdd     avdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XM23  drive_a  q_a      stack0_a avss  sg13_lv_nmos w=4u    l=0.13u ng=1   $ 4 um for matching
XM24  stack0_a rstb     avss     avss  sg13_lv_nmos w=4u    l=0.13u ng=1
XM25  up       drive_a  avdd     avdd  sg13_lv_pmos w=4u    l=0.13u ng=1   $ output stage for the leg input and 50 um
XM26  up       drive_a  avss     avss  sg13_lv_nmos w=2u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* Flip-flop on b (drives dn)
* ----------------------------------------------------------------------------

XM27  arm_b    b        avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ arm latch
XM28  arm_b    armb_b   avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM29  arm_b    b        stack1_b avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM30  stack1_b armb_b   avss     avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM31  armb_b   rstb     avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM32  armb_b   arm_b    avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM33  armb_b   rstb     stack2_b avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM34  stack2_b arm_b    avss     avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

XM35  set_b    b        avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ set on the rising edge
XM36  set_b    arm_b    avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM37  set_b    b        stack3_b avss  sg13_lv_nmos w=3u    l=0.13u ng=1   $ as XM11
XM38  stack3_b arm_b    avss     avss  sg13_lv_nmos w=3u    l=0.13u ng=1

XM39  q_b      set_b    avdd     avdd  sg13_lv_pmos w=3u    l=0.13u ng=1   $ output latch, as XM13
XM40  q_b      qb_b     avdd     avdd  sg13_lv_pmos w=3u    l=0.13u ng=1
XM41  q_b      set_b    stack4_b avss  sg13_lv_nmos w=3u    l=0.13u ng=1
XM42  stack4_b qb_b     avss     avss  sg13_lv_nmos w=3u    l=0.13u ng=1
XM43  qb_b     rstb     avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM44  qb_b     q_b      avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM45  qb_b     rstb     stack5_b avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM46  stack5_b q_b      avss     avss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

XM47  drive_b  q_b      avdd     avdd  sg13_lv_pmos w=2u    l=0.13u ng=1   $ NAND(q, rstb): reset ends dn at once
XM48  drive_b  rstb     avdd     avdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XM49  drive_b  q_b      stack0_b avss  sg13_lv_nmos w=4u    l=0.13u ng=1   $ as XM23
XM50  stack0_b rstb     avss     avss  sg13_lv_nmos w=4u    l=0.13u ng=1
XM51  dn       drive_b  avdd     avdd  sg13_lv_pmos w=4u    l=0.13u ng=1   $ output stage for the leg input and 50 um
XM52  dn       drive_b  avss     avss  sg13_lv_nmos w=2u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* Reset with delay
* ----------------------------------------------------------------------------

* The gate delays of this path set the overlap of up and dn.
XM53  both     q_a      avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ both flip-flops set
XM54  both     q_b      avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XM55  both     q_a      stack6   avss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM56  stack6   q_b      avss     avss  sg13_lv_nmos w=1u    l=0.13u ng=1

* Two small inverters stretch the overlap to about 405 ps at tt and 276 ps
* at ff_hot (overlap bench, drawn legs as load). The legs then never see a
* pulse so short that its charge falls off the straight line, which in a
* whole conversion showed as a 5 % gain error.
XM77  both_n   both     avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ overlap stretch
XM78  both_n   both     avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XC1   both_n   avss     cap_cmim w=2.6u l=2.6u                             $ 10 fF
XM79  both_late both_n  avdd     avdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM80  both_late both_n  avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

XM57  rst      both_late avdd    avdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ reset or held
XM58  rst      releaseb avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XM59  rst      both_late stack7  avss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM60  stack7   releaseb avss     avss  sg13_lv_nmos w=1u    l=0.13u ng=1
XM61  rstb     rst      avdd     avdd  sg13_lv_pmos w=3u    l=0.13u ng=2   $ drives six gates
XM62  rstb     rst      avss     avss  sg13_lv_nmos w=1.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Held release
* ----------------------------------------------------------------------------

* hold sets the latch; it clears only when hold, a and b are all low, so a
* clock still high when hold falls makes no edge.
XM63  c1       hold     avdd     avdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1   $ NOR(hold, a, b)
XM64  c2       a        c1       avdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XM65  clear    b        c2       avdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XM66  clear    hold     avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XM67  clear    a        avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XM68  clear    b        avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

XM69  stack8   clear    avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ NOR latch, held side
XM70  held     releaseb stack8   avdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XM71  held     clear    avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XM72  held     releaseb avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XM73  stack9   hold     avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XM74  releaseb held     stack9   avdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XM75  releaseb hold     avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XM76  releaseb held     avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

.ends ocast_pfd
