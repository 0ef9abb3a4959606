pegspread output buffer testbench
.include ../spice/outbuf.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param fv=1.0e9
.param duty=0.5
.param edge=80p
.param hold=1
.param pos_on=0
.param pos_off=0
.param en_edge=50p

* SUPPLIES
vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* CKV FROM THE DCO SQUARING BUFFER
vckv ckv_src 0 pulse(0 {vdd} 0 {edge} {edge} {duty/fv-edge} {1/fv})
rckv ckv_src ckv 100

* ENABLE FROM THE SEQUENCER
* With hold=1 the enable is held high. With hold=0 it rises pos_on after the midpoint of the fourth ckv rising edge
* and falls pos_off after the midpoint of the ninth.
ven_hold en_mid 0 {vdd*hold}
ven_step clk_en en_mid pwl(0 0 {3/fv+edge/2+pos_on-en_edge/2} 0 {3/fv+edge/2+pos_on+en_edge/2} {vdd*(1-hold)}
+ {8/fv+edge/2+pos_off-en_edge/2} {vdd*(1-hold)} {8/fv+edge/2+pos_off+en_edge/2} 0)

* DUT
xdut vdd 0 ckv clk_en clk_out outbuf

* LOADS, THE CLOCK TREE ROOT
xroot clk_out 0 0 vddl vddl clk_tree sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f $ clock wire estimate
ctree clk_tree 0 50f $ clock tree wire estimate

.options method=trap

.control
set num_threads=1
let failures = 0
let high_ref = -1
let runts = 0
let strays = 0
let missing = 0
let high_min = 1
let high_max = 0
compose grid values 0 5 15 40 250 460 485 495 500 505 515 530 545 560 600 750 960 985 995
compose firsts values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose lasts values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let ngrid = length(grid)
let steps = 12
let job = 0
let pos_on = 0
let pos_off = 0
let pos_on_s = 0
let pos_off_s = 0
let rise_lo = 0
let rise_hi = 0
let fall_lo = 0
let fall_hi = 0
let first = 0
let last = 0
let seen_runts = 0
let k = 0
let i = 0

* RUNS AT 1000 AND 796 MHZ, THEN ON A SKEWED INPUT, ENABLE HELD HIGH
foreach run 1 2 3 4
  if $run = 1
    alterparam fv=1.0e9
    alterparam duty=0.5
  end
  if $run = 2
    alterparam fv=0.796e9
    alterparam duty=0.5
  end
  if $run = 3
    alterparam fv=1.0e9
    alterparam duty=0.45
  end
  if $run = 4
    alterparam fv=1.0e9
    alterparam duty=0.55
  end
  reset
  tran 1p 22n 0 5p

  let vmid = v(vdd)[0]/2
  let period = -1
  let high = -1
  let period_in = -1
  let high_in = -1
  let supply = 1
  let delay_rise = -1
  let delay_fall = -1
  let qckv = 1
  meas tran period trig v(clk_out) val=$&vmid rise=5 targ v(clk_out) val=$&vmid rise=15
  meas tran high trig v(clk_out) val=$&vmid rise=5 targ v(clk_out) val=$&vmid fall=5
  meas tran period_in trig v(ckv) val=$&vmid rise=5 targ v(ckv) val=$&vmid rise=15
  meas tran high_in trig v(ckv) val=$&vmid rise=5 targ v(ckv) val=$&vmid fall=5
  meas tran supply avg i(vdd) from=6n to=20n
  let missed = (period eq -1) + (high eq -1) + (period_in eq -1) + (high_in eq -1) + (supply eq 1)
  if $run = 1
    meas tran delay_rise trig v(ckv) val=$&vmid td=10n rise=1 targ v(clk_out) val=$&vmid td=10n rise=1
    meas tran delay_fall trig v(ckv) val=$&vmid td=10n fall=1 targ v(clk_out) val=$&vmid td=10n fall=1
    meas tran qckv integ i(vckv) from=10n to=10.5n
    let missed = missed + (delay_rise eq -1) + (delay_fall eq -1) + (qckv eq 1)
  end
  let failures = failures + missed
  if missed gt 0
    echo ERROR: a measure found nothing in run $run
  end
  let duty_out = 1000*high/period
  let duty_in = 1000*high_in/period_in
  let mw = -supply*v(vdd)[0]*1e3

  if missed gt 0
    continue
  end
  if $run = 1
    let high_ref = high
    let delay_rise_ps = delay_rise*1e12
    let delay_fall_ps = delay_fall*1e12
    let ckv_load_ff = -qckv/v(vdd)[0]*1e15
    echo duty_pct = $&duty_out
    echo duty_in_pct = $&duty_in
    echo power_mw = $&mw
    echo delay_rise_ps = $&delay_rise_ps
    echo delay_fall_ps = $&delay_fall_ps
    echo ckv_load_ff = $&ckv_load_ff
  end
  if $run = 2
    echo duty_pct = $&duty_out
    echo duty_in_pct = $&duty_in
  end
  if $run = 3
    echo duty_pct_at_in45 = $&duty_out
    echo duty_in45_pct = $&duty_in
  end
  if $run = 4
    echo duty_pct_at_in55 = $&duty_out
    echo duty_in55_pct = $&duty_in
  end
end

* ENABLE EDGES ACROSS ONE CKV PERIOD
* Positions are in ps from the midpoint of the ckv rising edge, so ckv falls at 500. A grid across the period comes
* first, with both enable edges at the same position. Then each edge is bisected 12 times towards the position where
* its first changed pulse moves by one period, which is where the first latch decides. Twelve halvings narrow a
* grid step about 4000-fold, so the last runs leave that latch close to its balance point.
* Every pulse must be absent (below 10 % of the supply) or whole. A whole pulse crosses mid-supply once and its high
* time lies within 10 % of the high time with the enable held, which at 1 GHz is the output's 50 +- 5 % duty cycle.
alterparam fv=1.0e9
alterparam duty=0.5
alterparam hold=0
while (job lt ngrid + steps) * (high_ref gt 0)
  if job lt ngrid
    let pos_on = grid[job]
    let pos_off = grid[job]
  else
    let pos_on = (rise_lo + rise_hi)/2
    let pos_off = (fall_lo + fall_hi)/2
  end
  let pos_on_s = pos_on*1e-12
  let pos_off_s = pos_off*1e-12
  alterparam pos_on=$&pos_on_s
  alterparam pos_off=$&pos_off_s
  reset
  tran 1p 13.1n 0 5p

  let vdd_run = v(vdd)[0]
  let n = length(time)
  if time[n-1] lt 13e-9
    let failures = failures + 1
    echo ERROR: the run with enable edges at $&pos_on and $&pos_off ps stopped early
  end
  let above = v(clk_out) gt vdd_run/2
  let t_mid = (time[1,n-1] + time[0,n-2])/2
  let dt = time[1,n-1] - time[0,n-2]
  let level = (above[1,n-1] + above[0,n-2])/2
  let rising = (above[1,n-1] - above[0,n-2]) gt 0.5
  let t_next = time[1,n-1]
  let first = 0
  let last = 0
  let seen_runts = 0

  * ONE WINDOW A CKV PERIOD, EACH HOLDING THE PULSE THAT ITS RISING EDGE LAUNCHES
  * The latches start from the operating point, so periods 1 and 2 are left out. An enable edge reaches the gate at
  * the second falling ckv edge after it, so periods 3, 4, 11 and 12 must be empty and periods 6 to 9 whole.
  let k = 3
  while k le 12
    let lo = 40e-12 + k*1e-9
    let hi = lo + 1e-9
    let inside = (t_mid ge lo) * (t_mid lt hi)
    let high_time = mean(level*dt*inside)*length(dt)
    let edges = mean(rising*(t_next gt lo)*(t_next le hi))*length(rising)
    let peak = vecmax(v(clk_out)*(time ge lo)*(time lt hi))
    let absent = peak lt 0.1*vdd_run
    let whole = (abs(edges - 1) lt 0.5) * (peak gt 0.9*vdd_run) * (abs(high_time - high_ref) le 0.1*high_ref)
    let runt = (absent eq 0) * (whole eq 0)
    if absent eq 0
      let high_min = min(high_min, high_time)
      let high_max = max(high_max, high_time)
    end
    let runts = runts + runt
    let seen_runts = seen_runts + runt
    let strays = strays + ((k le 4) + (k ge 11))*(absent eq 0)
    let missing = missing + (k ge 6)*(k le 9)*(whole eq 0)
    if whole
      if first eq 0
        let first = k
      end
      let last = k
    end
    let k = k + 1
  end
  echo enable rises at $&pos_on ps and falls at $&pos_off ps: whole pulses in periods $&first to $&last, runts $&seen_runts

  * BISECTION
  if job lt ngrid
    let firsts[job] = first
    let lasts[job] = last
  end
  if job eq ngrid - 1
    let rise_lo = grid[ngrid-1]
    let rise_hi = 1000
    let fall_lo = grid[ngrid-1]
    let fall_hi = 1000
    let i = ngrid - 1
    while i gt 0
      if firsts[i] gt firsts[0]
        let rise_lo = grid[i-1]
        let rise_hi = grid[i]
      end
      if lasts[i] gt lasts[0]
        let fall_lo = grid[i-1]
        let fall_hi = grid[i]
      end
      let i = i - 1
    end
  end
  if job ge ngrid
    if first eq firsts[0]
      let rise_lo = pos_on
    else
      let rise_hi = pos_on
    end
    if last eq lasts[0]
      let fall_lo = pos_off
    else
      let fall_hi = pos_off
    end
  end
  let job = job + 1
end

if high_ref lt 0
  let failures = failures + 1
  echo ERROR: no high time with the enable held, so the enable edges were not run
else
  let high_min_ps = high_min*1e12
  let high_max_ps = high_max*1e12
  let rise_at = (rise_lo + rise_hi)/2
  let fall_at = (fall_lo + fall_hi)/2
  echo enable_runt_pulses = $&runts
  echo enable_stray_pulses = $&strays
  echo enable_missing_pulses = $&missing
  echo enable_high_min_ps = $&high_min_ps
  echo enable_high_max_ps = $&high_max_ps
  echo enable_rise_decision_ps = $&rise_at
  echo enable_fall_decision_ps = $&fall_at
  let bad = runts + strays + missing
  let failures = failures + bad
  if bad gt 0
    echo ERROR: $&bad pulses at the enable edges failed their checks
  end
end

echo failures = $&failures
.endc
.end
