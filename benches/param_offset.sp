* param_offset: comparator threshold at its pins, vtop - vrp, from a slow sweep of the reference plate

xcore vdd 0 vinp vrefp ibias ramp_en sample track drive
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 cmpclk ramp_rst cmp vramp nbias
+ params_core

* supplies, bias and sources through their bench impedances
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref_l 10
lref vref_l vrefp 1n
ibias vdd nbias 5u
xmbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vin vin_src 0 0.4
rin vin_src vinp 1k
cin vinp 0 2p
rramp vramp 0 1k
vramp_en ramp_en 0 0
vramp_rst ramp_rst 0 {vdd}
vtrack track 0 0
vdrive drive 0 {vdd}

* array at mid code: the top plate sits near vcm once the plates have sampled it
vlvl12 lvl12 0 0
vlvl11 lvl11 0 {vdd}
vlvl10 lvl10 0 0
vlvl9 lvl9 0 {vdd}
vlvl8 lvl8 0 0
vlvl7 lvl7 0 0
vlvl6 lvl6 0 0
vlvl5 lvl5 0 0
vlvl4 lvl4 0 0
vlvl3 lvl3 0 0
vlvl2 lvl2 0 0
vlvl1 lvl1 0 0
vlvl0 lvl0 0 0

* both plates sampled from vcm once, then floating through every decision
vsample sample 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)

* one decision a period after the first reset; the control section repeats these numbers
.param ncycles = 64
.param period = 62.5n
.param tfirst = 62.55n
.param tlast = {tfirst + (ncycles - 1)*period}
vclk clksrc 0 pulse(0 {vdd} 62.5n 100p 100p 31.15n {period})
rclk clksrc cmpclk 100

* the reference plate is swept through a coupling capacitor, so that it floats as in the converter:
* it steps up at 46 ns and falls through the decisions, about +/- 6 mV at the plate
.param sweep = 0.036
vsweep sweep_src 0 pwl(0 0 45n 0 46n {sweep} {tfirst} {sweep} {tlast} {-sweep} {tlast + period} {-sweep})
xcsweep sweep_src xcore.vrp cap_cmim w=18e-6 l=18e-6 m=1

.control
set num_threads=1
save v(cmpclk) v(cmp) v(xcore.vtop) v(xcore.vrp)
tran 1n 4.1u 0 5n

let vsup = @vdd[dc]
let high = 0.9*vsup
let low = 0.1*vsup
let ncycles = 64
let period = 62.5e-9
let tfirst = 62.55e-9
let dv = v(xcore.vtop) - v(xcore.vrp)

let plates = 1
meas tran plates find dv at=44n
if plates > 0.5
  echo params failed: plates not measured
  quit 1
end
let plates_uv = plates*1e6
echo "offset_plates dv_uv $&plates_uv"

* input at each clock edge, decision 50 ns later
let k = 0
while k < ncycles
  let t_edge = tfirst + k*period
  let t_read = t_edge + 50e-9
  let din = 1
  let dout = -1
  meas tran din find dv at=$&t_edge
  meas tran dout find v(cmp) at=$&t_read
  if din > 0.5 or dout < -0.5
    echo params failed: decision $&k not measured
    quit 1
  end
  if dout > low and dout < high
    echo params failed: decision $&k unsettled at $&dout V
    quit 1
  end
  let din_uv = din*1e6
  let decided = dout gt high
  echo "offset_decision dv_uv $&din_uv cmp $&decided"
  let k = k + 1
end
.endc

.end
