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
set setup_worst = 1
set hold_worst = 1
set resample_worst = 1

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
  let tstop = tstart + steps*tref + 34*tv
  let tmax = tv/50
  tran 2p $&tstop 0 $&tmax

  let fv = 1.0e9 + 0.3e9*($run gt 1) + 0.3e9*($run gt 2)
  let steps = 16 - 8*($run gt 1)
  let tv = 1/fv
  let tref = ((15 + 6*$run) + 1/steps)*tv
  let tstart = 8.5*tv
  let tstop = tstart + steps*tref + 34*tv
  let vdd_run = v(vdd)[0]
  let vmid = vdd_run/2
  let errors = 0
  let ambiguous = 0
  let wrong = 0
  let missed = 0
  let ideal = 0
  let te_last = 0
  let setup = 1
  let hold = 1
  let resample = 1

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

    * retiming window, ckr against the last and next change of any count bit
    * Every bit crosses again within 32 cycles, so each measure below finds its crossing.
    let tc = -1
    meas tran tc when v(ckr)=$&vmid rise=1 td=$&tf
    let missed = missed + (tc eq -1)
    let tback = tc - tv
    foreach bit 0 1 2 3 4
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(xdut.q$bit)=$&vmid cross=1 td=$&tback
      meas tran t2 when v(xdut.q$bit)=$&vmid cross=1 td=$&tc
      let missed = missed + (t1 eq -1) + (t2 eq -1)
      let before_tc = (t1 lt tc)
      let setup_bit = before_tc*(tc - t1) + (1 - before_tc)
      let hold_bit = before_tc*(t2 - tc) + (1 - before_tc)*(t1 - tc)
      let setup = setup - (setup - setup_bit)*(setup_bit lt setup)
      let hold = hold - (hold - hold_bit)*(hold_bit lt hold)
    end

    * third resampling flop, fsq2 against the falling edge that follows its launch
    let tq2 = -1
    let tlaunch = -1
    let tclose = -1
    meas tran tq2 when v(xdut.fsq2)=$&vmid rise=1 td=$&tf
    let tback = tq2 - tv
    meas tran tlaunch when v(xdut.ck)=$&vmid rise=1 td=$&tback
    meas tran tclose when v(xdut.ckb)=$&vmid rise=1 td=$&tlaunch
    let missed = missed + (tq2 eq -1) + (tlaunch eq -1) + (tclose eq -1)
    let resample_now = tclose - tq2
    let resample = resample - (resample - resample_now)*(resample_now lt resample)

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

  let setup_ps = setup*1e12
  let hold_ps = hold*1e12
  let resample_ps = resample*1e12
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
    echo retime_setup_1600_ps = $&setup_ps
    echo retime_hold_1600_ps = $&hold_ps
    echo resample_setup_1600_ps = $&resample_ps
  end
  if $run lt 3
    let worst = $setup_worst - ($setup_worst - setup)*(setup lt $setup_worst)
    set setup_worst = "$&worst"
    let worst = $hold_worst - ($hold_worst - hold)*(hold lt $hold_worst)
    set hold_worst = "$&worst"
    let worst = $resample_worst - ($resample_worst - resample)*(resample lt $resample_worst)
    set resample_worst = "$&worst"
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
* Two runs with fs clearly before and after the ckv edge at 9 ns give the two neighbouring counts. fs is
* then moved onto the flop's balance point by bisection to 0.25 ps, and the slowest first-flop output seen
* is kept. Finer steps are below the integration error of the run. A last run places fs on the ckv edge at
* the pin, from the distance seen in the first bisection step.
alterparam fv=1.0e9
alterparam cycles=21
alterparam steps=16
set early_skew = 400e-12
set late_skew = 650e-12
set resolve = 0
set slack = 1
set resolve_bad = 0
set count_wrong = 0
set count_early = -1
set count_late = -1
set aperture = 0
set centre_skew = 0
set centre_where = 0
set edge_where = 1
foreach point 1 2 3 4 5 6 7 8 9 10 11 12 13
  let skew = ($early_skew + $late_skew)/2
  if $point = 1
    let skew = $early_skew
  end
  if $point = 2
    let skew = $late_skew
  end
  if $point = 13
    let skew = $centre_skew - ($centre_where)
  end
  set skew_now = "$&skew"
  alterparam skew=$skew_now
  reset
  tran 2p 16e-9 0 20e-12

  let tv = 1e-9
  let vmid = v(vdd)[0]/2
  let missed = 0
  let tq = -1
  let tedge = -1
  let tfs_edge = -1
  let ckr_level = -99
  let fsq2_level = -99
  meas tran tedge when v(ckv)=$&vmid rise=10
  meas tran tfs_edge when v(fs)=$&vmid rise=1
  meas tran tq when v(xdut.fsq)=$&vmid rise=1
  let t_levels = tedge + 4*tv
  meas tran ckr_level find v(ckr) at=$&t_levels
  meas tran fsq2_level find v(xdut.fsq2) at=$&t_levels
  let missed = missed + (tedge eq -1) + (tfs_edge eq -1) + (tq eq -1) + (ckr_level eq -99) + (fsq2_level eq -99)
  let levels_bad = (abs(ckr_level - vmid) lt 0.6*vmid) + (abs(fsq2_level - vmid) lt 0.6*vmid)

  * count once the later capture is done
  let t_count = tedge + 4.5*tv
  let value = 0
  foreach bit 0 1 2 3 4
    let level = -99
    meas tran level find v(count$bit) at=$&t_count
    let missed = missed + (level eq -99)
    let levels_bad = levels_bad + (abs(level - vmid) lt 0.6*vmid)
    let value = value + (level gt vmid)*2^$bit
  end
  if $point = 1
    set count_early = "$&value"
  end
  if $point = 2
    set count_late = "$&value"
  end
  let wrong = (value ne $count_early)*(value ne $count_late)
  let sum = $count_wrong + wrong
  set count_wrong = "$&sum"

  * bisection on the first flop, which has until the next rising edge to resolve
  let delay = tq - tedge
  let first = (delay lt tv)
  let where = tfs_edge - tedge
  if $point = 3
    set centre_skew = "$skew_now"
    set centre_where = "$&where"
  end
  if $point = 13
    set edge_where = "$&where"
  end
  if first = 1
    let slowest = $resolve + (delay - $resolve)*(delay gt $resolve)
    set resolve = "$&slowest"
    let left = tv - delay
    let least = $slack - ($slack - left)*(left lt $slack)
    set slack = "$&least"
  end
  if $point lt 13
    if first = 1
      set early_skew = "$skew_now"
    else
      set late_skew = "$skew_now"
    end
    set aperture = "$&where"
  end
  let sum = $failures + missed
  set failures = "$&sum"
  let sum = $resolve_bad + levels_bad
  set resolve_bad = "$&sum"
  let where_ps = where*1e12
  let delay_ps = delay*1e12
  echo point $point fs_to_edge_ps $&where_ps first_flop_ps $&delay_ps count $&value
end

* the two neighbours must differ by exactly one count
let step = $count_late - $count_early
let step_bad = (step - 32*floor(step/32)) ne 1
let sum = $count_wrong + step_bad
set count_wrong = "$&sum"

* RESULTS
let sync_resolve_ps = $resolve*1e12
let sync_slack_ps = $slack*1e12
let sync_aperture_ps = $aperture*1e12
let sync_edge_ps = $edge_where*1e12
let retime_setup_ps = $setup_worst*1e12
let retime_hold_ps = $hold_worst*1e12
let resample_setup_ps = $resample_worst*1e12
if $failures = 0
  echo count_errors = $errors_total
  echo count_ambiguous = $ambiguous_total
  echo count_ambiguous_wrong = $wrong_total
  echo retime_setup_ps = $&retime_setup_ps
  echo retime_hold_ps = $&retime_hold_ps
  echo resample_setup_ps = $&resample_setup_ps
  echo sync_resolve_ps = $&sync_resolve_ps
  echo sync_slack_ps = $&sync_slack_ps
  echo sync_bad_levels = $resolve_bad
  echo sync_count_wrong = $count_wrong
  echo sync_aperture_ps = $&sync_aperture_ps
  echo sync_edge_ps = $&sync_edge_ps
else
  echo measure_failures = $failures
  echo ERROR: $failures measures found nothing and no count figure is printed
end
.endc
.end
