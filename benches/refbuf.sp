pegspread reference buffer testbench
.include ../spice/refbuf.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* SUPPLIES
vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* 50 MHZ REFERENCE FROM A 50 OHM SOURCE
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 9n 20n)
rref ref_src ref_in 50

* DUT
xdut vdd 0 ref_in fref refbuf

* LOADS
* The TDC's gate logic and window delay input with their wire are estimated at 30 fF.
cload fref 0 30f
xclk fref 0 0 vddl vddl fref_logic sky130_fd_sc_hd__buf_2

.options method=trap

.control
set num_threads=1
tran 2p 62n 0 5p

let vmid = v(vdd)[0]/2
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
let delay_rise = -1
let delay_fall = -1
let rise = -1
let fall = -1
let supply = 1
meas tran delay_rise trig v(ref_in) val=$&vmid rise=2 targ v(fref) val=$&vmid rise=2
meas tran delay_fall trig v(ref_in) val=$&vmid fall=2 targ v(fref) val=$&vmid fall=2
meas tran rise trig v(fref) val=$&vlow rise=2 targ v(fref) val=$&vhigh rise=2
meas tran fall trig v(fref) val=$&vhigh fall=2 targ v(fref) val=$&vlow fall=2
meas tran supply avg i(vdd) from=22n to=62n
let failures = (delay_rise eq -1) + (delay_fall eq -1) + (rise eq -1) + (fall eq -1) + (supply eq 1)

* RESULTS
if failures gt 0
  echo measure_failures = $&failures
else
  let fref_delay_ps = max(delay_rise, delay_fall)*1e12
  let fref_rise_ps = rise*1e12
  let fref_fall_ps = fall*1e12
  let power_mw = -supply*v(vdd)[0]*1e3
  echo fref_delay_ps = $&fref_delay_ps
  echo fref_rise_ps = $&fref_rise_ps
  echo fref_fall_ps = $&fref_fall_ps
  echo power_mw = $&power_mw
end
.endc
.end
