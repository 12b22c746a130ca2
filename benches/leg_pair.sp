OCAST leg pair bench: offset of the two legs alone, select alternating
* ============================================================================
* leg_pair.sp             Offset of the up and down legs alone
* ============================================================================

.include ../spice/ocast_leg.spice

* ----------------------------------------------------------------------------
* Supplies and ideal virtual grounds
* ----------------------------------------------------------------------------

* Each leg feeds a source at vcm through a 0 V source, so the two legs are
* the only devices whose mismatch reaches the figure. vcm is the divider's
* nominal ratio.
VDD   avdd  0    {vdd}
VBS   bsup  0    {vdd}
VCM   vcm   0    {2 * vdd / 7}
VGA   grounda 0  {2 * vdd / 7}
VGB   groundb 0  {2 * vdd / 7}

XUP   avdd 0 vcm vga pulse ocast_leg
XDN   avdd 0 vcm vgb pulse ocast_leg
VQA   vga   grounda 0
VQB   vgb   groundb 0
XW1   vga   0 cparasitic c=3f
XW2   vgb   0 cparasitic c=3f

* ----------------------------------------------------------------------------
* One pulse for both legs
* ----------------------------------------------------------------------------

* A shared driver makes its own mismatch common to both legs. Its last stage
* is twice the detector's output inverter, since it drives two legs.
* Half-height widths alternate 0.3 ns, near the detector's overlap, and
* 1.3 ns, the overlap plus tau, every 100 ns from 200 ns, as the legs see
* them at zero skew with the select alternating.
VPIN  pin 0 pwl(0 0
+ 200n 0   200.05n {vdd}  200.35n {vdd}  200.4n 0
+ 300n 0   300.05n {vdd}  301.35n {vdd}  301.4n 0
+ 400n 0   400.05n {vdd}  400.35n {vdd}  400.4n 0
+ 500n 0   500.05n {vdd}  501.35n {vdd}  501.4n 0
+ 600n 0   600.05n {vdd}  600.35n {vdd}  600.4n 0
+ 700n 0   700.05n {vdd}  701.35n {vdd}  701.4n 0
+ 800n 0   800.05n {vdd}  800.35n {vdd}  800.4n 0
+ 900n 0   900.05n {vdd}  901.35n {vdd}  901.4n 0)
XD1   pmid  pin  0    0    sg13_lv_nmos w=4u l=0.13u ng=1
XD2   pmid  pin  bsup bsup sg13_lv_pmos w=8u l=0.13u ng=1
XD3   pulse pmid 0    0    sg13_lv_nmos w=4u l=0.13u ng=2   $ twice ocast_pfd XM26
XD4   pulse pmid bsup bsup sg13_lv_pmos w=8u l=0.13u ng=2   $ twice ocast_pfd XM25
XW3   pulse 0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Charges and the pair's offset
* ----------------------------------------------------------------------------

* At zero skew with the select alternating, each leg takes one short and one
* long pulse every two clocks, and a skew s lengthens the up leg's long pulse
* and shortens the down leg's by s. The offset is the skew that nulls the
* net charge, -(QA - QB) / (slope A + slope B), with both slopes from the
* same pulses. Each window runs from 20 ns before a pulse to 20 ns before the
* next, and the idle current read before the first pulse is taken out.
* The leading edge of a pulse is a race inside each leg, and at reltol 1e-4
* one ff_hot sample read -26.4 ps against -22.7 ps at 1e-5 and -21.2 ps at
* 1e-6. The bench runs at 1e-5, in seconds.
.options reltol=1e-5

.control
save i(vqa) i(vqb)
tran 10p 1000n 0 0.5n
let qa = integ(i(vqa))
let qb = integ(i(vqb))
meas tran idle_a avg i(vqa) from=100n to=180n
meas tran idle_b avg i(vqb) from=100n to=180n
meas tran a0 find qa at=180n
meas tran a2 find qa at=380n
meas tran a8 find qa at=980n
meas tran b0 find qb at=180n
meas tran b2 find qb at=380n
meas tran b8 find qb at=980n

* Four short and four long pulses from 180 to 980 ns. The first two give
* each leg's slope, from the short pulse's window and the long one's.
meas tran a1 find qa at=280n
meas tran b1 find qb at=280n
let leak_a = idle_a * 100e-9
let leak_b = idle_b * 100e-9
let short_a_fc = (a1 - a0 - leak_a) * 1e15
let short_b_fc = (b1 - b0 - leak_b) * 1e15
let long_a_fc  = (a2 - a1 - leak_a) * 1e15
let long_b_fc  = (b2 - b1 - leak_b) * 1e15
let slope_a_ua = long_a_fc - short_a_fc
let slope_b_ua = long_b_fc - short_b_fc
let total_a = (a8 - a0 - 8 * leak_a) * 1e15
let total_b = (b8 - b0 - 8 * leak_b) * 1e15
let offset_ps = -(total_a - total_b) / 4 / (slope_a_ua + slope_b_ua) * 1e3
let idle_a_na = idle_a * 1e9
let idle_b_na = idle_b * 1e9
print short_a_fc
print short_b_fc
print long_a_fc
print long_b_fc
print slope_a_ua
print slope_b_ua
print idle_a_na
print idle_b_na
print offset_ps
.endc

.end
