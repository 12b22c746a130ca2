* ============================================================================
* ocast_core.spice        Integrator pair, divider and comparator
* ============================================================================

* Wiring only: every device of the core sits in a drawn leaf.
.subckt ocast_core avdd avss up dn rst strobe pd pdb iopa iopb dout

* ----------------------------------------------------------------------------
* Common mode
* ----------------------------------------------------------------------------

Xvcm   avdd avss pd pdb vcm                                     ocast_vcm
Xtimer avdd avss pdb early                                      ocast_timer
XWvcm  vcm  avss cparasitic c=20f                               $ runs to both legs and op-amps
XWerly early avss cparasitic c=10f                              $ to both reset leaves

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------

* Up pulses charge integrator A and down pulses integrator B, so both
* outputs fall from vcm and only their difference is read.
Xinta  avdd avss vcm up rst outa inma platea iopa pd pdb early  ocast_integrator
Xintb  avdd avss vcm dn rst outb inmb plateb iopb pd pdb early  ocast_integrator
Xcaps  avss inma platea inmb plateb                             ocast_capacitors
XWouta outa avss cparasitic c=8f
XWoutb outb avss cparasitic c=8f

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

Xsensa avss outa sensea                                         ocast_sense
Xsensb avss outb senseb                                         ocast_sense

* dout rises when outB lies above outA, that is when A has taken more
* charge, and then the clk1 path is delayed so that down pulses follow.
Xcomp  avdd avss senseb sensea strobe dout                     ocast_comparator

.ends ocast_core
