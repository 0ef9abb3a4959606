pegspread counter testbench
.include ../spice/counter.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param fv=1.0e9
.param cycles=21
.param steps=16
.param tv={1/fv}
.param tref={(cycles+1/steps)*tv}
.param tfs={8.5*tv}
.param skew=0

* SUPPLIES
vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* CKV FROM THE DCO SQUARING BUFFER
vckv ckv_src 0 pulse(0 {vdd} 0 50p 50p {0.5*tv-50p} {tv})
rckv ckv_src ckv 100

* FS FROM THE WINDOW DELAY
* The fs period is an odd number of ckv periods plus 1/steps of one, so the fs phase walks across
* the whole ckv period in steps reference cycles and every count bit toggles between captures.
vfs fs_src 0 pulse(0 {vdd} {tfs+skew-100p} 200p 200p {0.5*tref-200p} {tref})
rfs fs_src fs 200

* DUT
xdut vdd 0 ckv fs count4 count3 count2 count1 count0 ckr counter

* LOADS, THE LOGIC'S REGISTERS ON FS
xreg4 fs count4 0 0 vddl vddl reg4 sky130_fd_sc_hd__dfxtp_1
xreg3 fs count3 0 0 vddl vddl reg3 sky130_fd_sc_hd__dfxtp_1
xreg2 fs count2 0 0 vddl vddl reg2 sky130_fd_sc_hd__dfxtp_1
xreg1 fs count1 0 0 vddl vddl reg1 sky130_fd_sc_hd__dfxtp_1
xreg0 fs count0 0 0 vddl vddl reg0 sky130_fd_sc_hd__dfxtp_1
xckr ckr 0 0 vddl vddl ckr_out sky130_fd_sc_hd__buf_2

.options method=trap

.control
set num_threads=1

* Totals are shell variables because every tran starts a new plot and drops the vectors made in the last one.
set failures = 0
set errors_total = 0
set ambiguous_total = 0
set wrong_total = 0

* RUNS AT 1.0, 1.3 AND 1.6 GHZ
* The fs phase takes 16 steps across the ckv period at 1 GHz and 8 at the higher rates, which keeps the run short.
foreach run 1 2 3
  if $run = 1
    alterparam fv=1.0e9
    alterparam cycles=21
    alterparam steps=16
  end
  if $run = 2
    alterparam fv=1.3e9
    alterparam cycles=27
    alterparam steps=8
  end
  if $run = 3
    alterparam fv=1.6e9
    alterparam cycles=33
    alterparam steps=8
  end
  reset
  let fv = 1.0e9 + 0.3e9*($run gt 1) + 0.3e9*($run gt 2)
  let steps = 16 - 8*($run gt 1)
  let tv = 1/fv
  let tref = ((15 + 6*$run) + 1/steps)*tv
  let tstart = 8.5*tv
  let tstop = tstart + steps*tref + 1e-9
  let tmax = tv/50
  tran 2p $&tstop 0 $&tmax

  let fv = 1.0e9 + 0.3e9*($run gt 1) + 0.3e9*($run gt 2)
  let steps = 16 - 8*($run gt 1)
  let tv = 1/fv
  let tref = ((15 + 6*$run) + 1/steps)*tv
  let tstart = 8.5*tv
  let tstop = tstart + steps*tref + 1e-9
  let vdd_run = v(vdd)[0]
  let vmid = vdd_run/2
  let errors = 0
  let ambiguous = 0
  let wrong = 0
  let missed = 0
  let ideal = 0
  let te_last = 0

  * POWER AND CKV LOAD
  let power = -1
  let qckv = -1
  let qfrom = tstart - 0.5*tv
  let qto = tstart - 0.02e-9
  meas tran power avg i(vdd) from=$&tstart to=$&tstop
  meas tran qckv integ i(vckv) from=$&qfrom to=$&qto
  let missed = missed + (power eq -1) + (qckv eq -1)
  let power_mw = -power*vdd_run*1e3
  let ckv_load_ff = -qckv/vdd_run*1e15

  * ONE CAPTURE A REFERENCE CYCLE
  let j = 0
  while j lt steps
    let tguess = tstart + j*tref
    let tlow = tguess - 1e-9
    let tf = -1
    let te = -1
    meas tran tf when v(fs)=$&vmid rise=1 td=$&tlow
    meas tran te when v(ckv)=$&vmid rise=1 td=$&tf
    let missed = missed + (tf eq -1) + (te eq -1)
    let after = te - tf
    let before = tv - after
    let near = (after lt 30e-12) - (before lt 30e-12)

    * count read a few ns after fs and just before the next fs
    let value_early = 0
    let value_late = 0
    let level_bad = 0
    let t_early = tf + 5e-9
    let t_late = tf + tref - 0.3e-9
    foreach bit 0 1 2 3 4
      let early = -99
      let late = -99
      meas tran early find v(count$bit) at=$&t_early
      meas tran late find v(count$bit) at=$&t_late
      let missed = missed + (early eq -99) + (late eq -99)
      let level_bad = level_bad + (abs(early - vmid) lt 0.3*vdd_run) + (abs(late - vmid) lt 0.3*vdd_run)
      let value_early = value_early + (early gt vmid)*2^$bit
      let value_late = value_late + (late gt vmid)*2^$bit
    end

    * ideal count follows the ckv edges counted between captures
    if j = 0
      let missed = missed + (near ne 0)
      let ideal = value_early
    else
      let edges = floor((te - te_last)*fv + 0.5)
      let ideal = ideal + edges
      let ideal = ideal - 32*floor(ideal/32)
    end
    let te_last = te
    let offset = value_early - ideal
    let offset = offset - 32*floor((offset + 16)/32)
    let bad = level_bad + (value_early ne value_late)
    if near = 0
      let errors = errors + ((bad + (offset ne 0)) gt 0)
    else
      let ambiguous = ambiguous + 1
      let allowed = (offset eq 0) + (offset eq near)
      let wrong = wrong + ((bad + (allowed eq 0)) gt 0)
    end
    let after_ps = after*1e12
    echo cycle $&j fs_to_edge_ps $&after_ps near $&near count $&value_early $&value_late ideal $&ideal
    let j = j + 1
  end

  if $run = 1
    echo count_errors_1000 = $&errors
    echo power_mw = $&power_mw
    echo ckv_load_ff = $&ckv_load_ff
  end
  if $run = 2
    echo count_errors_1300 = $&errors
  end
  if $run = 3
    echo count_errors_1600 = $&errors
  end
  let sum = $failures + missed
  set failures = "$&sum"
  let sum = $errors_total + errors*($run lt 3)
  set errors_total = "$&sum"
  let sum = $ambiguous_total + ambiguous
  set ambiguous_total = "$&sum"
  let sum = $wrong_total + wrong
  set wrong_total = "$&sum"
end

* METASTABLE CASE
* fs is moved onto the ckv edge at 9 ns by bisection to 0.25 ps, and the slowest first-flop output seen is kept.
* Finer steps are below the integration error of the run.
alterparam fv=1.0e9
alterparam cycles=21
alterparam steps=16
set early_skew = 400e-12
set late_skew = 650e-12
set resolve = 0
set resolve_bad = 0
set aperture = 0
repeat 10
  let skew = ($early_skew + $late_skew)/2
  set skew_now = "$&skew"
  alterparam skew=$skew_now
  reset
  tran 2p 13e-9 0 20e-12

  let tv = 1e-9
  let vmid = v(vdd)[0]/2
  let missed = 0
  let tq = -1
  let tedge = -1
  let tfs_edge = -1
  let ckr_level = -99
  meas tran tedge when v(ckv)=$&vmid rise=10
  meas tran tfs_edge when v(fs)=$&vmid rise=1
  meas tran tq when v(xdut.fsq)=$&vmid rise=1
  let ckr_late = tedge + 2.5*tv
  meas tran ckr_level find v(ckr) at=$&ckr_late
  let missed = missed + (tedge eq -1) + (tfs_edge eq -1) + (ckr_level eq -99)
  let levels_bad = (abs(ckr_level - vmid) lt 0.6*vmid)
  let t_count = tedge + 3*tv
  foreach bit 0 1 2 3 4
    let level = -99
    meas tran level find v(count$bit) at=$&t_count
    let missed = missed + (level eq -99)
    let levels_bad = levels_bad + (abs(level - vmid) lt 0.6*vmid)
  end
  let delay = tq - tedge
  let first = (tq gt 0)*(delay lt tv)
  if first = 1
    set early_skew = "$skew_now"
    let slowest = $resolve + (delay - $resolve)*(delay gt $resolve)
    set resolve = "$&slowest"
  else
    set late_skew = "$skew_now"
  end
  let sum = $failures + missed
  set failures = "$&sum"
  let sum = $resolve_bad + levels_bad
  set resolve_bad = "$&sum"
  let where = tfs_edge - tedge
  set aperture = "$&where"
end

* RESULTS
let sync_resolve_ps = $resolve*1e12
let sync_aperture_ps = $aperture*1e12
if $failures = 0
  echo count_errors = $errors_total
  echo count_ambiguous = $ambiguous_total
  echo count_ambiguous_wrong = $wrong_total
  echo sync_resolve_ps = $&sync_resolve_ps
  echo sync_bad_levels = $resolve_bad
  echo sync_aperture_ps = $&sync_aperture_ps
else
  echo measure_failures = $failures
  echo ERROR: $failures measures found nothing and no count figure is printed
end
.endc
.end
