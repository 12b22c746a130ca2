* ============================================================================
* ocast_core.spice        Integrator pair, divider and comparator
* ============================================================================

.subckt ocast_core avdd avss up dn rst strobe pd pdb iopa iopb dout

* ----------------------------------------------------------------------------
* Common mode
* ----------------------------------------------------------------------------

Xvcm   avdd avss pd pdb vcm                                  ocast_vcm
XWvcm  vcm  avss cparasitic c=20f                            $ runs to both legs and op-amps

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------

* Up pulses charge integrator A and down pulses integrator B, so both
* outputs fall from vcm and only their difference is read.
Xinta  avdd avss vcm up rst outa iopa pd pdb                ocast_integrator
Xintb  avdd avss vcm dn rst outb iopb pd pdb                ocast_integrator
XWouta outa avss cparasitic c=8f
XWoutb outb avss cparasitic c=8f

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* The StrongARM's wide input pair kicks its inputs by about 90 fC at every
* strobe edge. Each input therefore sits behind 10 kOhm and 2 pF, so the kick
* reaches the op-amp output as a slow current the loop absorbs, not as a step
* that moves the virtual ground while a leg drives or dumps.
XRsa   outa   sensea avss rppd w=0.5u l=19u b=0             $ 10 kOhm isolation
XRsb   outb   senseb avss rppd w=0.5u l=19u b=0
XCsa   sensea avss   cap_cmim w=36.5u l=36.5u               $ 2 pF, holds the kick
XCsb   senseb avss   cap_cmim w=36.5u l=36.5u

* dout rises when outB lies above outA, that is when A has taken more
* charge, and then the clk1 path is delayed so that down pulses follow.
Xcomp  avdd avss senseb sensea strobe dout                  ocast_comparator

.ends ocast_core
