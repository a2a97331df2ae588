* param_ramp: ramp generator in self-test with the sampler in the hold as its load: current against level, capacitance, reset and release

xcore vdd 0 vinp vrefp ibias ramp_en sample track drive
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 cmpclk ramp_rst cmp vramp nbias
+ params_core
xramp vdd 0 ibias ramp_en ramp_rst vramp nbias ramp

* supplies, bias and sources through their bench impedances
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref_l 10
lref vref_l vrefp 1n
ibias vdd ibias 5u
vin vin_src 0 0.4
rin vin_src vinp 1k
cin vinp 0 2p
vramp_en ramp_en 0 {vdd}
vcmpclk cmpclk 0 0

* the hold of a conversion: input switches open, array restored to code 0, top plate on vcm
vtrack track 0 0
vsample sample 0 {vdd}
vdrive drive 0 {vdd}
vlvl12 lvl12 0 0
vlvl11 lvl11 0 {vdd}
vlvl10 lvl10 0 0
vlvl9 lvl9 0 0
vlvl8 lvl8 0 0
vlvl7 lvl7 0 0
vlvl6 lvl6 0 0
vlvl5 lvl5 0 0
vlvl4 lvl4 0 0
vlvl3 lvl3 0 0
vlvl2 lvl2 0 0
vlvl1 lvl1 0 0
vlvl0 lvl0 0 0

* vs held at mid scale through a probe
vpvs pvs 0 dc 0.4 ac 0
rpvs pvs xcore.xsampler.vs 100

* ramp level forced through 1 Ohm for the sweep and the capacitance, then let go (1 TOhm)
vforce force 0 dc 0.4 ac 0
rforce force vramp 1

* ramp_clk low, then a reset from 50 to 400 ns; the ramp starts near its peak
vramp_rst ramp_rst 0 pwl(0 0 50n 0 50.1n {vdd} 400n {vdd} 400.1n 0)
.ic v(vramp)={vdd - 0.1}

.control
set num_threads=1
let vsup = @vdd[dc]
let omega = 2*pi*1e4

* mirror current into the ramp capacitor against its level, ramp_clk low
let top = vsup - 0.1
let step = top/19
dc vforce 0 $&top $&step
let level = v(force)
let current = i(vforce)
let count = length(level)
let k = 0
while k < count
  let v_k = level[k]
  let i_k = current[k]
  echo "ramp_point v $&v_k amp $&i_k"
  let k = k + 1
end

* capacitance of the ramp node and of vs, each with the other held
alter vforce acmag = 1
ac lin 1 1e4 1e4
let c_ramp = -imag(i(vforce)/v(vramp))/omega
echo "ramp_cap ramp farad $&c_ramp"
alter vforce acmag = 0
alter vpvs acmag = 1
ac lin 1 1e4 1e4
let c_vs = -imag(i(vpvs)/v(xcore.xsampler.vs))/omega
echo "ramp_cap vs farad $&c_vs"
alter vpvs acmag = 0

* let go of the force: the reset's level and time constant come from its fall, and the
* release level from the line through the ramp 50 and 150 ns after it
alter rforce = 1e12
tran 0.1n 600n 0 1n
let start = -1
let settled = -1
let v_50 = -1
let v_150 = -1
meas tran start find v(vramp) at=50n
meas tran settled avg v(vramp) from=380n to=400n
meas tran v_50 find v(vramp) at=450n
meas tran v_150 find v(vramp) at=550n
if start < 0.5 or settled = -1 or v_50 = -1 or v_150 = -1
  echo params failed: reset levels not measured
  quit 1
end
let level_10 = settled + 0.1*(start - settled)
let level_1 = settled + 0.01*(start - settled)
let t_10 = -1
let t_1 = -1
meas tran t_10 when v(vramp)=$&level_10 fall=1 td=50n
meas tran t_1 when v(vramp)=$&level_1 fall=1 td=50n
if t_10 le 0 or t_1 le t_10
  echo params failed: reset fall not measured
  quit 1
end
let tau = (t_1 - t_10)/ln(10)
let floor_v = v_50 - (v_150 - v_50)*0.5
echo "ramp_reset start $&start settled $&settled tau $&tau floor $&floor_v"
.endc

.end
