* param_vcm: vcm's Thevenin resistance and decoupling, from the admittance of the node with the plates open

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
vsample sample 0 0
vdrive drive 0 {vdd}
vcmpclk cmpclk 0 0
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

* 1 A of ac current into vcm; its voltage is the node's impedance
ivcm 0 xcore.xdacdrv.vcm dc 0 ac 1

.control
set num_threads=1
let vsup = @vdd[dc]
foreach enable 0 1
  let enable_v = $enable*vsup
  alter vramp_en dc = enable_v
  op
  let level = v(xcore.xdacdrv.vcm)
  echo "vcm_level $enable volt $&level"
  foreach hz 1e4 1e5 1e6
    ac lin 1 $hz $hz
    let admittance = 1/v(xcore.xdacdrv.vcm)
    let siemens = real(admittance)
    let farad = imag(admittance)/(2*pi*$hz)
    echo "vcm_point $enable hz $hz siemens $&siemens farad $&farad"
  end
end
.endc

.end
