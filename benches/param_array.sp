* param_array: capacitances of the array's nets in the hold, from the currents of small ac probes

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

* hold in self-test: drivers, input switches and plate switches all off, shift units at ground
vramp_en ramp_en 0 {vdd}
vsample sample 0 0
vtrack track 0 0
vdrive drive 0 0
vcmpclk cmpclk 0 0
vramp_rst ramp_rst 0 {vdd}
vlvl12 lvl12 0 0
vlvl11 lvl11 0 0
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

* probes: every net held at its level through 100 Ohm, excited one set at a time
vpb9 pb9 0 dc 0.4 ac 0
vpb8 pb8 0 dc 0.4 ac 0
vpb7 pb7 0 dc 0.4 ac 0
vpb6 pb6 0 dc 0.4 ac 0
vpb5 pb5 0 dc 0.4 ac 0
vpb4 pb4 0 dc 0.4 ac 0
vpb3 pb3 0 dc 0.4 ac 0
vpb2 pb2 0 dc 0.4 ac 0
vpb1 pb1 0 dc 0.4 ac 0
vpb0 pb0 0 dc 0.4 ac 0
vpbt pbt 0 dc 0.4 ac 0
vpbo pbo 0 dc 0.4 ac 0
vpbs pbs 0 dc 0 ac 0
vpvs pvs 0 dc 0.4 ac 0
vptop ptop 0 dc {vref/2} ac 0
vpref pref 0 dc {vref/2} ac 0
rpb9 pb9 xcore.vb9 100
rpb8 pb8 xcore.vb8 100
rpb7 pb7 xcore.vb7 100
rpb6 pb6 xcore.vb6 100
rpb5 pb5 xcore.vb5 100
rpb4 pb4 xcore.vb4 100
rpb3 pb3 xcore.vb3 100
rpb2 pb2 xcore.vb2 100
rpb1 pb1 xcore.vb1 100
rpb0 pb0 xcore.vb0 100
rpbt pbt xcore.vbt 100
rpbo pbo xcore.vbo 100
rpbs pbs xcore.vbs 100
rpvs pvs xcore.xsampler.vs 100
rptop ptop xcore.vtop 100
rpref pref xcore.vrp 100

.control
set num_threads=1
set numdgt=10
let failed = 0
let omega = 2*pi*1e4

* each probe's current flows from its source into the net, so the admittance into
* net N is -i(vpN)/v(N), and a net coupled to an excited one returns +i(vpN)
foreach level 0.1 0.4 0.7
  foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bo
    alter vp$net dc = $level
  end
  alter vpvs dc = $level

  * top plate alone: the current it drives into each net is that group's weight
  alter vptop acmag = 1
  ac lin 1 1e4 1e4
  let top_total = -imag(i(vptop)/v(xcore.vtop))/omega
  echo "array_top level $level total $&top_total"
  foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bo
    let weight = imag(i(vp$net)/v(xcore.vtop))/omega
    echo "array_weight $net level $level farad $&weight"
  end
  let ref_weight = imag(i(vpref)/v(xcore.vtop))/omega
  echo "array_top_to_ref level $level farad $&ref_weight"

  alter vptop acmag = 0

  * sampled nets and vs together, as at a track: each net's own load
  foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bo
    alter vp$net acmag = 1
  end
  alter vpvs acmag = 1
  ac lin 1 1e4 1e4
  foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bo
    let load = -imag(i(vp$net)/v(xcore.v$net))/omega
    echo "array_load $net level $level farad $&load"
  end
  let vs_load = -imag(i(vpvs)/v(xcore.xsampler.vs))/omega
  echo "array_load vs level $level farad $&vs_load"
  foreach net b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bo
    alter vp$net acmag = 0
  end
  alter vpvs acmag = 0

  * Shift net alone, held by its own driver as well. The driver takes part of
  * the current that the top plate would send into the probe, so the weight is
  * read at the top plate's probe against the net's own voltage.
  alter vpbs acmag = 1
  ac lin 1 1e4 1e4
  let load = -imag(i(vpbs)/v(xcore.vbs))/omega
  echo "array_load bs level $level farad $&load"
  let weight = imag(i(vptop)/v(xcore.vbs))/omega
  echo "array_weight bs level $level farad $&weight"
  alter vpbs acmag = 0

  * reference plate alone
  alter vpref acmag = 1
  ac lin 1 1e4 1e4
  let ref_total = -imag(i(vpref)/v(xcore.vrp))/omega
  echo "array_ref level $level total $&ref_total"
  alter vpref acmag = 0
end
.endc

.end
