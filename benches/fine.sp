dco fine bank hand-over steps with the real bias

.csparam supply={vdd}

* SUPPLIES
vdco vdco 0 {vdd}
vbias vbias 0 {vdd}

* BIAS
rbiasen vbias bias_en 1k
rfast bias_fast 0 1k
xbias vbias 0 bias_en bias_fast nbias pbias bias

* ENABLE AND BAND 12
* The DCO is enabled from the operating point with the ring parked by .ic, so the bias filter starts
* settled. With en raised in the run, the frequency drifted by 1.6 LSB over 72 ns at tt.
rensrc vdco en 1k
rb4 0 band4 1k
rb3 vdco band3 1k
rb2 vdco band2 1k
rb1 0 band1 1k
rb0 0 band0 1k
.ic v(xdut.x0)=0 v(xdut.x1)={vdd} v(xdut.x2)=0

* FINE CODE SEQUENCE
* Codes 8 15 16 15 23, 24 31 32 31 39, 120 127 128 127 135, 40 ns each, switching at 18 ns + 40 ns * k.
* The code before each hand-over is run twice around it, so a slow linear drift cancels in the step.
vt15 t15 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n 0 458n 0 458.1n 0 498n 0 498.1n 0 538n 0 538.1n 0 578n 0 578.1n 0)
vt14 t14 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n 0 458n 0 458.1n 0 498n 0 498.1n 0 538n 0 538.1n 0 578n 0 578.1n 0)
vt13 t13 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n 0 458n 0 458.1n 0 498n 0 498.1n 0 538n 0 538.1n 0 578n 0 578.1n 0)
vt12 t12 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n 0 458n 0 458.1n 0 498n 0 498.1n 0 538n 0 538.1n 0 578n 0 578.1n 0)
vt11 t11 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n 0 458n 0 458.1n 0 498n 0 498.1n 0 538n 0 538.1n 0 578n 0 578.1n 0)
vt10 t10 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n 0 458n 0 458.1n 0 498n 0 498.1n 0 538n 0 538.1n 0 578n 0 578.1n 0)
vt9 t9 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n 0 458n 0 458.1n 0 498n 0 498.1n 0 538n 0 538.1n 0 578n 0 578.1n 0)
vt8 t8 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n 0 458n 0 458.1n 0 498n 0 498.1n 0 538n 0 538.1n 0 578n 0 578.1n 0)
vt7 t7 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n 0 458n 0 458.1n 0 498n 0 498.1n {vdd} 538n {vdd} 538.1n 0 578n 0 578.1n {vdd})
vt6 t6 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n {vdd} 458n {vdd} 458.1n {vdd} 498n {vdd} 498.1n {vdd} 538n {vdd} 538.1n {vdd} 578n {vdd} 578.1n {vdd})
vt5 t5 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n {vdd} 458n {vdd} 458.1n {vdd} 498n {vdd} 498.1n {vdd} 538n {vdd} 538.1n {vdd} 578n {vdd} 578.1n {vdd})
vt4 t4 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n {vdd} 458n {vdd} 458.1n {vdd} 498n {vdd} 498.1n {vdd} 538n {vdd} 538.1n {vdd} 578n {vdd} 578.1n {vdd})
vt3 t3 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n {vdd} 458n {vdd} 458.1n {vdd} 498n {vdd} 498.1n {vdd} 538n {vdd} 538.1n {vdd} 578n {vdd} 578.1n {vdd})
vt2 t2 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n 0 338n 0 338.1n 0 378n 0 378.1n 0 418n 0 418.1n {vdd} 458n {vdd} 458.1n {vdd} 498n {vdd} 498.1n {vdd} 538n {vdd} 538.1n {vdd} 578n {vdd} 578.1n {vdd})
vt1 t1 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n 0 138n 0 138.1n 0 178n 0 178.1n 0 218n 0 218.1n 0 258n 0 258.1n 0 298n 0 298.1n {vdd} 338n {vdd} 338.1n 0 378n 0 378.1n {vdd} 418n {vdd} 418.1n {vdd} 458n {vdd} 458.1n {vdd} 498n {vdd} 498.1n {vdd} 538n {vdd} 538.1n {vdd} 578n {vdd} 578.1n {vdd})
vt0 t0 0 pwl(0 0 58n 0 58.1n 0 98n 0 98.1n {vdd} 138n {vdd} 138.1n 0 178n 0 178.1n {vdd} 218n {vdd} 218.1n {vdd} 258n {vdd} 258.1n {vdd} 298n {vdd} 298.1n {vdd} 338n {vdd} 338.1n {vdd} 378n {vdd} 378.1n {vdd} 418n {vdd} 418.1n {vdd} 458n {vdd} 458.1n {vdd} 498n {vdd} 498.1n {vdd} 538n {vdd} 538.1n {vdd} 578n {vdd} 578.1n {vdd})
vs3 s3 0 pwl(0 {vdd} 58n {vdd} 58.1n {vdd} 98n {vdd} 98.1n 0 138n 0 138.1n {vdd} 178n {vdd} 178.1n 0 218n 0 218.1n {vdd} 258n {vdd} 258.1n {vdd} 298n {vdd} 298.1n 0 338n 0 338.1n {vdd} 378n {vdd} 378.1n 0 418n 0 418.1n {vdd} 458n {vdd} 458.1n {vdd} 498n {vdd} 498.1n 0 538n 0 538.1n {vdd} 578n {vdd} 578.1n 0)
vs2 s2 0 pwl(0 0 58n 0 58.1n {vdd} 98n {vdd} 98.1n 0 138n 0 138.1n {vdd} 178n {vdd} 178.1n {vdd} 218n {vdd} 218.1n 0 258n 0 258.1n {vdd} 298n {vdd} 298.1n 0 338n 0 338.1n {vdd} 378n {vdd} 378.1n {vdd} 418n {vdd} 418.1n 0 458n 0 458.1n {vdd} 498n {vdd} 498.1n 0 538n 0 538.1n {vdd} 578n {vdd} 578.1n {vdd})
vs1 s1 0 pwl(0 0 58n 0 58.1n {vdd} 98n {vdd} 98.1n 0 138n 0 138.1n {vdd} 178n {vdd} 178.1n {vdd} 218n {vdd} 218.1n 0 258n 0 258.1n {vdd} 298n {vdd} 298.1n 0 338n 0 338.1n {vdd} 378n {vdd} 378.1n {vdd} 418n {vdd} 418.1n 0 458n 0 458.1n {vdd} 498n {vdd} 498.1n 0 538n 0 538.1n {vdd} 578n {vdd} 578.1n {vdd})
vs0 s0 0 pwl(0 0 58n 0 58.1n {vdd} 98n {vdd} 98.1n 0 138n 0 138.1n {vdd} 178n {vdd} 178.1n {vdd} 218n {vdd} 218.1n 0 258n 0 258.1n {vdd} 298n {vdd} 298.1n 0 338n 0 338.1n {vdd} 378n {vdd} 378.1n {vdd} 418n {vdd} 418.1n 0 458n 0 458.1n {vdd} 498n {vdd} 498.1n 0 538n 0 538.1n {vdd} 578n {vdd} 578.1n {vdd})
rt15 t15 therm15 1k
rt14 t14 therm14 1k
rt13 t13 therm13 1k
rt12 t12 therm12 1k
rt11 t11 therm11 1k
rt10 t10 therm10 1k
rt9 t9 therm9 1k
rt8 t8 therm8 1k
rt7 t7 therm7 1k
rt6 t6 therm6 1k
rt5 t5 therm5 1k
rt4 t4 therm4 1k
rt3 t3 therm3 1k
rt2 t2 therm2 1k
rt1 t1 therm1 1k
rt0 t0 therm0 1k
rs3 s3 sub3 1k
rs2 s2 sub2 1k
rs1 s1 sub1 1k
rs0 s0 sub0 1k

* DCO AND LOAD
xdut vdco 0 en nbias band4 band3 band2 band1 band0
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ sub3 sub2 sub1 sub0 ckv dco
cload ckv 0 40f $ estimate: TDC input buffer, seven TSPC clock inputs, output buffer

.control
set num_threads=1
let half = supply/2
* At a 10 ps maximum step the repeated code of the lvt bank moved by up to 0.094 LSB over 8 samples at tt,
* past the 0.05 check, and by 0.034 at most at 5 ps, so the bench takes 5 ps.
tran 5p 620n

* FREQUENCY OF EACH CODE
* 30 periods from 2 ns after each code change. They fit the 38 ns window down to 790 MHz.
let freq = vector(15)
let k = 0
while k < 15
  let tstart = 20n + 40n*k
  let tstop = tstart + 38n
  let ta = -1
  let tb = -1
  meas tran ta when v(ckv)=half rise=1 td=$&tstart
  meas tran tb when v(ckv)=half rise=31 td=$&tstart
  if ta < tstart - 0.1n or tb < ta or tb > tstop
    echo "error: ckv missing or too slow in code segment $&k"
    quit 1
  end
  let freq[k] = 30/(tb - ta)
  let k = k + 1
end

* HAND-OVER STEPS
* Each step is compared with the mean LSB of the seven codes on either side of it.
let boundary_dnl_lsb = 0
let drift_lsb = 0
let h = 0
while h < 3
  let i = 5*h
  let before = (freq[i+1] + freq[i+3])/2
  let lsb = (freq[i] - before + freq[i+2] - freq[i+4])/14
  if lsb <= 0
    echo "error: fine code does not lower the frequency around hand-over $&h"
    quit 1
  end
  let dnl = (before - freq[i+2])/lsb - 1
  let drift = abs(freq[i+3] - freq[i+1])/lsb
  let lsb_khz = lsb/1e3
  echo "hand-over $&h: step error $&dnl LSB, mean LSB $&lsb_khz kHz, repeat $&drift LSB"
  if abs(dnl) > boundary_dnl_lsb
    let boundary_dnl_lsb = abs(dnl)
  end
  if drift > drift_lsb
    let drift_lsb = drift
  end
  let h = h + 1
end

* The step uses the mean of the repeated code, so a linear drift cancels. A repeat that moved by more than
* 0.05 LSB means the drift or the period resolution is out of hand.
if drift_lsb > 0.05
  echo "error: repeated code moved by $&drift_lsb LSB"
  quit 1
end
print drift_lsb boundary_dnl_lsb
.endc

.end
