OCAST sense_settling bench: time constant of ocast_sense alone
* ============================================================================
* sense_settling.sp       Sense network step response
* ============================================================================

.include ../spice/ocast_sense.spice

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------

* The integrator output steps 10 mV through about 200 Ohm with a 1 ns edge.
* The sense node is left unloaded, so that the figure is the network's own
* time constant, which its drawing sets. The comparator's input pair adds
* about 0.45 pF to it in the core.
VSTEP src  0 PWL(0 0.30 10n 0.30 11n 0.31)
XRS   src  out 0 rppd w=2u l=1.5u b=0

XDUT  0 out sense ocast_sense

* ----------------------------------------------------------------------------
* Time to 63.2 % of the step
* ----------------------------------------------------------------------------

.control
save v(sense) v(out)
tran 50p 200n 0 0.2n
meas tran start find v(sense) at=10n
meas tran final find v(sense) at=199n
let level = start + 0.632 * (final - start)
meas tran crossing when v(sense)=$&level rise=1
let tau_ns = (crossing - 10.5e-9) * 1e9
echo "tau_ns = $&tau_ns"
.endc

.end
