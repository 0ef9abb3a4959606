dco band table with the real bias

.param bnd=11 code=96 en_start=0
* mid=1 adds fine code 128 of every band, which the DCO tables of the logic bench need (scripts/dco_table.py
* sets it); no row reads it, so the sign-off run leaves it out and saves a third of the band table.
.param mid=0
.func bit(x,n) = floor(x/pow(2,n)) - 2*floor(x/pow(2,n+1))
.func unit(c,i) = floor(c/16) > i ? vdd : 0
.csparam supply={vdd}
.csparam with_mid={mid}

* SUPPLIES
vdco vdco 0 {vdd}
vbias vbias 0 {vdd}

* BIAS
rbiasen vbias bias_en 1k
rfast bias_fast 0 1k
xbias vbias 0 bias_en bias_fast nbias pbias bias

* ENABLE AND CODES
* Every control is driven through 1 kOhm, in place of the buf_2 cells that drive it in the loop.
ven en_src 0 pwl(0 {vdd*en_start} 2n {vdd*en_start} 2.1n {vdd})
rensrc en_src en 1k
vb4 b4 0 {vdd*bit(bnd,4)}
vb3 b3 0 {vdd*bit(bnd,3)}
vb2 b2 0 {vdd*bit(bnd,2)}
vb1 b1 0 {vdd*bit(bnd,1)}
vb0 b0 0 {vdd*bit(bnd,0)}
rb4 b4 band4 1k
rb3 b3 band3 1k
rb2 b2 band2 1k
rb1 b1 band1 1k
rb0 b0 band0 1k
vt15 t15 0 {unit(code,15)}
vt14 t14 0 {unit(code,14)}
vt13 t13 0 {unit(code,13)}
vt12 t12 0 {unit(code,12)}
vt11 t11 0 {unit(code,11)}
vt10 t10 0 {unit(code,10)}
vt9 t9 0 {unit(code,9)}
vt8 t8 0 {unit(code,8)}
vt7 t7 0 {unit(code,7)}
vt6 t6 0 {unit(code,6)}
vt5 t5 0 {unit(code,5)}
vt4 t4 0 {unit(code,4)}
vt3 t3 0 {unit(code,3)}
vt2 t2 0 {unit(code,2)}
vt1 t1 0 {unit(code,1)}
vt0 t0 0 {unit(code,0)}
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
vs3 s3 0 {vdd*bit(code,3)}
vs2 s2 0 {vdd*bit(code,2)}
vs1 s1 0 {vdd*bit(code,1)}
vs0 s0 0 {vdd*bit(code,0)}
rs3 s3 sub3 1k
rs2 s2 sub2 1k
rs1 s1 sub1 1k
rs0 s0 sub0 1k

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
let full = 0.9*supply
let fcode0 = vector(32)
let fcode128 = vector(32)
let fcode256 = vector(32)

* STARTUP AT BAND 11, CODE 96
tran 5p 20n 0 10p
let ten = -1
let tfirst = -1
meas tran ten when v(en)=half rise=1
meas tran tfirst when v(ckv)=full rise=1
if ten < 0 or tfirst < ten
  echo "error: no full-swing ckv edge after en"
  quit 1
end
let startup_ns = (tfirst - ten)*1e9
print startup_ns
destroy all

* FIXED CODE AND SUPPLY AT BAND 11, CODE 96 (ABOUT 1 GHZ AT TT)
* From here on every run starts from the operating point with en high and the ring parked by .ic, as the
* loop starts with its codes in place. A 10 ps maximum step reads within 0.02 % of 2 ps up to 1.15 GHz.
alterparam en_start = 1
reset
tran 5p 45n 0 10p
let ta = -1
let tb = -1
let ia = 1
meas tran ta when v(ckv)=half rise=1 td=8n
meas tran tb when v(ckv)=half rise=21 td=8n
if ta < 0 or tb < ta
  echo "error: ckv does not run at band 11, code 96"
  quit 1
end
meas tran ia avg i(vdco) from=ta to=tb
if ia >= 0
  echo "error: no supply current measured"
  quit 1
end
let f_fixed_mhz = 20/(tb - ta)/1e6
let dco_mw = -ia*supply*1e3
print f_fixed_mhz dco_mw
destroy all

* BAND TABLE
* Codes 0 and 256 of each band (and 128 with mid=1) run one at a time from the operating point, each timed over
* 8 periods from 8 ns. A code switched within a run read up to 0.13 % low against its own run from the operating
* point (ff).
* Each run is sized from the same code of the band below, taken 6 % faster: its stop leaves room for 10 periods,
* and its maximum step gives 100 steps a cycle, because 10 ps read 0.098 % slow at 1675 MHz (ff, band 28).
let ncodes = 2 + with_mid
let codes = vector(3)
let codes[1] = 256
let codes[2] = 128
let fmeas = vector(3)
let b = 0
while b < 32
  let k = 0
  while k < ncodes
    let c = codes[k]
    let fguess = 400e6
    if b > 0
      let fguess = 1.06*fmeas[k]
    end
    let tstop = 8n + 10/fguess
    let tmax = 1/(100*fguess)
    if tmax > 10p
      let tmax = 10p
    end
    alterparam bnd = $&b
    alterparam code = $&c
    reset
    tran 5p $&tstop 0 $&tmax
    let ta = -1
    let tb = -1
    meas tran ta when v(ckv)=half rise=1 td=8n
    meas tran tb when v(ckv)=half rise=9 td=8n
    if ta < 0 or tb < ta
      echo "error: ckv is missing or too slow at band $&b, code $&c"
      quit 1
    end
    let fmeas[k] = 8/(tb - ta)
    destroy all
    let k = k + 1
  end
  let fcode0[b] = fmeas[0]/1e6
  let fcode256[b] = fmeas[1]/1e6
  let fcode128[b] = fmeas[2]/1e6
  let f0 = fcode0[b]
  let f128 = fcode128[b]
  let f256 = fcode256[b]
  echo "band $&b: $&f0 MHz at fine code 0, $&f256 MHz at fine code 256"
  if with_mid > 0
    echo "band $&b: $&f128 MHz at fine code 128"
  end
  let b = b + 1
end

* FIGURES
let f_low_mhz = fcode256[0]
let f_high_mhz = fcode0[31]
let overlap_min_pct = 100
let b = 0
while b < 31
  let ov = 200*(fcode0[b] - fcode256[b+1])/(fcode0[b] + fcode256[b+1])
  if ov < overlap_min_pct
    let overlap_min_pct = ov
  end
  let b = b + 1
end
print f_low_mhz f_high_mhz overlap_min_pct
.endc

.end
