pegspread output buffer testbench
.include ../spice/outbuf.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param fv=1.0e9
.param duty=0.5
.param edge=80p

* SUPPLIES
vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* CKV FROM THE DCO SQUARING BUFFER
vckv ckv_src 0 pulse(0 {vdd} 0 {edge} {edge} {duty/fv-edge} {1/fv})
rckv ckv_src ckv 100

* DUT
xdut vdd 0 ckv clk_out outbuf

* LOADS, THE CLOCK TREE ROOT
xroot clk_out 0 0 vddl vddl clk_tree sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 100f $ clock wire estimate
ctree clk_tree 0 50f $ clock tree wire estimate

.options method=trap

.control
set num_threads=1
let failures = 0

* RUNS AT 1000 AND 796 MHZ, THEN ON A SKEWED INPUT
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
  meas tran period trig v(clk_out) val=$&vmid rise=5 targ v(clk_out) val=$&vmid rise=15
  meas tran high trig v(clk_out) val=$&vmid rise=5 targ v(clk_out) val=$&vmid fall=5
  meas tran period_in trig v(ckv) val=$&vmid rise=5 targ v(ckv) val=$&vmid rise=15
  meas tran high_in trig v(ckv) val=$&vmid rise=5 targ v(ckv) val=$&vmid fall=5
  meas tran supply avg i(vdd) from=6n to=20n
  let missed = (period eq -1) + (high eq -1) + (period_in eq -1) + (high_in eq -1) + (supply eq 1)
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
    echo duty_pct = $&duty_out
    echo duty_in_pct = $&duty_in
    echo power_mw = $&mw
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

if failures gt 0
  echo measure_failures = $&failures
end
.endc
.end
