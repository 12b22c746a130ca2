* ============================================================================
* ocast_control.spice     Buffers for the controller lines
* ============================================================================

.subckt ocast_control avdd avss pd_in rst_in dout pd pdb rst hold doutb dout_out

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

XM1  pd_n    pd_in   avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ input stage
XM2  pd_n    pd_in   avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3  pd      pd_n    avdd avdd sg13_lv_pmos w=4u   l=0.13u ng=2   $ drives every switch gate
XM4  pd      pd_n    avss avss sg13_lv_nmos w=2u   l=0.13u ng=1
XM5  pdb     pd      avdd avdd sg13_lv_pmos w=4u   l=0.13u ng=2
XM6  pdb     pd      avss avss sg13_lv_nmos w=2u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Integrator reset
* ----------------------------------------------------------------------------

XM7  rst_n   rst_in  avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1
XM8  rst_n   rst_in  avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM9  rst     rst_n   avdd avdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ two integrators
XM10 rst     rst_n   avss avss sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Detector hold, pd or rst
* ----------------------------------------------------------------------------

XM11 hold_n  pd      nor_mid avdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ stacked pull-up
XM12 nor_mid rst     avdd    avdd sg13_lv_pmos w=2u   l=0.13u ng=1
XM13 hold_n  pd      avss    avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM14 hold_n  rst     avss    avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM15 hold    hold_n  avdd    avdd sg13_lv_pmos w=2u   l=0.13u ng=1
XM16 hold    hold_n  avss    avss sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Select complement and controller line
* ----------------------------------------------------------------------------

XM17 doutb    dout   avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ clk2 path select
XM18 doutb    dout   avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM19 dout_n   dout   avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ keeps the bridge off the latch
XM20 dout_n   dout   avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM21 dout_out dout_n avdd avdd sg13_lv_pmos w=1u   l=0.13u ng=1
XM22 dout_out dout_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends ocast_control
