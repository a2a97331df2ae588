* param_track: charge that one self-test track takes from the ramp held at a level, with the array restored to that level's code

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
vramp_en ramp_en 0 {vdd}
vramp_rst ramp_rst 0 0
vcmpclk cmpclk 0 0

* the ramp held at the level; 20 pF barely moves in one track
vramp vramp_src 0 0.4
rramp vramp_src vramp 100

* vs starts at the level; 1 TOhm keeps the operating point free of floating nodes
vhold vhold_src 0 0.4
rhold vhold_src xcore.xsampler.vs 1e12

* frames as sar_ctrl drives them, c0 falling at 0.2, 1.2 and 2.2 us, 100 ps edges:
* track from c0 falling to c4 falling, plates on vcm from c0 falling to c4 rising (and from the start),
* drivers off from c0 falling to c5 rising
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
save i(vramp) v(track)

let vsup = @vdd[dc]
let half = vsup/2
let vref_v = @vref[dc]
set levels = ( 50 150 250 350 450 550 650 800 )

* the run starts in a conversion with the array restored to the level's own code, so the
* second frame is in steady state; its charge runs from 20 ns before its track to 1 us later
foreach level_mv $levels
  let level = $level_mv/1000
  alter vramp dc = level
  alter vhold dc = level
  let code = floor(1032*level/vref_v + 1e-6) - 8
  if code > 1023
    let code = 1023
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let bit_level = floor(code/2^$bit) - 2*floor(code/2^($bit + 1))
    alter vlvl$bit dc = bit_level*vsup
  end

  tran 1n 2.19u

  let t_rise = -1
  let q_frame = 1
  meas tran t_rise when v(track)=$&half rise=2
  let t_from = t_rise - 20n
  let t_to = t_from + 1u
  meas tran q_frame integ i(vramp) from=$&t_from to=$&t_to
  if t_rise le 0 or q_frame = 1
    echo params failed: frame at $level_mv mV not measured
    quit 1
  end
  let q_fc = -q_frame*1e15
  echo "track_point vs $&level code $&code charge_fc $&q_fc"
end
.endc

.end
