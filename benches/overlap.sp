OCAST overlap bench: shortest pulse the detector gives a leg
* ============================================================================
* overlap.sp              Detector up and down width at zero skew
* ============================================================================

* At zero skew both flip-flops set together and the reset path clears them,
* so up and dn are as short as the detector ever makes them. The leg bench
* fits its straight line from 0.2 ns, and this width must stay above it.

.include ../spice/ocast_pfd.spice
.include ../spice/ocast_leg.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The supplies rise from zero over 2 ns, so the operating point is the
* trivial one. With mismatch at ss_cold, four of 20 samples failed their
* operating point with the supplies already up.
Vavdd   avdd   0   PWL(0 0 2n {vdd})
Vclock  drive  0   PWL(0 0 2n {vdd})
Vcm     vcm    0   PWL(0 0 2n {0.3 * vdd})
Vhold   hold   0   0

* ----------------------------------------------------------------------------
* Clocks, edges together, through inverter pairs as the path outputs
* ----------------------------------------------------------------------------

Vsource source 0 pulse(0 {vdd} 10n 100p 100p 49.9n 100n)
XA1   amid   source 0     0     sg13_lv_nmos w=1u l=0.13u ng=1
XA2   amid   source drive drive sg13_lv_pmos w=2u l=0.13u ng=1
XA3   a      amid   0     0     sg13_lv_nmos w=1u l=0.13u ng=1
XA4   a      amid   drive drive sg13_lv_pmos w=2u l=0.13u ng=1
XB1   bmid   source 0     0     sg13_lv_nmos w=1u l=0.13u ng=1
XB2   bmid   source drive drive sg13_lv_pmos w=2u l=0.13u ng=1
XB3   b      bmid   0     0     sg13_lv_nmos w=1u l=0.13u ng=1
XB4   b      bmid   drive drive sg13_lv_pmos w=2u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Detector with both legs as its load
* ----------------------------------------------------------------------------

Xpfd  avdd 0 a b hold up dn        ocast_pfd
XLA   avdd 0 vcm vcm up            ocast_leg
XLB   avdd 0 vcm vcm dn            ocast_leg
XWA   up   0 cparasitic c=5f       $ 50 um, as in ocast_integrator
XWB   dn   0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Widths at half supply, second clock
* ----------------------------------------------------------------------------

.control
save v(up) v(dn) v(avdd)
tran 2p 200n 0 0.1n
meas tran supply find v(avdd) at=100n
let half=supply/2
* Edges are counted from 105 ns, after the first clock. A flip-flop that
* comes out of the ramp set gives no first pulse, and a count from the start
* of the run would then read the wrong clock or none.
meas tran up_s trig v(up) val=half td=105n rise=1 targ v(up) val=half td=105n fall=1
meas tran dn_s trig v(dn) val=half td=105n rise=1 targ v(dn) val=half td=105n fall=1
let up_ps=up_s*1e12
let dn_ps=dn_s*1e12
let overlap_ps=up_ps
if dn_ps < overlap_ps
  let overlap_ps=dn_ps
end
print up_ps
print dn_ps
print overlap_ps
.endc

.end
