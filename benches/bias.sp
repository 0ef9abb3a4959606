bias settling from a supply ramp with the filter bypass released

.param tramp=1u thold=1u twait=24u
.csparam tramp={tramp}
.csparam thold={thold}
.csparam twait={twait}

* SUPPLY AND CONTROLS
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 1
ren vdd en 1k
vfast fastsrc 0 pwl(0 0 {tramp} {vdd} {tramp+thold} {vdd} {tramp+thold+1n} 0)
rfast fastsrc fast 1k

xdut vdd 0 en fast nbias pbias bias

* DCO DAC LOAD
* 200 reference-sized devices carry about 3 mA at tt, the heaviest DAC that nbias could see.
vload load 0 pwl(0 0 {tramp} {vdd})
xdac dac nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=200 as=0.58 ad=0.58 ps=4.58 pd=4.58
vdac ring dac 0
xring ring ring load load sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 m=10 as=2.9 ad=2.9 ps=20.58 pd=20.58

* PMOS MIRROR LOAD
xpmirror pm pbias load load sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
vpm pm pmdiode 0
xpmdiode pmdiode pmdiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

.tran 2n {tramp+thold+twait}

.control
set num_threads=1
run

* FINAL VALUE
let tend = tramp + thold + twait
let tstart = tend - 1u
let ifinal = -1
meas tran ifinal avg i(vdac) from=$&tstart to=$&tend
let iref = ifinal/200*1e6

* A bias that never starts, or never settles, reads as settling over the whole run.
let settle = (tend - tramp)*1e6
let started = 0
if iref >= 5
  let started = 1
end

* LAST EXIT FROM THE 2 PERCENT BAND
let err = abs(i(vdac)/ifinal - 1)
let tlast = -1
if started = 1
  meas tran tlast when err=0.02 cross=last
end
if tlast < 0 or tlast > tend - 2u
  echo "not settled within the run: reference $&iref uA"
  echo "settle_us = $&settle"
  echo "iref_ua = $&iref"
  quit
end

* A crossing before the ramp's end means the current was already settled when it ended.
let settle = (tlast - tramp)*1e6
if settle < 0
  let settle = 0
end

* RELEASE STEP
let trelease = tramp + thold
let tbefore = trelease - 50n
let tafter = trelease + 200n
let tafter2 = trelease + 300n
let ibefore = -1
let iafter = -1
meas tran ibefore avg i(vdac) from=$&tbefore to=$&trelease
meas tran iafter avg i(vdac) from=$&tafter to=$&tafter2
if ibefore <= 0 or iafter <= 0
  echo "error: current around the release not measured"
  quit 1
end
let kick = (iafter - ibefore)/ifinal*100

let isupply = -1
meas tran isupply avg i(vsup) from=$&tstart to=$&tend
let ibias = -isupply*1e6
let power = ibias*v(vdd)[length(v(vdd))-1]
echo "settle_us = $&settle"
let tabs = tlast*1e6
echo "settle_from_zero_us = $&tabs"
echo "iref_ua = $&iref"
echo "release_step_pct = $&kick"
echo "ibias_ua = $&ibias"
echo "power_uw = $&power"
.endc
.end
