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

* Twenty-four short segments fold into a block as low as the reset leaves.
XM1  timer    pdb    avdd   avdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ fills the timer in pd
XR1  timer    line1  avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR2  line1    line2  avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR3  line2    line3  avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR4  line3    line4  avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR5  line4    line5  avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR6  line5    line6  avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR7  line6    line7  avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR8  line7    line8  avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR9  line8    line9  avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR10 line9    line10 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR11 line10   line11 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR12 line11   line12 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR13 line12   line13 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR14 line13   line14 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR15 line14   line15 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR16 line15   line16 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR17 line16   line17 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR18 line17   line18 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR19 line18   line19 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR20 line19   line20 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR21 line20   line21 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR22 line21   line22 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR23 line22   line23 avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
XR24 line23   foot   avss   rppd  w=0.5u l=37u b=0                   $ 19 kOhm segment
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
