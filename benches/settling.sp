* settling: top plate 31 ns after the msb, bit 5 and bit 4 steps of a conversion

.include $ROOT/spice/chramp_core.spice

xcdac vtop vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs 0 cdac
xdacdrv vdd 0 vrefp vtop vrp sample drive ramp_en
+ lvl12 lvl11 lvl10 lvl9 lvl8 lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs dacdrv
* the buses and the trim to vss
xloads 0 vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs bottom_plate_loads

* comparator inputs as the load, held in reset
xcomparator vdd 0 vtop vrp cmpclk nbias cmp comparator
vcmpclk cmpclk 0 0
ibias vdd nbias 5u
xmbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* supplies through their bench impedances
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref_l 10
lref vref_l vrefp 1n
vramp_en ramp_en 0 0

* controls as sar_ctrl drives them, 100 ps edges; each case writes its own waveforms
vsample sample 0 pwl(0 {vdd} 1u {vdd})
vdrive drive 0 pwl(0 {vdd} 1u {vdd})
vlvl12 lvl12 0 0
vlvl11 lvl11 0 pwl(0 0 1u 0)
vlvl10 lvl10 0 pwl(0 0 1u 0)
vlvl9 lvl9 0 pwl(0 0 1u 0)
vlvl8 lvl8 0 pwl(0 0 1u 0)
vlvl7 lvl7 0 pwl(0 0 1u 0)
vlvl6 lvl6 0 pwl(0 0 1u 0)
vlvl5 lvl5 0 pwl(0 0 1u 0)
vlvl4 lvl4 0 pwl(0 0 1u 0)
vlvl3 lvl3 0 pwl(0 0 1u 0)
vlvl2 lvl2 0 pwl(0 0 1u 0)
vlvl1 lvl1 0 pwl(0 0 1u 0)
vlvl0 lvl0 0 pwl(0 0 1u 0)

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vtop)

let vsup = @vdd[dc]
let period = 62.5e-9
let edge = 0.1e-9
let settle = 31e-9
let hold = 200e-9
let c5 = 100e-9
let t_sample = c5 - period
let t_release = c5 - period/2

* path 0 converts zero scale (every trial bit dropped), path 1 full scale (every bit kept).
* Each case runs its path up to one step and holds the levels there, so the hold gives the
* settled value. The c5 step has 62.5 ns in a conversion but is judged at 31 ns like the rest.
compose case_path values 0 0 0 0 0 1 1
compose case_step values 5 6 9 10 11 9 10
let cases = length(case_path)
set lsb_word = 0
set worst_word = 0

let index = 0
while index < cases
  let path = case_path[index]
  let last_step = case_step[index]
  if path = 0
    set path_word = zero
  else
    set path_word = full
  end
  set step_word = $&last_step
  set name = "{$path_word}_c{$step_word}_lsb"

  * top plate on vcm until c4 rising, sampled levels held until c4 falling
  let t1 = t_sample + edge
  set wave = ( 0 $&vsup $&t_sample $&vsup $&t1 0 )
  alter @vsample[pwl] = [ $wave ]
  let t1 = t_release + edge
  let t2 = c5 + edge
  set wave = ( 0 $&vsup $&t_release $&vsup $&t1 0 $&c5 0 $&t2 $&vsup )
  alter @vdrive[pwl] = [ $wave ]

  * levels of bits 9 to 0, termination and offset
  let t_step = c5
  if last_step > 5
    let t_step = c5 + (last_step - 5)*period + period/2
  end
  let t_end = t_step + hold
  let bit = 0
  while bit < 12
    let before = path*vsup
    let after = 0
    if bit = 11
      let after = vsup
    end
    if bit = 9
      let after = vsup
    end
    set wave = ( 0 $&before )
    let t1 = c5 + edge
    if after <> before
      set wave = ( $wave $&c5 $&before $&t1 $&after )
    end
    let cycle = 6
    while cycle <= last_step
      * c(k) falling decides bit 15-k and sets bit 14-k
      let level = after
      if bit = 15 - cycle
        let level = path*vsup
      end
      if bit = 14 - cycle
        let level = vsup
      end
      if level <> after
        let t0 = c5 + (cycle - 5)*period + period/2
        let t1 = t0 + edge
        set wave = ( $wave $&t0 $&after $&t1 $&level )
        let after = level
      end
      let cycle = cycle + 1
    end
    set wave = ( $wave $&t_end $&after )
    set bit_word = $&bit
    set device = "vlvl{$bit_word}"
    alter @{$device}[pwl] = [ $wave ]
    let bit = bit + 1
  end

  tran 0.2n $&t_end

  let t_check = t_step + settle
  let t_before = t_step - 1e-9
  let t_from = t_end - 10e-9
  let t_drift = t_end - 60e-9
  let t_drift_end = t_drift + 10e-9
  let v_check = -10
  let v_before = -10
  let v_final = -10
  let v_drift = -10
  meas tran v_check find v(vtop) at=$&t_check
  meas tran v_before find v(vtop) at=$&t_before
  meas tran v_final avg v(vtop) from=$&t_from to=$&t_end
  meas tran v_drift avg v(vtop) from=$&t_drift to=$&t_drift_end
  if v_check < -5 or v_before < -5 or v_final < -5 or v_drift < -5
    echo settling failed: a measurement of case $name failed
    quit 1
  end

  * the first case is the msb's own step of 520 units: one lsb at the top plate
  if index = 0
    let lsb_top = (v_final - v_before)/520
    if lsb_top < 0.6e-3 or lsb_top > 0.8e-3
      echo settling failed: the top plate moved $&lsb_top V a unit at the msb step
      quit 1
    end
    set lsb_word = $&lsb_top
  end

  * vectors go with the run's plot, so results are kept as strings
  let lsb_top = $lsb_word
  let error = abs(v_check - v_final)/lsb_top
  let drift = abs(v_drift - v_final)/lsb_top
  if drift > 0.02
    echo settling failed: case $name still moves $&drift LSB 50 ns before the end of its hold
    quit 1
  end
  echo $name = $&error
  let prior = $worst_word
  if error > prior
    set worst_word = $&error
  end
  destroy all
  let index = index + 1
end

let lsb_mv = $lsb_word*1e3
echo top plate lsb $&lsb_mv mV
echo error_lsb = $worst_word
.endc

.end
