OCAST comparator_decision bench: decision delay of ocast_comparator alone
* ============================================================================
* comparator_decision.sp  Comparator decision delay at 2 mV overdrive
* ============================================================================

.include ../spice/ocast_comparator.spice

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------

VDD    avdd  0 {vdd}
VBENCH bench 0 {vdd}

* The strobe comes through an inverter pair on the bench supply and lasts
* 26 ns, as the one-shot of ocast_strobe does, once every 100 ns.
VCLK   clk_ideal 0 PULSE(0 {vdd} 10n 100p 100p 26n 100n)
XD1    clk_b  clk_ideal bench bench sg13_lv_pmos w=2u l=0.13u ng=1
XD2    clk_b  clk_ideal 0     0     sg13_lv_nmos w=1u l=0.13u ng=1
XD3    strobe clk_b     bench bench sg13_lv_pmos w=4u l=0.13u ng=2
XD4    strobe clk_b     0     0     sg13_lv_nmos w=2u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Inputs through the sense networks, and the load on dout
* ----------------------------------------------------------------------------

* inp sits 2 mV above inm for the first and third strobe and 2 mV below
* it for the second, so dout changes at the second and third.
VINM   src_inm 0 0.3
VINP   src_inp 0 PWL(0 0.302 60n 0.302 60.1n 0.298 160n 0.298 160.1n 0.302)
XRM    src_inm inm 0 rppd w=0.5u l=19u b=0
XCM    inm 0 cap_cmim w=36.5u l=36.5u
XRP    src_inp inp 0 rppd w=0.5u l=19u b=0
XCP    inp 0 cap_cmim w=36.5u l=36.5u

XDUT   avdd 0 inp inm strobe dout ocast_comparator

XL1    dout_b dout avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XL2    dout_b dout 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
XW1    dout 0 cparasitic c=6f

* ----------------------------------------------------------------------------
* Delay from the strobe's rise to dout's change
* ----------------------------------------------------------------------------

.control
save v(dout) v(strobe)
tran 20p 240n 0 50p
let half = 0.5 * maximum(v(strobe))
meas tran t_strobe2 when v(strobe)=$&half rise=2
meas tran t_strobe3 when v(strobe)=$&half rise=3
meas tran t_second when v(dout)=$&half cross=1 td=105n
meas tran t_third when v(dout)=$&half cross=1 td=205n
let second_ns = (t_second - t_strobe2) * 1e9
let third_ns = (t_third - t_strobe3) * 1e9
let decision_ns = second_ns
if third_ns > second_ns
  let decision_ns = third_ns
end
echo "second_ns = $&second_ns"
echo "third_ns = $&third_ns"
echo "decision_ns = $&decision_ns"
.endc

.end
