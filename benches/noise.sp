OCAST noise bench: output noise of one integrator between pulses
* ============================================================================
* noise.sp                Integrator output noise and rppd thermal noise
* ============================================================================

* ngspice has no periodic noise analysis, so the figures are an estimate
* from .noise of the integrating state alone, with the leg resting on inm.

.include ../spice/ocast_bias.spice
.include ../spice/ocast_vcm.spice
.include ../spice/ocast_opamp.spice
.include ../spice/ocast_leg.spice
.include ../spice/ocast_reset.spice
.include ../spice/ocast_capacitors.spice
.include ../spice/ocast_sense.spice
.include ../spice/ocast_comparator.spice

* KLU gives wrong .noise results, so the deck keeps the sparse solver.
.options sparse

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* ngspice aborts .noise when its input source has no AC value, so both
* noise inputs (VDD and ITEST) carry ac 0.
VDD   avdd  0  {vdd} ac 0
VBS   bsup  0  {vdd}
VPD   pd    0  0
VPDB  pdb   0  {vdd}
VRUN  run   0  0

* iref from a PMOS source on avdd
IREF  bdiode 0 5u
XP1   bdiode bdiode bsup bsup sg13_lv_pmos w=2u l=2u ng=1
XP2   iref   bdiode avdd avdd sg13_lv_pmos w=2u l=2u ng=1
XB    avdd 0 iref pd pdb ibias idummy1 idummy2 idummy3 ocast_bias
XP3   idummy1 idummy1 avdd avdd sg13_lv_pmos w=4u l=2u ng=1
XP4   idummy2 idummy2 avdd avdd sg13_lv_pmos w=4u l=2u ng=1
XP5   idummy3 idummy3 avdd avdd sg13_lv_pmos w=4u l=2u ng=1

* ----------------------------------------------------------------------------
* Integrator A between pulses
* ----------------------------------------------------------------------------

XV    avdd 0 pd pdb vcm                               ocast_vcm
XA    avdd 0 vcm inm out ibias pd pdb                 ocast_opamp
XS    avdd 0 vcm inm out plate run pd run             ocast_reset
XL    avdd 0 vcm inm pulse                            ocast_leg
XC    0 inm plate side side                           ocast_capacitors
XT    0 out sense                                     ocast_sense
XK    avdd 0 sense vcm 0 decision                     ocast_comparator   $ strobe low, in reset
VZ    side  0 0

* Wire loads of ocast_integrator, plus the core's share on out and vcm
XW1   inm    0 cparasitic c=3f
XW2   out    0 cparasitic c=13f
XW3   plate  0 cparasitic c=2f
XW4   vcm    0 cparasitic c=25f
XW5   ibias  0 cparasitic c=10f
XW6   pulse  0 cparasitic c=5f

* Detector output stage holding the pulse low
VHOLD hold  0 {vdd}
XD3   pulse hold 0    0    sg13_lv_nmos w=2u l=0.13u ng=1   $ as ocast_pfd XM26
XD4   pulse hold bsup bsup sg13_lv_pmos w=4u l=0.13u ng=1   $ as ocast_pfd XM25

* The integrator has no DC path from out to inm, so a 1 GH inductor sets
* the operating point with out at vcm. It is noiseless and open above a
* few hertz, far below the band.
LDC   out   inm 1e9

* ----------------------------------------------------------------------------
* Resistor check: the leg's eight segments into an open load
* ----------------------------------------------------------------------------

* No current flows in the noise run, so the string has no flicker noise
ITEST 0 rtop dc 0 ac 0
XR1   rtop   rline1 0 rppd w=0.5u l=20.4u b=0   $ as ocast_leg XR1 to XR8
XR2   rline1 rline2 0 rppd w=0.5u l=20.4u b=0
XR3   rline2 rline3 0 rppd w=0.5u l=20.4u b=0
XR4   rline3 rline4 0 rppd w=0.5u l=20.4u b=0
XR5   rline4 rline5 0 rppd w=0.5u l=20.4u b=0
XR6   rline5 rline6 0 rppd w=0.5u l=20.4u b=0
XR7   rline6 rline7 0 rppd w=0.5u l=20.4u b=0
XR8   rline7 0      0 rppd w=0.5u l=20.4u b=0

* Circuit temperature in degrees Celsius, for 4kT
BTEMP celsius 0 v=temper

* ----------------------------------------------------------------------------
* Noise runs
* ----------------------------------------------------------------------------

* The band runs from 10 kHz to 1 GHz. Each conversion starts with a reset
* that stores slower noise with the offset, and then lasts 6.4 us.
.control

* Operating point
op
let out_v = v(out)
let vcm_v = v(vcm)
echo "out_v = $&out_v"
echo "vcm_v = $&vcm_v"
set celsius = "$&v(celsius)"

* Output noise, 10 kHz to 1 GHz
noise v(out) vdd dec 40 10k 1g
let noise_out_uv = onoise_total * 1e6
echo "noise_out_uv = $&noise_out_uv"

* Density at 1 MHz, the grid's 81st point
setplot previous
let point = -1
let index = 0
while index lt length(frequency)
  if abs(frequency[index] / 1e6 - 1) lt 1e-6
    let point = index
  end
  let index = index + 1
end
if point lt 0
  echo "Error: the noise grid has no point at 1 MHz"
end
let noise_density_nv = onoise_spectrum[point] * 1e9
echo "noise_density_nv = $&noise_density_nv"

* The comparator reads out through the sense network
noise v(sense) vdd dec 40 10k 1g
let noise_sense_uv = onoise_total * 1e6
echo "noise_sense_uv = $&noise_sense_uv"

* Resistance at 1 uA
alter itest dc = 1u
op
let resistance = v(rtop) / 1u
let resistor_kohm = resistance / 1e3
echo "resistor_kohm = $&resistor_kohm"
set resistance = "$&resistance"

* Thermal noise against 4kTR
alter itest dc = 0
noise v(rtop) itest lin 11 10k 20k
setplot previous
let boltzmann = 1.380649e-23
let thermal = 4 * boltzmann * ($celsius + 273.15) * $resistance
let measured = mean(onoise_spectrum * onoise_spectrum)
let resistor_noise_ratio = measured / thermal
echo "resistor_noise_ratio = $&resistor_noise_ratio"
.endc

.end
