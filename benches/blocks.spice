* ============================================================================
* blocks.spice            Every OCAST block, for the benches to include
* ============================================================================

.include ../spice/ocast_bias.spice
.include ../spice/ocast_vcm.spice
.include ../spice/ocast_control.spice
.include ../spice/ocast_delay.spice
.include ../spice/ocast_mux.spice
.include ../spice/ocast_path.spice
.include ../spice/ocast_pfd.spice
.include ../spice/ocast_strobe.spice
.include ../spice/ocast_leg.spice
.include ../spice/ocast_opamp.spice
.include ../spice/ocast_timer.spice
.include ../spice/ocast_reset.spice
.include ../spice/ocast_capacitors.spice
.include ../spice/ocast_sense.spice
.include ../spice/ocast_integrator.spice
.include ../spice/ocast_comparator.spice
.include ../spice/ocast_core.spice
.include ../spice/ocast_analog.spice
.include fixture.spice
