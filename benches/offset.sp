comparator input-referred offset with the unit array and plate switches as load

.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
vsupc vddc 0 {vdd}

* bias
ibias vdd nbias 5u
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* both plates sampled from vcm once, then floating through every decision
vsample sample 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)

* clock: reset until 62.5 ns, then one decision per period
* the control section repeats ncycles, period and tfirst, so change them in both places
.param ncycles = 120
.param period = 62.5n
.param tfirst = 62.55n
.param tlast = {tfirst + (ncycles - 1)*period}
vclk clksrc 0 pulse(0 {vdd} 62.5n 100p 100p 31.15n {period})
rclk clksrc clk 100

* the 64 units of bit 6 carry the input: they sit at 0.4 v while the plates sample,
* step down by sweep, then rise by twice sweep over the decisions, which moves the
* top plate by about +/- 8 mV around its sampled level
.param base = 0.4
.param sweep = 0.14
vsweep sweep_src 0 pwl(0 {base} 45n {base} 46n {base - sweep} {tfirst} {base - sweep}
+ {tlast} {base + sweep} {tlast + period} {base + sweep})
rsweep sweep_src vb6 1k

* unit array and drivers, other bottom plates at mid code; the bit 6 driver runs unloaded
xcdac inp vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs 0 cdac
xdacdrv vdd 0 vrefp inp inn sample drive ramp_en
+ lvl12 lvl11 lvl10 lvl9 lvl8 lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ vb9 vb8 vb7 vb6_unused vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs dacdrv

vref vref_src 0 {vref}
rref vref_src vref_l 10
lref vref_l vrefp 1n
vdrive drive 0 {vdd}
vramp_en ramp_en 0 0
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

xdut vddc 0 inp inn clk nbias out comparator

.control
set num_threads=1
save v(clk) v(out) v(inp) v(inn) v(xdut.prem) v(xdut.prep) i(vsupc)
tran 1n 7.56u

let vsup = @vsup[dc]
let low = 0.1 * vsup
let high = 0.9 * vsup
let ncycles = 120
let period = 62.5e-9
let tfirst = 62.55e-9
let failed = 0
let vdiff = v(inp) - v(inn)
let vpre = v(xdut.prep) - v(xdut.prem)

* plates after the switches open, before the sweep starts
let plates = 1
meas tran plates find vdiff at=44n
if plates > 0.5
  let failed = 1
end

* each decision: input at the clock edge, output and preamp late in the cycle
let din = vector(ncycles)
let dpre = vector(ncycles)
let decision = vector(ncycles)
let k = 0
while k < ncycles
  let tedge = tfirst + k * period
  let tread = tedge + 50e-9
  let tpre = tedge - 1e-9
  let vd = 1
  let vo = -1
  let vp = 1
  meas tran vd find vdiff at=$&tedge
  meas tran vo find v(out) at=$&tread
  meas tran vp find vpre at=$&tpre
  if vd > 0.5 or vp > 0.5 or vo < -0.5
    let failed = 1
  end
  if vo > low and vo < high
    echo decision $&k left out at $&vo V
    let failed = 1
  end
  let din[k] = vd
  let dpre[k] = vp
  let decision[k] = vo gt high
  let k = k + 1
end
if failed = 1
  echo offset failed: a measurement failed or a decision was not settled
  quit 1
end

* low decisions first and high ones last; the trip sits where as many highs lie
* below it as lows above, and band_mv is the span over which decisions mix
let first = decision[0]
let final = decision[ncycles - 1]
if first = 1 or final = 0
  echo offset failed: first decision $&first last $&final, so the offset lies beyond the sweep
  quit 1
end
let highs = 0
let first_high = ncycles - 1
let last_low = 0
let k = 0
while k < ncycles
  let highs = highs + decision[k]
  if decision[k] = 1 and k < first_high
    let first_high = k
  end
  if decision[k] = 0
    let last_low = k
  end
  let k = k + 1
end
let band_mv = 0
if last_low > first_high
  let band_mv = (din[last_low] - din[first_high]) * 1e3
end
if band_mv > 1
  echo offset failed: decisions mix over $&band_mv mV
  quit 1
end
let boundary = ncycles - highs

* preamp gain from the ends of the sweep
let span_in = din[ncycles - 1] - din[0]
let gain = (dpre[ncycles - 1] - dpre[0]) / span_in
let step_mv = span_in / (ncycles - 1) * 1e3

let iavg = 1
meas tran iavg avg i(vsupc) from=100n to=7.55u
if iavg > 0
  echo offset failed: supply current not measured
  quit 1
end
let idd_ua = -iavg * 1e6

* trip point at the pins, and referred to the sampled input
let trip = (din[boundary - 1] + din[boundary]) / 2
let comparator_mv = trip * 1e3
let plates_mv = plates * 1e3
let offset_mv = comparator_mv - plates_mv
echo sweep step $&step_mv mV, trip before decision $&boundary
echo comparator_mv = $&comparator_mv
echo plates_mv = $&plates_mv
echo offset_mv = $&offset_mv
echo band_mv = $&band_mv
echo preamp_gain = $&gain
echo idd_ua = $&idd_ua
.endc

.end
