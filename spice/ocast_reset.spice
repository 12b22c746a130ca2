* ============================================================================
* ocast_reset.spice       Offset-storing reset switches of one integrator
* ============================================================================

.subckt ocast_reset avdd avss vcm inm out plate rst pd early

* ----------------------------------------------------------------------------
* Reset switches
* ----------------------------------------------------------------------------

* While resetting, the op-amp is a follower and the plate sits on vcm, so the
* capacitor holds the offset and the output leaves reset at vcm exactly. The
* plate reaches vcm through 10 kOhm, so that above a few MHz the follower
* sees less of the vcm node, whose pole and zero would otherwise take up to
* 25 degrees of its phase margin.
XM1  out      follow   inm      avss  sg13_lv_nmos w=1u   l=0.13u ng=2   $ follower switch, fingers as the dummy's
XM2  inm      followb  inm      avss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ half-size dummy, cancels injection
XM3  plate    hold     platevcm avss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ plate switch
XR1  platevcm vcm      avss     rppd  w=0.5u l=20u b=0                   $ 10 kOhm, isolates the vcm pole
XM4  plate    join     out      avss  sg13_lv_nmos w=4u   l=0.13u ng=2   $ join switch, in the loop

* ----------------------------------------------------------------------------
* Sequencer: follower, then plate, then join
* ----------------------------------------------------------------------------

* Reset also holds in power-down, so inm, out and the plate rest on avss.
* While early is high, after power-down release, the plate is joined to the
* output instead of vcm (see ocast_vcm).
XM5  clearb   rst      avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ NOR of rst and pd
XM6  clearb   pd       avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ NOR of rst and pd
XM7  normid   rst      avdd     avdd  sg13_lv_pmos w=1.2u l=0.13u ng=1   $ NOR of rst and pd
XM8  clearb   pd       normid   avdd  sg13_lv_pmos w=1.2u l=0.13u ng=1   $ NOR of rst and pd
XM9  follow   clearb   avss     avss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ follower gate driver
XM10 follow   clearb   avdd     avdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ follower gate driver
XM11 followb  follow   avss     avss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ dummy gate driver
XM12 followb  follow   avdd     avdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ dummy gate driver

* Two RC delays of about 2 ns each: an inverter drives an rppd resistor into
* a cmim capacitor, and a second inverter squares the ramp.
XM13 delay1a  follow   avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ first delay
XM14 delay1a  follow   avdd     avdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ first delay
XR2  delay1a  delay1b  avss     rppd  w=0.5u l=96u b=0                   $ 50 kOhm
XC3  delay1b  avss     cap_cmim w=5.2u l=5.2u                              $ 40 fF
XM15 hold     delay1b  avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ plate gate, NOR with early
XM16 holdmid  delay1b  avdd     avdd  sg13_lv_pmos w=1.2u l=0.13u ng=1   $ plate gate, NOR with early
XM25 hold     early    avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ plate gate, NOR with early
XM26 hold     early    holdmid  avdd  sg13_lv_pmos w=1.2u l=0.13u ng=1   $ plate gate, NOR with early

XM17 delay2a  hold     avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ second delay
XM18 delay2a  hold     avdd     avdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ second delay
XR3  delay2a  delay2b  avss     rppd  w=0.5u l=96u b=0                   $ 50 kOhm
XC4  delay2b  avss     cap_cmim w=5.2u l=5.2u                              $ 40 fF
XM19 late     delay2b  avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ reset, delayed twice
XM20 late     delay2b  avdd     avdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ reset, delayed twice

* join = not follow and not late: it opens at once when reset starts and
* closes only after the plate switch has opened.
XM21 join     follow   joinfoot avss  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ join, NOR gated by early
XM22 join     late     joinfoot avss  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ join, NOR gated by early
XM27 joinfoot earlyb   avss     avss  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ join, NOR gated by early
XM23 joinmid  follow   avdd     avdd  sg13_lv_pmos w=1.2u l=0.13u ng=1   $ join, NOR gated by early
XM24 join     late     joinmid  avdd  sg13_lv_pmos w=1.2u l=0.13u ng=1   $ join, NOR gated by early
XM28 join     earlyb   avdd     avdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ join held on while early
XM29 earlyb   early    avss     avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ early inverter
XM30 earlyb   early    avdd     avdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ early inverter

.ends ocast_reset
