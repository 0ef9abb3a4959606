dco band step through the logic's output cells

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param band_from=0 code_from=0 band_to=12 code_to=79 en_from=1 fast_from=0
.func bit(x,n) = floor(x/pow(2,n)) - 2*floor(x/pow(2,n+1))
.func unit(c,i) = floor(c/16) > i ? vdd : 0
.csparam supply={vdd}

* SUPPLIES
vdco vdco 0 {vdd}
vbias vbias 0 {vdd}
vlogic vlogic 0 {vdd}

* BIAS
rbiasen vbias bias_en 1k
vfast fast_src 0 pwl(0 {vdd*fast_from} 5n {vdd*fast_from} 5.1n 0)
rfast fast_src bias_fast 1k
xbias vbias 0 bias_en bias_fast nbias pbias bias

* ENABLE
ven en_src 0 pwl(0 {vdd*en_from} 5n {vdd*en_from} 5.1n {vdd})
rensrc en_src en 1k

* CODE LINES
* Each line is a register output stepping at 5 ns with a 100 ps edge, driven to the DCO by a buf_2 output
* cell over an estimated wire.

vband4 q_band4 0 pwl(0 {vdd*bit(band_from,4)} 5n {vdd*bit(band_from,4)} 5.1n {vdd*bit(band_to,4)})
xo_band4 q_band4 0 0 vlogic vlogic band4 sky130_fd_sc_hd__buf_2
cw_band4 band4 0 10f $ wire estimate
vband3 q_band3 0 pwl(0 {vdd*bit(band_from,3)} 5n {vdd*bit(band_from,3)} 5.1n {vdd*bit(band_to,3)})
xo_band3 q_band3 0 0 vlogic vlogic band3 sky130_fd_sc_hd__buf_2
cw_band3 band3 0 10f $ wire estimate
vband2 q_band2 0 pwl(0 {vdd*bit(band_from,2)} 5n {vdd*bit(band_from,2)} 5.1n {vdd*bit(band_to,2)})
xo_band2 q_band2 0 0 vlogic vlogic band2 sky130_fd_sc_hd__buf_2
cw_band2 band2 0 10f $ wire estimate
vband1 q_band1 0 pwl(0 {vdd*bit(band_from,1)} 5n {vdd*bit(band_from,1)} 5.1n {vdd*bit(band_to,1)})
xo_band1 q_band1 0 0 vlogic vlogic band1 sky130_fd_sc_hd__buf_2
cw_band1 band1 0 10f $ wire estimate
vband0 q_band0 0 pwl(0 {vdd*bit(band_from,0)} 5n {vdd*bit(band_from,0)} 5.1n {vdd*bit(band_to,0)})
xo_band0 q_band0 0 0 vlogic vlogic band0 sky130_fd_sc_hd__buf_2
cw_band0 band0 0 10f $ wire estimate
vtherm15 q_therm15 0 pwl(0 {unit(code_from,15)} 5n {unit(code_from,15)} 5.1n {unit(code_to,15)})
xo_therm15 q_therm15 0 0 vlogic vlogic therm15 sky130_fd_sc_hd__buf_2
cw_therm15 therm15 0 10f $ wire estimate
vtherm14 q_therm14 0 pwl(0 {unit(code_from,14)} 5n {unit(code_from,14)} 5.1n {unit(code_to,14)})
xo_therm14 q_therm14 0 0 vlogic vlogic therm14 sky130_fd_sc_hd__buf_2
cw_therm14 therm14 0 10f $ wire estimate
vtherm13 q_therm13 0 pwl(0 {unit(code_from,13)} 5n {unit(code_from,13)} 5.1n {unit(code_to,13)})
xo_therm13 q_therm13 0 0 vlogic vlogic therm13 sky130_fd_sc_hd__buf_2
cw_therm13 therm13 0 10f $ wire estimate
vtherm12 q_therm12 0 pwl(0 {unit(code_from,12)} 5n {unit(code_from,12)} 5.1n {unit(code_to,12)})
xo_therm12 q_therm12 0 0 vlogic vlogic therm12 sky130_fd_sc_hd__buf_2
cw_therm12 therm12 0 10f $ wire estimate
vtherm11 q_therm11 0 pwl(0 {unit(code_from,11)} 5n {unit(code_from,11)} 5.1n {unit(code_to,11)})
xo_therm11 q_therm11 0 0 vlogic vlogic therm11 sky130_fd_sc_hd__buf_2
cw_therm11 therm11 0 10f $ wire estimate
vtherm10 q_therm10 0 pwl(0 {unit(code_from,10)} 5n {unit(code_from,10)} 5.1n {unit(code_to,10)})
xo_therm10 q_therm10 0 0 vlogic vlogic therm10 sky130_fd_sc_hd__buf_2
cw_therm10 therm10 0 10f $ wire estimate
vtherm9 q_therm9 0 pwl(0 {unit(code_from,9)} 5n {unit(code_from,9)} 5.1n {unit(code_to,9)})
xo_therm9 q_therm9 0 0 vlogic vlogic therm9 sky130_fd_sc_hd__buf_2
cw_therm9 therm9 0 10f $ wire estimate
vtherm8 q_therm8 0 pwl(0 {unit(code_from,8)} 5n {unit(code_from,8)} 5.1n {unit(code_to,8)})
xo_therm8 q_therm8 0 0 vlogic vlogic therm8 sky130_fd_sc_hd__buf_2
cw_therm8 therm8 0 10f $ wire estimate
vtherm7 q_therm7 0 pwl(0 {unit(code_from,7)} 5n {unit(code_from,7)} 5.1n {unit(code_to,7)})
xo_therm7 q_therm7 0 0 vlogic vlogic therm7 sky130_fd_sc_hd__buf_2
cw_therm7 therm7 0 10f $ wire estimate
vtherm6 q_therm6 0 pwl(0 {unit(code_from,6)} 5n {unit(code_from,6)} 5.1n {unit(code_to,6)})
xo_therm6 q_therm6 0 0 vlogic vlogic therm6 sky130_fd_sc_hd__buf_2
cw_therm6 therm6 0 10f $ wire estimate
vtherm5 q_therm5 0 pwl(0 {unit(code_from,5)} 5n {unit(code_from,5)} 5.1n {unit(code_to,5)})
xo_therm5 q_therm5 0 0 vlogic vlogic therm5 sky130_fd_sc_hd__buf_2
cw_therm5 therm5 0 10f $ wire estimate
vtherm4 q_therm4 0 pwl(0 {unit(code_from,4)} 5n {unit(code_from,4)} 5.1n {unit(code_to,4)})
xo_therm4 q_therm4 0 0 vlogic vlogic therm4 sky130_fd_sc_hd__buf_2
cw_therm4 therm4 0 10f $ wire estimate
vtherm3 q_therm3 0 pwl(0 {unit(code_from,3)} 5n {unit(code_from,3)} 5.1n {unit(code_to,3)})
xo_therm3 q_therm3 0 0 vlogic vlogic therm3 sky130_fd_sc_hd__buf_2
cw_therm3 therm3 0 10f $ wire estimate
vtherm2 q_therm2 0 pwl(0 {unit(code_from,2)} 5n {unit(code_from,2)} 5.1n {unit(code_to,2)})
xo_therm2 q_therm2 0 0 vlogic vlogic therm2 sky130_fd_sc_hd__buf_2
cw_therm2 therm2 0 10f $ wire estimate
vtherm1 q_therm1 0 pwl(0 {unit(code_from,1)} 5n {unit(code_from,1)} 5.1n {unit(code_to,1)})
xo_therm1 q_therm1 0 0 vlogic vlogic therm1 sky130_fd_sc_hd__buf_2
cw_therm1 therm1 0 10f $ wire estimate
vtherm0 q_therm0 0 pwl(0 {unit(code_from,0)} 5n {unit(code_from,0)} 5.1n {unit(code_to,0)})
xo_therm0 q_therm0 0 0 vlogic vlogic therm0 sky130_fd_sc_hd__buf_2
cw_therm0 therm0 0 10f $ wire estimate
vsub3 q_sub3 0 pwl(0 {vdd*bit(code_from,3)} 5n {vdd*bit(code_from,3)} 5.1n {vdd*bit(code_to,3)})
xo_sub3 q_sub3 0 0 vlogic vlogic sub3 sky130_fd_sc_hd__buf_2
cw_sub3 sub3 0 10f $ wire estimate
vsub2 q_sub2 0 pwl(0 {vdd*bit(code_from,2)} 5n {vdd*bit(code_from,2)} 5.1n {vdd*bit(code_to,2)})
xo_sub2 q_sub2 0 0 vlogic vlogic sub2 sky130_fd_sc_hd__buf_2
cw_sub2 sub2 0 10f $ wire estimate
vsub1 q_sub1 0 pwl(0 {vdd*bit(code_from,1)} 5n {vdd*bit(code_from,1)} 5.1n {vdd*bit(code_to,1)})
xo_sub1 q_sub1 0 0 vlogic vlogic sub1 sky130_fd_sc_hd__buf_2
cw_sub1 sub1 0 10f $ wire estimate
vsub0 q_sub0 0 pwl(0 {vdd*bit(code_from,0)} 5n {vdd*bit(code_from,0)} 5.1n {vdd*bit(code_to,0)})
xo_sub0 q_sub0 0 0 vlogic vlogic sub0 sky130_fd_sc_hd__buf_2
cw_sub0 sub0 0 10f $ wire estimate

* DCO AND LOAD
.ic v(xdut.x0)=0 v(xdut.x1)={vdd} v(xdut.x2)=0
xdut vdco 0 en nbias band4 band3 band2 band1 band0
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ sub3 sub2 sub1 sub0 ckv dco
cload ckv 0 40f $ estimate: TDC input buffer, seven TSPC clock inputs, output buffer

.control
set num_threads=1
let half = supply/2
let from_band = vector(4)
let from_code = vector(4)
let to_band = vector(4)
let to_code = vector(4)
let enable = 0*vector(4)
let release = 0*vector(4)
let from_band[0] = 0
let from_code[0] = 0
let to_band[0] = 12
let to_code[0] = 79
let from_band[1] = 15
let from_code[1] = 128
let to_band[1] = 16
let to_code[1] = 128
let from_band[2] = 12
let from_code[2] = 79
let to_band[2] = 12
let to_code[2] = 79
let enable[2] = 1
let from_band[3] = 12
let from_code[3] = 79
let to_band[3] = 12
let to_code[3] = 79
let release[3] = 1
let stepped = vector(4)
let held = vector(4)
let kick = vector(4)

* STEPPED AND HELD RUNS
* Both runs start from the operating point with the ring parked by .ic. The stepped run starts at the old
* code and the held run at the new one, and both are timed over the same 40 periods from 0.1 us after the
* step at 5 ns. The last two cases hold band 12, code 79 and share their held run with the first case. The
* third raises en at 5 ns instead, and the fourth starts with en high and the bias filter bypassed, and drops
* fast at 5 ns.
let k = 0
while k < 4
  let run = 0
  while run < 2
    let fb = from_band[k]
    let fc = from_code[k]
    let tb = to_band[k]
    let tc = to_code[k]
    let ef = 1 - enable[k]
    let ff = release[k]
    if run = 1
      let fb = tb
      let fc = tc
      let ef = 1
      let ff = 0
    end
    if run = 1 and enable[k] + release[k] > 0
      let held[k] = held[0]
    else
      alterparam band_from = $&fb
      alterparam code_from = $&fc
      alterparam band_to = $&tb
      alterparam code_to = $&tc
      alterparam en_from = $&ef
      alterparam fast_from = $&ff
      reset
      tran 5p 160n 0 5p
      let t_first = -1
      let t_last = -1
      let n_high = -1
      let n_low = -1
      meas tran t_first when v(ckv)=half rise=1 td=105n
      meas tran t_last when v(ckv)=half rise=41 td=105n
      meas tran n_high max v(nbias) from=5n to=160n
      meas tran n_low min v(nbias) from=5n to=160n
      if t_first < 105n or t_last < t_first or n_low < 0
        echo "error: ckv or nbias missing after the step to band $&tb"
        quit 1
      end
      if run = 0
        let stepped[k] = 40/(t_last - t_first)
        let n_start = v(nbias)[0]
        let kick[k] = 1e3*abs(n_high - n_start)
        if abs(n_low - n_start) > abs(n_high - n_start)
          let kick[k] = 1e3*abs(n_low - n_start)
        end
      else
        let held[k] = 40/(t_last - t_first)
      end
      destroy all
    end
    let run = run + 1
  end
  let k = k + 1
end

* FIGURES
let band_step_error_pct = 0
let enable_step_error_pct = 0
let fast_release_error_pct = 0
let nbias_kick_mv = 0
let k = 0
while k < 4
  let fb = from_band[k]
  let fc = from_code[k]
  let tb = to_band[k]
  let tc = to_code[k]
  let error_pct = 100*(stepped[k] - held[k])/held[k]
  let f_mhz = held[k]/1e6
  let kick_mv = kick[k]
  if enable[k] = 1
    echo "enable at band $&tb code $&tc: $&error_pct % against $&f_mhz MHz held, nbias moved $&kick_mv mV"
    let enable_step_error_pct = abs(error_pct)
  end
  if release[k] = 1
    echo "fast release at band $&tb code $&tc: $&error_pct % against $&f_mhz MHz held, nbias moved $&kick_mv mV"
    let fast_release_error_pct = abs(error_pct)
  end
  if enable[k] + release[k] = 0
    echo "step band $&fb code $&fc to band $&tb code $&tc: $&error_pct % against $&f_mhz MHz held, nbias moved $&kick_mv mV"
    if abs(error_pct) > band_step_error_pct
      let band_step_error_pct = abs(error_pct)
    end
  end
  if kick_mv > nbias_kick_mv
    let nbias_kick_mv = kick_mv
  end
  let k = k + 1
end
print band_step_error_pct enable_step_error_pct fast_release_error_pct nbias_kick_mv

* The deck fails on its own beyond 0.1 %, because no row of the specification holds this figure.
if band_step_error_pct > 0.1 or enable_step_error_pct > 0.1 or fast_release_error_pct > 0.1
  echo "error: a band step, the enable or the release of fast moved the frequency by more than 0.1 % at 0.1 us"
  quit 1
end
.endc

.end
