* ============================================================================
* ocast_vcm.spice         Common-mode divider with decoupling and power-down
* ============================================================================

.subckt ocast_vcm avdd avss pd pdb vcm

* ----------------------------------------------------------------------------
* Power-down switch
* ----------------------------------------------------------------------------

* The switch sits at the top, so vcm falls to avss in power-down and the
* op-amp input gates rest on a rail.
XM1  top      pd    avdd     avdd  sg13_lv_pmos w=4u   l=0.13u ng=2   $ about 1 % of the top leg

* ----------------------------------------------------------------------------
* Divider, seven equal units, 2 over 7 of avdd
* ----------------------------------------------------------------------------

* Seven equal 17 kOhm units give 0.341 V at 1.2 V, 10 uA and a Thevenin
* resistance of 24 kOhm; equal units keep the ratio through the corners.
XR1  top      node1 avss     rppd  w=1u  l=65u  b=0   $ top unit
XR2  node1    node2 avss     rppd  w=1u  l=65u  b=0   $ top unit
XR3  node2    node3 avss     rppd  w=1u  l=65u  b=0   $ top unit
XR4  node3    node4 avss     rppd  w=1u  l=65u  b=0   $ top unit
XR5  node4    vcm   avss     rppd  w=1u  l=65u  b=0   $ top unit
XR6  vcm      node5 avss     rppd  w=1u  l=65u  b=0   $ bottom unit
XR7  node5    avss  avss     rppd  w=1u  l=65u  b=0   $ bottom unit

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

XC1  vcm      avss  cap_cmim w=36.5u l=36.5u             $ 2 pF, takes the dump charge

.ends ocast_vcm
