* ============================================================================
* ocast_leg.spice         Resistor leg with drive, dump and rest switches
* ============================================================================

.subckt ocast_leg avdd avss vcm vg pulse

* ----------------------------------------------------------------------------
* Resistor, eight series segments
* ----------------------------------------------------------------------------

* Eight segments keep the line's distributed capacitance in the netlist and
* in the extraction; a single resistor would lump it at its two ends.
XR1  vg       line1    avss  rppd  w=0.5u l=20.4u b=0   $ near segment
XR2  line1    line2    avss  rppd  w=0.5u l=20.4u b=0   $ segment
XR3  line2    line3    avss  rppd  w=0.5u l=20.4u b=0   $ segment
XR4  line3    line4    avss  rppd  w=0.5u l=20.4u b=0   $ segment
XR5  line4    line5    avss  rppd  w=0.5u l=20.4u b=0   $ segment
XR6  line5    line6    avss  rppd  w=0.5u l=20.4u b=0   $ segment
XR7  line6    line7    avss  rppd  w=0.5u l=20.4u b=0   $ segment
XR8  line7    far      avss  rppd  w=0.5u l=20.4u b=0   $ far segment

* ----------------------------------------------------------------------------
* Far-end switches
* ----------------------------------------------------------------------------

* Between drive and dump the far end floats near avdd, lifted by the drive
* device's channel charge, and the line keeps feeding vg. On the extracted
* leg that gap is 63 ps at ff_hot, 89 ps at tt and 137 ps at ss_cold. A wide
* dump device pulls the far end down quickly after it, and the channel
* charge it leaves on the far end when it opens, later drawn from vg
* through rest, cancels most of the gap charge. The far end rises 0.09 V
* above avdd at tt and 0.11 V at ff_hot, far from forward biasing the drive
* device's drain.

XM1  far      driveb   avdd  avdd  sg13_lv_pmos w=3u   l=0.2u  ng=2   $ drive, 0.9 kOhm; 0.2 um cuts the idle leak
XM2  far      dump     vcm   avss  sg13_lv_nmos w=4u   l=0.13u ng=2   $ dump, wide for a short gap
XM3  far      rest     vg    avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ rest, carries no current

* ----------------------------------------------------------------------------
* Drive path, three inverters
* ----------------------------------------------------------------------------

* The drive gate follows the pulse through a short odd chain, so both edges
* see nearly the same delay. Each node carries 15 to 26 fF of wiring in the
* drawn leg, so the stages are sized for that load rather than for their
* gates. The detector's overlap keeps every pulse a leg receives above
* 0.2 ns. Below that the drawn leg swallows the pulse whole at tt and
* ss_cold, without driving and without charge left behind.
XM4  pulseb   pulse    avss  avss  sg13_lv_nmos w=3u   l=0.13u ng=1   $ input inverter
XM5  pulseb   pulse    avdd  avdd  sg13_lv_pmos w=6u   l=0.13u ng=2   $ input inverter
XM6  early    pulseb   avss  avss  sg13_lv_nmos w=3u   l=0.13u ng=1   $ early copy of the pulse
XM7  early    pulseb   avdd  avdd  sg13_lv_pmos w=6u   l=0.13u ng=2   $ early copy of the pulse
XM8  driveb   early    avss  avss  sg13_lv_nmos w=4u   l=0.13u ng=2   $ drive gate driver
XM9  driveb   early    avdd  avdd  sg13_lv_pmos w=8u   l=0.13u ng=2   $ drive gate driver

* ----------------------------------------------------------------------------
* Dump timer, about 1 ns after the drive
* ----------------------------------------------------------------------------

* The timer node charges from the inverted pulse, one stage ahead of the
* drive gate, so any pulse that reaches the drive also dumps. Charged from
* the drive gate itself, a pulse of 0.1 ns on the drawn leg half opened the
* drive and left the far end undumped, 3 to 11 fC a pulse. The timer then
* falls through a long device. There is no feedback path, so the idle state
* is unique.

* The dump lasts 1.2 to 1.5 ns on the drawn leg, several time constants of
* the line's slowest mode. It is kept short because the far end then sits
* on vcm while the near end sits on vg, and the op-amp offset between them
* drives current through the whole resistor: at 1.6 ns the leg moved 38 aC
* per mV of offset and pulse, at 0.8 ns 25 aC.
XM10 timer    pulseb   avdd  avdd  sg13_lv_pmos w=8u   l=0.13u ng=2   $ timer charge, from the input inverter
XM11 timer    driveb   avss  avss  sg13_lv_nmos w=0.9u l=1u    ng=1   $ timer discharge, sets the dump

* dump = timer, drive off and pulse off. Its driver falls slowly, so the
* dump device's channel charge leaves into vcm rather than onto the far end.

* The timer rises one stage after pulseb falls and two before the drive gate
* does, so a NAND of timer and driveb alone fires at every leading edge and
* the dump fights the drive, by an amount that mismatch sets. pulseb falls
* before the timer can rise, so as a third input it holds the NAND closed,
* and driveb, the last input to rise after a pulse, still starts the dump.
XM12 dumpb    driveb   nandmid avss sg13_lv_nmos w=4u   l=0.13u ng=2   $ dump NAND, last input next to the output
XM23 nandmid  pulseb   nandlow avss sg13_lv_nmos w=6u   l=0.13u ng=2   $ dump NAND, closes at the leading edge
XM13 nandlow  timer    avss  avss  sg13_lv_nmos w=6u   l=0.13u ng=2   $ dump NAND
XM14 dumpb    driveb   avdd  avdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ dump NAND
XM24 dumpb    pulseb   avdd  avdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ dump NAND, holds dumpb while the timer rises
XM15 dumpb    timer    avdd  avdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ dump NAND, ends the dump quickly
XM16 dump     dumpb    avss  avss  sg13_lv_nmos w=0.3u l=1u    ng=1   $ dump driver, slow fall, long for matching
XM17 dump     dumpb    avdd  avdd  sg13_lv_pmos w=6u   l=0.13u ng=2   $ dump driver, fast rise

* ----------------------------------------------------------------------------
* Rest: off from the pulse's first edge until after the dump
* ----------------------------------------------------------------------------

* Ratioed NOR: any input pulls rest down at once, and the weak load lets it
* rise only slowly, so short gaps between the inputs cannot turn rest on and
* rest follows the dump with a wide margin. The load conducts only while rest
* is low, a few ns per pulse.
XM18 rest     pulse    avss  avss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ off at the input edge
XM19 rest     early    avss  avss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ rest pull-down
XM20 rest     timer    avss  avss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ rest pull-down
XM21 rest     dump     avss  avss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ rest pull-down
XM22 rest     avss     avdd  avdd  sg13_lv_pmos w=0.3u l=2u    ng=1   $ weak load

.ends ocast_leg
