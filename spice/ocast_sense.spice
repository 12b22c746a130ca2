* ============================================================================
* ocast_sense.spice       Isolation network ahead of one comparator input
* ============================================================================

.subckt ocast_sense avss out sense

* The StrongARM's wide input pair kicks its inputs by about 90 fC at every
* strobe edge. Behind 10 kOhm and 2 pF the kick reaches the op-amp output as
* a slow current the loop absorbs, not as a step that moves the virtual
* ground while a leg drives or dumps.
XR1  out      sense    avss  rppd  w=0.5u l=19u b=0     $ 10 kOhm isolation
XC1  sense    avss     cap_cmim w=36.5u l=36.5u          $ 2 pF, holds the kick

.ends ocast_sense
