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

* Between drive and dump the far end floats near avdd for about 60 ps and
* the line keeps feeding vg. The dump device is sized so that the channel
* charge it leaves on the far end when it opens, later drawn from vg through
* rest, cancels that at tt and ff_hot.

XM1  far      driveb   avdd  avdd  sg13_lv_pmos w=3u   l=0.2u  ng=2   $ drive, 0.9 kOhm; 0.2 um cuts the idle leak
XM2  far      dump     vcm   avss  sg13_lv_nmos w=1.4u l=0.13u ng=1   $ dump; its release offsets the gap charge
XM3  far      rest     vg    avss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ rest, carries no current

* ----------------------------------------------------------------------------
* Drive path, three inverters
* ----------------------------------------------------------------------------

* The drive gate follows the pulse through a short odd chain with light
* loads, so both edges see nearly the same delay. A 0.1 ns pulse still
* drives for 0.1 ns at tt and ff_hot, and for 60 ps at ss_cold.
XM4  pulseb   pulse    avss  avss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ input inverter
XM5  pulseb   pulse    avdd  avdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ input inverter
XM6  early    pulseb   avss  avss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ early copy of the pulse
XM7  early    pulseb   avdd  avdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ early copy of the pulse
XM8  driveb   early    avss  avss  sg13_lv_nmos w=1.5u l=0.13u ng=1   $ drive gate driver
XM9  driveb   early    avdd  avdd  sg13_lv_pmos w=3u   l=0.13u ng=1   $ drive gate driver

* ----------------------------------------------------------------------------
* Dump timer, about 1 ns after the drive
* ----------------------------------------------------------------------------

* The timer node charges from the drive gate itself, so any pulse that drives
* also dumps, and then falls through a long, weak device; its own small
* capacitance keeps it quick to charge in a 0.1 ns pulse. There is no
* feedback path, so the idle state is unique. The dump lasts 1.5 to 1.9 ns;
* 0.6 ns would do, since the line's slowest mode decays in 0.14 ns.
XM10 timer    driveb   avdd  avdd  sg13_lv_pmos w=4u   l=0.13u ng=1   $ timer charge, fast
XM11 timer    driveb   avss  avss  sg13_lv_nmos w=0.15u l=2u   ng=1   $ timer discharge, sets the dump

* dump = timer and drive off. Its driver falls slowly, so the dump device's
* channel charge leaves into vcm rather than onto the far end.
XM12 dumpb    driveb   nandmid avss sg13_lv_nmos w=1.2u l=0.13u ng=1   $ dump NAND
XM13 nandmid  timer    avss  avss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ dump NAND, low threshold
XM14 dumpb    driveb   avdd  avdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ dump NAND
XM15 dumpb    timer    avdd  avdd  sg13_lv_pmos w=0.3u l=0.3u  ng=1   $ dump NAND, low threshold
XM16 dump     dumpb    avss  avss  sg13_lv_nmos w=0.15u l=0.5u ng=1   $ dump driver, slow fall
XM17 dump     dumpb    avdd  avdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ dump driver, fast rise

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
