* track charge: charge that one self-test track takes from the ramp node, split by path

xsampler vdd 0 vinp vramp track ramp_en vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo sampler
xcdac vtop vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs 0 cdac
xdacdrv vdd 0 vrefp vtop vrp sample drive ramp_en
+ lvl12 lvl11 lvl10 lvl9 lvl8 lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs dacdrv

* comparator inputs as the load, held in reset
xcomparator vdd 0 vtop vrp cmpclk nbias cmp comparator
vcmpclk cmpclk 0 0
ibias vdd nbias 5u
xmbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* supplies and sources through their bench impedances
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref_l 10
lref vref_l vrefp 1n
vin vin_src 0 0.4
rin vin_src vinp 1k
cin vinp 0 2p
vramp_en ramp_en 0 {vdd}

* the ramp held at one level; 20 pF barely moves in one track
vramp vramp_src 0 0.4
rramp vramp_src vramp 100

* measuring probe on the inner node vs, open (1 TOhm) except in the split runs
vhold vhold_src 0 0.4
rhold vhold_src xsampler.vs 1e12

* frames as sar_ctrl drives them, c0 falling at 0.2, 1.2 and 2.2 us, 100 ps edges
* the run starts in a conversion with the top plate on vcm, so the operating point has no floating node
vtrack track 0 pulse(0 {vdd} 0.2u 0.1n 0.1n 249.9n 1u)
vsample sample 0 pulse({vdd} 0 0.41875u 0.1n 0.1n 781.15n 1u)
vdrive drive 0 pulse({vdd} 0 0.2u 0.1n 0.1n 281.15n 1u)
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

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vramp) i(vhold) v(track) v(xsampler.vs)

let vsup = @vdd[dc]
let half = vsup/2
let vref_v = @vref[dc]
let unit_charge = 0
let charge_400 = 0
set charges = ( )

* the level's own code restores the array to the level, so 0.1, 0.4 and 0.7 V draw no restore charge
* mode 0: vs floats in the hold as in the converter
* mode 1: the probe holds vs, splitting the charge by where and when it leaves
* mode 2: the array restored one code low, whose extra charge is one unit's
foreach mode 0 1 2
foreach level_mv 100 400 700
  let run_it = 1
  if $mode = 2
    if $level_mv <> 400
      let run_it = 0
    end
  end
  if run_it = 1
    let level = $level_mv/1000
    alter vramp dc = level
    alter vhold dc = level
    if $mode = 1
      alter rhold resistance = 1k
    else
      alter rhold resistance = 1e12
    end

    let code = floor(1032*level/vref_v + 1e-6) - 8
    if $mode = 2
      let code = code - 1
    end
    foreach bit 0 1 2 3 4 5 6 7 8 9
      let bit_level = floor(code/2^$bit) - 2*floor(code/2^($bit + 1))
      alter vlvl$bit dc = bit_level*vsup
    end

    tran 1n 2.19u

    * one whole frame in steady state: the track at 1.2 us and the hold after it
    let t_rise = -1
    let t_fall = -1
    let q_frame = 1
    meas tran t_rise when v(track)=$&half rise=2
    meas tran t_fall when v(track)=$&half fall=2
    let t_from = t_rise - 20n
    let t_to = t_from + 1u
    let t_cut = t_fall - 1n
    meas tran q_frame integ i(vramp) from=$&t_from to=$&t_to
    if t_rise le 0 or t_fall le t_rise or q_frame = 1
      echo track_charge failed: frame of mode $mode at $level_mv mV not measured
      quit 1
    end
    let q_fc = -q_frame*1e15

    if $mode = 0
      let vs_end = -1
      let t_end = t_to - 1n
      meas tran vs_end find v(xsampler.vs) at=$&t_end
      if vs_end = -1
        echo track_charge failed: vs at $level_mv mV not measured
        quit 1
      end
      let droop_mv = (level - vs_end)*1000
      echo charge_{$level_mv}mv_fc = $&q_fc
      echo droop_{$level_mv}mv_mv = $&droop_mv
      set charges = ( $charges $&q_fc )
      if $level_mv = 400
        let charge_400 = q_fc
      end
    end

    * vs held: the charge that the falling gates pull from vs reaches the probe in the hold
    if $mode = 1
      let q_on = 1
      let q_hold_on = 1
      let q_off = 1
      let q_hold_off = 1
      meas tran q_on integ i(vramp) from=$&t_from to=$&t_cut
      meas tran q_hold_on integ i(vhold) from=$&t_from to=$&t_cut
      meas tran q_off integ i(vramp) from=$&t_cut to=$&t_to
      meas tran q_hold_off integ i(vhold) from=$&t_cut to=$&t_to
      if q_on = 1 or q_hold_on = 1 or q_off = 1 or q_hold_off = 1
        echo track_charge failed: split at $level_mv mV not measured
        quit 1
      end
      let gates_fc = -(q_on + q_hold_on)*1e15
      let float_fc = -q_hold_off*1e15
      let ramp_off_fc = -q_off*1e15
      echo gates_{$level_mv}mv_fc = $&gates_fc
      echo float_{$level_mv}mv_fc = $&float_fc
      echo ramp_off_{$level_mv}mv_fc = $&ramp_off_fc
    end

    if $mode = 2
      let unit_charge = q_fc
    end
  end
end
end

* the ramp capacitor is 20 pF, and one lsb is vref/1032
let worst_fc = 0
foreach q_fc $charges
  if abs($q_fc) > abs(worst_fc)
    let worst_fc = $q_fc
  end
end
let charge_lsb = worst_fc*1e-15/(20e-12*vref_v/1032)
* the restore leaves the floor of the sample, half a unit on average
let restore_unit_fc = unit_charge - charge_400
let restore_fc = restore_unit_fc/2
echo charge_fc = $&worst_fc
echo charge_lsb = $&charge_lsb
echo restore_unit_fc = $&restore_unit_fc
echo restore_fc = $&restore_fc
.endc
.end
