* ============================================================================
* ocast_timer.spice       Start-up timer after power-down release
* ============================================================================

.subckt ocast_timer avdd avss pdb early

* early stays high for about 620 ns after power-down release, while the
* op-amps come up from avss, and the integrators keep their plates on their
* own outputs until it falls. A plate held on vcm while its op-amp swings
* pulls vcm through the 24 kOhm divider, which then took over a microsecond
* to settle. The timer is an RC, so it holds within the resistor and
* capacitor spread over the corners.

* ----------------------------------------------------------------------------
* RC timer
* ----------------------------------------------------------------------------

XM1  timer    pdb    avdd   avdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ fills the timer in pd
XR1  timer    line1  avss   rppd  w=0.5u l=222u b=0                  $ 115 kOhm segment
XR2  line1    line2  avss   rppd  w=0.5u l=222u b=0                  $ 115 kOhm segment
XR3  line2    line3  avss   rppd  w=0.5u l=222u b=0                  $ 115 kOhm segment
XR4  line3    foot   avss   rppd  w=0.5u l=222u b=0                  $ 115 kOhm segment
XM2  foot     pdb    avss   avss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ open in pd, so no current
XC1  timer    avss   cap_cmim w=36.5u l=36.5u                        $ 2 pF, RC near 0.92 us

* ----------------------------------------------------------------------------
* Threshold and driver
* ----------------------------------------------------------------------------

XM3  earlyb   timer  avss   avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ timer threshold
XM4  earlyb   timer  avdd   avdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ timer threshold
XM5  early    earlyb avss   avss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ drives both integrators
XM6  early    earlyb avdd   avdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ drives both integrators

.ends ocast_timer
