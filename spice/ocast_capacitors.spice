* ============================================================================
* ocast_capacitors.spice  Integrating and virtual-ground capacitors of both sides
* ============================================================================

.subckt ocast_capacitors avss inma platea inmb plateb

* ----------------------------------------------------------------------------
* Integrating capacitors, 4 pF a side
* ----------------------------------------------------------------------------

* Each side is four 1 pF units, drawn in two rows as A B B A over B A A B, so
* both sides share one centroid and a gradient in the oxide cancels. The top
* plate is the virtual ground and the bottom plate, with its larger substrate
* capacitance, is driven by the op-amp.
XC1  inma     platea   cap_cmim w=25.8u l=25.8u   $ A, 1 pF unit
XC2  inma     platea   cap_cmim w=25.8u l=25.8u   $ A, 1 pF unit
XC3  inma     platea   cap_cmim w=25.8u l=25.8u   $ A, 1 pF unit
XC4  inma     platea   cap_cmim w=25.8u l=25.8u   $ A, 1 pF unit
XC5  inmb     plateb   cap_cmim w=25.8u l=25.8u   $ B, 1 pF unit
XC6  inmb     plateb   cap_cmim w=25.8u l=25.8u   $ B, 1 pF unit
XC7  inmb     plateb   cap_cmim w=25.8u l=25.8u   $ B, 1 pF unit
XC8  inmb     plateb   cap_cmim w=25.8u l=25.8u   $ B, 1 pF unit

* ----------------------------------------------------------------------------
* Virtual-ground capacitors, 1.5 pF a side
* ----------------------------------------------------------------------------

* A pulse is over long before the op-amp answers, so its charge first lands
* on the capacitors at inm. This capacitor keeps that bump near 10 mV in a
* 2 ns pulse; alone, the output would follow inm by 40 mV through the op-amp's
* high output impedance above its unity-gain frequency.
XC9  inma     avss     cap_cmim w=31.6u l=31.6u   $ A, 1.5 pF
XC10 inmb     avss     cap_cmim w=31.6u l=31.6u   $ B, 1.5 pF

.ends ocast_capacitors
