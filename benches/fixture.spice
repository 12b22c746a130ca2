* ============================================================================
* fixture.spice           Bench clock drivers and reference current source
* ============================================================================

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------

* The whole-macro decks raise every supply and the reference from zero over
* 5 ns, so the operating point is the trivial one at 0 V. At ss_cold the
* operating point of the powered-down macro did not converge, with gmin and
* source stepping both failing.
.param ramp = 5n

* ----------------------------------------------------------------------------
* Clock driver
* ----------------------------------------------------------------------------

* Two inverters on the bench supply, so the pin sees a real source impedance
* and the driver's current stays out of avdd.
.subckt bench_driver supply in out
XM1 middle in     supply supply sg13_lv_pmos w=2u l=0.13u ng=1
XM2 middle in     0      0      sg13_lv_nmos w=1u l=0.13u ng=1
XM3 out    middle supply supply sg13_lv_pmos w=4u l=0.13u ng=2   $ a few 10 fF of pin and wire
XM4 out    middle 0      0      sg13_lv_nmos w=2u l=0.13u ng=1
XW1 out    0 cparasitic c=20f                                    $ route to the macro
.ends bench_driver

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------

* A PMOS mirror sources iref from avdd, so the current is counted in avdd
* and stops when the macro pulls its pin up in power-down. Its diode and the
* ideal 5 uA sink sit on the bench supply at the same voltage.
.subckt bench_iref avdd supply out
Isink  diode 0 PWL(0 0 {ramp} 5u)
XM1    diode diode supply supply sg13_lv_pmos w=4u l=2u ng=1
XM2    out   diode avdd   avdd   sg13_lv_pmos w=4u l=2u ng=1
XW1    out   0 cparasitic c=20f
.ends bench_iref
