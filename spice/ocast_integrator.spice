* ============================================================================
* ocast_integrator.spice  Op-amp, leg and reset switches of one integrator
* ============================================================================

* Wiring only. The capacitors of both integrators sit in ocast_capacitors at
* the core level, where they are drawn as one common-centroid pair, so inm
* and the plate are ports here.
.subckt ocast_integrator avdd avss vcm pulse rst out inm plate ibias pd pdb early

XA1  avdd avss vcm inm out ibias pd pdb               ocast_opamp
XL1  avdd avss vcm inm pulse                          ocast_leg
XS1  avdd avss vcm inm out plate rst pd early         ocast_reset

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

XW1  inm      avss     cparasitic c=3f                $ 30 um
XW2  out      avss     cparasitic c=5f                $ 50 um
XW3  plate    avss     cparasitic c=2f                $ 20 um
XW4  vcm      avss     cparasitic c=5f                $ 50 um
XW5  ibias    avss     cparasitic c=10f               $ 100 um
XW6  pulse    avss     cparasitic c=5f                $ 50 um

.ends ocast_integrator
