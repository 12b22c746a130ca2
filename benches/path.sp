OCAST path bench: tau1, tau2, tau, direct skew and duty gap of the two clock paths
* ============================================================================
* path.sp                 Delay difference of each path between mux states
* ============================================================================

.include ../spice/ocast_bias.spice
.include ../spice/ocast_delay.spice
.include ../spice/ocast_mux.spice
.include ../spice/ocast_path.spice
.include ../spice/ocast_pfd.spice
.include ../spice/ocast_strobe.spice
.include ../spice/ocast_comparator.spice
.include fixture.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The clock and select drivers and the iref diode have their own supplies, so
* avdd carries the macro's blocks only.
Vavdd   avdd     0        {vdd}
Vdrive  drive    0        {vdd}
Vref    refsup   0        {vdd}
Vpd     pd       0        0
Vpdb    pdb      0        {vdd}
Vinp    inp      0        0.35
Vinm    inm      0        0.34

* ----------------------------------------------------------------------------
* Reference current: PMOS mirror on avdd into iref
* ----------------------------------------------------------------------------

Iref    refdiode 0        5u
XMR1    refdiode refdiode refsup   refsup sg13_lv_pmos w=4u l=2u ng=1
XMR2    iref     refdiode avdd     avdd   sg13_lv_pmos w=4u l=2u ng=1

Xbias   avdd 0 iref pd pdb iopa iopb idly1 idly2 ocast_bias
XMA     iopa     iopa     avdd     avdd   sg13_lv_pmos w=2u l=2u ng=1
XMB     iopb     iopb     avdd     avdd   sg13_lv_pmos w=2u l=2u ng=1

* ----------------------------------------------------------------------------
* Clock drivers: the conversion benches' own, with their pin wire
* ----------------------------------------------------------------------------

* Rising edges at 10 ns + k x 100 ns, both clocks at zero skew. The second
* run sets the pins' duty extremes, clk1 at 40 % and clk2 at 60 %.
.param high1 = 49.9n
.param high2 = 49.9n
Vclk1   src1     0        pulse(0 {vdd} 10n 100p 100p {high1} 100n)
Vclk2   src2     0        pulse(0 {vdd} 10n 100p 100p {high2} 100n)
Xdrv1   drive    src1     clk1     bench_driver
Xdrv2   drive    src2     clk2     bench_driver

* ----------------------------------------------------------------------------
* Selects: toggled every clock while the clocks are low
* ----------------------------------------------------------------------------

* sel1 is 1 (path 1 delayed) at clocks 0, 2, 4 ...; sel2 is its inverse.
Vsel    selsrc   0        pulse(0 {vdd} 85n 100p 100p 99.9n 200n)
XS1     sel1     selsrc   drive    drive  sg13_lv_pmos w=1u l=0.13u ng=1
XS2     sel1     selsrc   0        0      sg13_lv_nmos w=0.5u l=0.13u ng=1
XS3     sel2     sel1     drive    drive  sg13_lv_pmos w=1u l=0.13u ng=1
XS4     sel2     sel1     0        0      sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Paths, detector, strobe and comparator
* ----------------------------------------------------------------------------

Xpath1  avdd 0 clk1 pd pdb sel1 idly1 out1 late1 ocast_path
Xpath2  avdd 0 clk2 pd pdb sel2 idly2 out2 late2 ocast_path
XW1     out1     0        cparasitic c=5f
XW2     out2     0        cparasitic c=5f
XW3     late1    0        cparasitic c=5f                   $ as in ocast_analog
XW4     late2    0        cparasitic c=5f

Xpfd    avdd 0 out1 out2 pd up dn ocast_pfd
Xstrobe avdd 0 late1 late2 pd strobe ocast_strobe
Xcomp   avdd 0 inp inm strobe dout ocast_comparator

* Each of up and dn drives one leg sequencer input: a gate and its wire.
XL1     upb      up       avdd     avdd   sg13_lv_pmos w=1u l=0.13u ng=1
XL2     upb      up       0        0      sg13_lv_nmos w=0.5u l=0.13u ng=1
XL3     dnb      dn       avdd     avdd   sg13_lv_pmos w=1u l=0.13u ng=1
XL4     dnb      dn       0        0      sg13_lv_nmos w=0.5u l=0.13u ng=1
XW5     up       0        cparasitic c=3f
XW6     dn       0        cparasitic c=3f

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* Clocks 2 to 9 are measured (four a state) after two clocks of settling.
* The second run repeats the measurement with unequal clock duty.
.control
save clk1 clk2 out1 out2 avdd
* The run number is a variable, since each run's vectors belong to its own
* plot.
* The model's block run gives -D path_runs=1 -D path_step=1n -D path_last=6,
* for the equal duty alone, a coarser step cap and clocks 2 to 5.
if $?path_runs = 0
  set path_runs = 2
end
if $?path_step = 0
  set path_step = 0.1n
end
if $?path_last = 0
  set path_last = 10
end
let clocks = $path_last - 2
let per_state = clocks/2
let stop = $path_last*100e-9
set run = 1
while $run <= $path_runs
  if $run = 2
    alterparam high1 = 39.9n
    alterparam high2 = 59.9n
    reset
  end
  tran 0.1n $&stop 0 $path_step
  meas tran supply find v(avdd) at=1n > /dev/null
  let half = supply/2
  let direct1 = 0
  let direct2 = 0
  let delayed1 = 0
  let delayed2 = 0
  let found = 0
  let k = 3
  while k <= $path_last
    meas tran d1 trig v(clk1) val=$&half rise=$&k targ v(out1) val=$&half rise=$&k > /dev/null
    meas tran d2 trig v(clk2) val=$&half rise=$&k targ v(out2) val=$&half rise=$&k > /dev/null
    if k % 2 = 1
      let delayed1 = delayed1 + d1/per_state
      let direct2 = direct2 + d2/per_state
    else
      let direct1 = direct1 + d1/per_state
      let delayed2 = delayed2 + d2/per_state
    end
    if d1 > 0 & d2 > 0
      let found = found + 1
    end
    let d1 = 0
    let d2 = 0
    let k = k + 1
  end

* A failed measure keeps its old value, so each is cleared after use and
* counted. With any missing, no figure is printed and the bench fails.
  if found < clocks
    echo "path: $&found of $&clocks clocks measured in run $run"
    quit 1
  end

* The first run's figures are carried over as variables, because its
* vectors stay with the first plot.
  if $run = 1
    let tau1_ps = (delayed1 - direct1)*1e12
    let tau2_ps = (delayed2 - direct2)*1e12
    let skew_ps = (direct2 - direct1)*1e12
    set even_tau1 = $&tau1_ps
    set even_tau2 = $&tau2_ps
    set even_skew = $&skew_ps
  else
    let duty_tau1 = (delayed1 - direct1)*1e12
    let duty_tau2 = (delayed2 - direct2)*1e12
  end
  let next = $run + 1
  set run = $&next
end

let tau1_ps = $even_tau1
let tau2_ps = $even_tau2
let skew_ps = $even_skew
let tau_ps = (tau1_ps + tau2_ps)/2
let tau_gap_ps = tau1_ps - tau2_ps
print tau1_ps
print tau2_ps
print tau_ps
print tau_gap_ps
print skew_ps
if $path_runs = 2
  let duty_gap_ps = duty_tau1 - duty_tau2
  print duty_gap_ps
end
.endc

.end
