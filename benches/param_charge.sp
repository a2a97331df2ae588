* param_charge: charge that each self-test track takes from the ramp against single-bit restored codes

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

* The ramp's own 20 pF at a level held through 100 Ohm, so that every frame starts from one
* sample and the array's exchange is the restored state's alone. The probes read what the
* ramp node gives up: through the source over the frame and from its capacitor.
xcramp vramp pcramp cap_cmim w=115.4e-6 l=115.4e-6
vcramp pcramp 0 0
rlevel vlevel vramp 100
vlevel vlevel 0 0.4

* Frames as sar_ctrl drives them, c0 falling at 0.2 us and every 1 us after, except that the
* plate switches close 5 ns after the drivers let go. Every restored code here moves the top
* plate by up to half of VREF at the track, which a self-test, whose restored code follows the
* sample, never does, and drivers still turning off as the plate jumps would keep a charge that
* follows their level.
vtrack track 0 pulse(0 {vdd} 0.2u 0.1n 0.1n 249.9n 1u)
vsample sample 0 pulse({vdd} 0 0.41875u 0.1n 0.1n 786.15n 1u)
vdrive drive 0 pulse({vdd} 0 0.2u 0.1n 0.1n 281.15n 1u)

* Restored state of each frame, set at c0 rising. Frames 0 and 1 lead in from the operating
* point. Then every state is held for two frames and read in the second, because vcm keeps
* some of each track's step into the next frame: the offset units alone, one binary bit each
* with the offset units, the termination unit with the offset units, every unit at ground, and
* the offset units alone again, as a check that the frames repeat.
vlvl0 lvl0 0 pwl(0 0 4.16875u 0 4.16885u {vdd} 6.16875u {vdd} 6.16885u 0)
vlvl1 lvl1 0 pwl(0 0 6.16875u 0 6.16885u {vdd} 8.16875u {vdd} 8.16885u 0)
vlvl2 lvl2 0 pwl(0 0 8.16875u 0 8.16885u {vdd} 10.16875u {vdd} 10.16885u 0)
vlvl3 lvl3 0 pwl(0 0 10.16875u 0 10.16885u {vdd} 12.16875u {vdd} 12.16885u 0)
vlvl4 lvl4 0 pwl(0 0 12.16875u 0 12.16885u {vdd} 14.16875u {vdd} 14.16885u 0)
vlvl5 lvl5 0 pwl(0 0 14.16875u 0 14.16885u {vdd} 16.16875u {vdd} 16.16885u 0)
vlvl6 lvl6 0 pwl(0 0 16.16875u 0 16.16885u {vdd} 18.16875u {vdd} 18.16885u 0)
vlvl7 lvl7 0 pwl(0 0 18.16875u 0 18.16885u {vdd} 20.16875u {vdd} 20.16885u 0)
vlvl8 lvl8 0 pwl(0 0 20.16875u 0 20.16885u {vdd} 22.16875u {vdd} 22.16885u 0)
vlvl9 lvl9 0 pwl(0 0 22.16875u 0 22.16885u {vdd} 24.16875u {vdd} 24.16885u 0)
vlvl10 lvl10 0 pwl(0 0 24.16875u 0 24.16885u {vdd} 26.16875u {vdd} 26.16885u 0)
vlvl11 lvl11 0 pwl(0 {vdd} 26.16875u {vdd} 26.16885u 0 28.16875u 0 28.16885u {vdd})
vlvl12 lvl12 0 0

.control
set num_threads=1
set numdgt=10
save i(vcramp) i(vlevel) v(vramp) v(track)
tran 1n 30.2u

let vref_v = @vref[dc]
echo "charge_vref volt $&vref_v"
let frame = 3
foreach name base b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 term zero again
  let t_from = 0.18u + frame*1u
  let t_to = t_from + 1u
  let q_cap = 1
  let q_source = 1
  let level = -1
  meas tran q_cap integ i(vcramp) from=$&t_from to=$&t_to
  meas tran q_source integ i(vlevel) from=$&t_from to=$&t_to
  meas tran level find v(vramp) at=$&t_to
  let q = q_cap + q_source
  if q_cap = 1 or q_source = 1 or level = -1
    echo params failed: charge of frame $name not measured
    quit 1
  end
  echo "charge_frame $name coulomb $&q level $&level"
  let frame = frame + 2
end
.endc

.end
