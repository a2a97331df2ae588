* param_drive: each level bit stepped through its driver, and the swing that every bottom-plate net takes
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

* normal mode, drivers on from the start; the top plate samples vcm and opens at 20 ns
vramp_en ramp_en 0 0
vtrack track 0 0
vdrive drive 0 {vdd}
vsample sample 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vcmpclk cmpclk 0 0
vramp_rst ramp_rst 0 0

* one 200 ns slot a group from 40 ns on, 100 ps edges; the small groups' drivers need
* about 100 ns to reach their level within 0.1 %
.param slot=200n
vlvl9 lvl9 0 pulse(0 {vdd} {40n + 0*slot} 100p 100p 99.9n 1)
vlvl8 lvl8 0 pulse(0 {vdd} {40n + 1*slot} 100p 100p 99.9n 1)
vlvl7 lvl7 0 pulse(0 {vdd} {40n + 2*slot} 100p 100p 99.9n 1)
vlvl6 lvl6 0 pulse(0 {vdd} {40n + 3*slot} 100p 100p 99.9n 1)
vlvl5 lvl5 0 pulse(0 {vdd} {40n + 4*slot} 100p 100p 99.9n 1)
vlvl4 lvl4 0 pulse(0 {vdd} {40n + 5*slot} 100p 100p 99.9n 1)
vlvl3 lvl3 0 pulse(0 {vdd} {40n + 6*slot} 100p 100p 99.9n 1)
vlvl2 lvl2 0 pulse(0 {vdd} {40n + 7*slot} 100p 100p 99.9n 1)
vlvl1 lvl1 0 pulse(0 {vdd} {40n + 8*slot} 100p 100p 99.9n 1)
vlvl0 lvl0 0 pulse(0 {vdd} {40n + 9*slot} 100p 100p 99.9n 1)
vlvl10 lvl10 0 pulse(0 {vdd} {40n + 10*slot} 100p 100p 99.9n 1)
vlvl11 lvl11 0 pulse(0 {vdd} {40n + 11*slot} 100p 100p 99.9n 1)
vlvl12 lvl12 0 pulse(0 {vdd} {40n + 12*slot} 100p 100p 99.9n 1)

.ic v(xcore.vtop)={vref/2} v(xcore.vrp)={vref/2}
.control
set num_threads=1
set numdgt=10
save v(xcore.vb9) v(xcore.vb8) v(xcore.vb7) v(xcore.vb6) v(xcore.vb5) v(xcore.vb4) v(xcore.vb3)
+ v(xcore.vb2) v(xcore.vb1) v(xcore.vb0) v(xcore.vbt) v(xcore.vbo) v(xcore.vbs)
tran 100p 2.64u

* every net's level averaged over the last 2 ns before the slot's level rises and falls
let slot = 200e-9
let k = 0
foreach level b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bo bs
  let t_low = 38e-9 + k * slot
  let t_rise = 40e-9 + k * slot
  let t_high = 138e-9 + k * slot
  let t_fall = 140e-9 + k * slot
  foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bo bs
    let v_low = -10
    let v_high = -10
    meas tran v_low avg v(xcore.v$net) from=$&t_low to=$&t_rise > /dev/null
    meas tran v_high avg v(xcore.v$net) from=$&t_high to=$&t_fall > /dev/null
    if v_low < -1 or v_high < -1
      echo "params failed: level $level, net $net not measured"
      quit 1
    end
    let swing = v_high - v_low
    echo "drive_swing $level net $net volt $&swing"
  end
  let k = k + 1
end
.endc

.end
