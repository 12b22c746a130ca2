* ============================================================================
* ocast_delay.spice       Current-starved delay cell with supply-tracking bias
* ============================================================================

.subckt ocast_delay avdd avss pd pdb in out ibias

* ----------------------------------------------------------------------------
* Bias: fixed mirror current plus a resistor current from avdd
* ----------------------------------------------------------------------------

* The starving current is a mirrored copy of ibias plus about 10 % from a
* resistor to avdd. The charge that the starving device pulls from the node
* at each edge grows with the supply and offsets the larger swing, so this
* small share holds the delay from 1.08 to 1.32 V.
XM1   ibias    ibias    avdd     avdd  sg13_lv_pmos w=4u    l=8u    ng=1   $ ibias diode, long for matching
XM2   nbias    ibias    avdd     avdd  sg13_lv_pmos w=5.2u  l=8u    ng=1   $ fixed current to nbias
XM3   ibias    pdb      avdd     avdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ diode gate to avdd in pd

XM4   rtop     pd       avdd     avdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ resistor switch
XR1   rtop     rmid     avss     rppd  w=0.5u l=1200u b=0                 $ resistor, first half
XR2   rmid     nbias    avss     rppd  w=0.5u l=1200u b=0                 $ resistor, second half

XM5   nbias    nbias    avss     avss  sg13_lv_nmos w=0.7u  l=10u   ng=1   $ mirror diode
XM6   nbias    pd       avss     avss  sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ bias gate to avss in pd
XC1   nbias    avss     cap_cmim w=8u l=8u                                $ bias decoupling

* ----------------------------------------------------------------------------
* Starved inverter
* ----------------------------------------------------------------------------

* The dummy takes back the channel charge that the starving device draws from
* nbias when the foot falls: its own channel vanishes as in rises.
XM7   node     in       avdd     avdd  sg13_lv_pmos w=2u    l=0.13u ng=1   $ fast reset of the node
XM8   node     nbias    foot     avss  sg13_lv_nmos w=6u    l=4u    ng=1   $ starving device, 24 um2
XM9   foot     in       avss     avss  sg13_lv_nmos w=2u    l=0.13u ng=2   $ starving switch
XM10  in       nbias    in       avss  sg13_lv_nmos w=2.7u  l=4u    ng=1   $ charge dummy
XC2   node     avss     cap_cmim w=2.7u l=2.7u                            $ node capacitor

* ----------------------------------------------------------------------------
* Restoring inverter
* ----------------------------------------------------------------------------

XM11  out      node     avdd     avdd  sg13_lv_pmos w=4u    l=0.35u ng=2   $ 2 mV threshold sigma
XM12  out      node     avss     avss  sg13_lv_nmos w=2u    l=0.6u  ng=1   $ 2 mV threshold sigma

.ends ocast_delay
