* param_noise: comparator input-referred noise estimate, preamp output noise with the latch in reset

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

* both plates held by sources without resistance, so that only the comparator's own noise
* reaches the preamp outputs (the plates' kT/C is counted apart)
vnoise xcore.vtop 0 dc {vref/2} ac 1
vplate xcore.vrp 0 dc {vref/2}

* rppd divider of the preamp's load size, to show that the kit's resistor makes thermal noise
vcheck check_in 0 dc 0.1 ac 1
xcheck_high check_in check_mid 0 rppd w=1e-6 l=84e-6 m=1 b=0
xcheck_low check_mid 0 0 rppd w=1e-6 l=84e-6 m=1 b=0

* KLU is left off: it breaks .noise
.options sparse
.control
set num_threads=1
op
let check_ohm = 0.1/abs(i(vcheck))
echo "noise_check ohm $&check_ohm"

ac lin 1 1e3 1e3
let gain = abs(v(xcore.xcomparator.prep) - v(xcore.xcomparator.prem))
echo "noise_gain at_hz 1000 gain $&gain"

noise v(xcore.xcomparator.prep, xcore.xcomparator.prem) vnoise dec 20 1e3 1e11
setplot noise2
let output = onoise_total
echo "noise_output from_hz 1000 to_hz 1e11 volt $&output"
setplot noise1
let k = 0
while k < length(frequency)
  let f_k = real(frequency[k])
  let s_k = onoise_spectrum[k]
  echo "spec $&f_k $&s_k"
  let k = k + 20
end

noise v(check_mid) vcheck lin 1 1e6 1e6
setplot noise3
let density = onoise_spectrum
echo "noise_check_density at_hz 1e6 volt $&density"
.endc

.end
