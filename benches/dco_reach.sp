dco core alone at band 31 with the fine bank empty

.csparam supply={vdd}

* SUPPLY AND REFERENCE
* 15 uA into a diode of the bias block's reference size stands in for the bias block.
vdco vdco 0 {vdd}
iref vdco nbias 15u
xmd nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* CODES
vhigh high 0 {vdd}
vlow low 0 0

* DCO AND LOAD
.ic v(xdut.x0)=0 v(xdut.x1)={vdd} v(xdut.x2)=0
xdut vdco 0 high nbias high high high high high
+ low low low low low low low low
+ low low low low low low low low
+ low low low low ckv dco
cload ckv 0 40f $ TDC input buffer, seven TSPC clock inputs, output buffer

.control
set num_threads=1
let half = supply/2

* A 4 ps maximum step gives over 150 steps a cycle up to 1.6 GHz.
tran 1p 30n 0 4p
let ta = -1
let tb = -1
meas tran ta when v(ckv)=half rise=1 td=6n
meas tran tb when v(ckv)=half rise=13 td=6n
if ta < 6n or tb < ta
  echo "error: ckv is missing or too slow at band 31, code 0"
  quit 1
end
let f_high_mhz = 12/(tb - ta)/1e6
print f_high_mhz
.endc

.end
