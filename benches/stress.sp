* stress: terminal voltages of the ramp, sampler, drivers, plate switches and array at full scale, over range and the ramp at its clamp

xsampler vdd 0 vinp vramp track ramp_en vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo sampler
xcdac vtop vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs 0 cdac
xdacdrv vdd 0 vrefp vtop vrp sample drive ramp_en
+ lvl12 lvl11 lvl10 lvl9 lvl8 lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs dacdrv

* ramp_clk held low, so the ramp rests at its clamp whenever ramp_en is high
xramp vdd 0 ibias ramp_en ramp_rst vramp nbias ramp
vramp_rst ramp_rst 0 0
cwramp vramp 0 50f

* comparator inputs as the load, held in reset
xcomparator vdd 0 vtop vrp cmpclk nbias cmp comparator
vcmpclk cmpclk 0 0

* supplies and sources through their bench impedances
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref_l 10
lref vref_l vrefp 1n
vin vin_src 0 0.85
rin vin_src vinp 1k
cin vinp 0 2p
ibias vdd ibias 5u
vramp_en ramp_en 0 0

* one frame as sar_ctrl drives it: c0 falling at 0.2 us, the top plate opens at c4 rising,
* every trial of an over-range input is kept, and the array is restored to 1023
vtrack track 0 pulse(0 {vdd} 0.2u 0.1n 0.1n 249.9n 1u)
vsample sample 0 pulse({vdd} 0 0.41875u 0.1n 0.1n 781.15n 1u)
vdrive drive 0 pulse({vdd} 0 0.2u 0.1n 0.1n 281.15n 1u)
vlvl12 lvl12 0 0
vlvl11 lvl11 0 {vdd}
vlvl10 lvl10 0 pwl(0 0 0.48125u 0 0.48135u {vdd})
vlvl9 lvl9 0 {vdd}
vlvl8 lvl8 0 pwl(0 {vdd} 0.48125u {vdd} 0.48135u 0 0.575u 0 0.5751u {vdd})
vlvl7 lvl7 0 pwl(0 {vdd} 0.48125u {vdd} 0.48135u 0 0.6375u 0 0.6376u {vdd})
vlvl6 lvl6 0 pwl(0 {vdd} 0.48125u {vdd} 0.48135u 0 0.7u 0 0.7001u {vdd})
vlvl5 lvl5 0 pwl(0 {vdd} 0.48125u {vdd} 0.48135u 0 0.7625u 0 0.7626u {vdd})
vlvl4 lvl4 0 pwl(0 {vdd} 0.48125u {vdd} 0.48135u 0 0.825u 0 0.8251u {vdd})
vlvl3 lvl3 0 pwl(0 {vdd} 0.48125u {vdd} 0.48135u 0 0.8875u 0 0.8876u {vdd})
vlvl2 lvl2 0 pwl(0 {vdd} 0.48125u {vdd} 0.48135u 0 0.95u 0 0.9501u {vdd})
vlvl1 lvl1 0 pwl(0 {vdd} 0.48125u {vdd} 0.48135u 0 1.0125u 0 1.0126u {vdd})
vlvl0 lvl0 0 pwl(0 {vdd} 0.48125u {vdd} 0.48135u 0 1.075u 0 1.0751u {vdd})

.options method=gear reltol=1e-4
.control
set num_threads=1
* every net of the checked cells; stress.py maps each device's terminals from the netlist
* and fails on a net that is missing here
save v(vdd) v(vinp) v(vramp) v(track) v(ramp_en) v(sample) v(drive) v(vrefp) v(vtop) v(vrp)
save v(vb9) v(vb8) v(vb7) v(vb6) v(vb5) v(vb4) v(vb3) v(vb2) v(vb1) v(vb0) v(vbt) v(vbo) v(vbs)
save v(lvl12) v(lvl11) v(lvl10) v(lvl9) v(lvl8) v(lvl7) v(lvl6) v(lvl5) v(lvl4) v(lvl3) v(lvl2) v(lvl1) v(lvl0)
save v(xsampler.bb[0]) v(xsampler.bb[1]) v(xsampler.bb[2]) v(xsampler.en[0]) v(xsampler.en[1])
save v(xsampler.en[2]) v(xsampler.enb[0]) v(xsampler.enb[1]) v(xsampler.enb[2]) v(xsampler.enbd[0])
save v(xsampler.enbd[1]) v(xsampler.enbd[2]) v(xsampler.enbh[0]) v(xsampler.enbh[1]) v(xsampler.enbh[2])
save v(xsampler.g[0]) v(xsampler.g[1]) v(xsampler.g[2]) v(xsampler.gc[0]) v(xsampler.gc[1]) v(xsampler.gc[2])
save v(xsampler.gd[0]) v(xsampler.gd[1]) v(xsampler.gd[2]) v(xsampler.gs[0]) v(xsampler.gs[1])
save v(xsampler.gs[2]) v(xsampler.mbs[0]) v(xsampler.mbs[1]) v(xsampler.mbs[2]) v(xsampler.mcs[0])
save v(xsampler.mcs[1]) v(xsampler.mcs[2]) v(xsampler.nq) v(xsampler.nv) v(xsampler.renb) v(xsampler.t[0])
save v(xsampler.t[1]) v(xsampler.t[2]) v(xsampler.vm) v(xsampler.vs) v(xsampler.x[0]) v(xsampler.x[1])
save v(xsampler.x[2])
save v(xdacdrv.driveb) v(xdacdrv.ng[0]) v(xdacdrv.ng[1]) v(xdacdrv.ng[2]) v(xdacdrv.ng[3]) v(xdacdrv.ng[4])
save v(xdacdrv.ng[5]) v(xdacdrv.ng[6]) v(xdacdrv.ng[7]) v(xdacdrv.ng[8]) v(xdacdrv.ng[9]) v(xdacdrv.ng[10])
save v(xdacdrv.ng[11]) v(xdacdrv.nx[0]) v(xdacdrv.nx[1]) v(xdacdrv.nx[2]) v(xdacdrv.nx[3]) v(xdacdrv.nx[4])
save v(xdacdrv.nx[5]) v(xdacdrv.nx[6]) v(xdacdrv.nx[7]) v(xdacdrv.nx[8]) v(xdacdrv.nx[9]) v(xdacdrv.nx[10])
save v(xdacdrv.nx[11]) v(xdacdrv.ny[0]) v(xdacdrv.ny[1]) v(xdacdrv.ny[2]) v(xdacdrv.ny[3]) v(xdacdrv.ny[4])
save v(xdacdrv.ny[5]) v(xdacdrv.ny[6]) v(xdacdrv.ny[7]) v(xdacdrv.ny[8]) v(xdacdrv.ny[9]) v(xdacdrv.ny[10])
save v(xdacdrv.ny[11]) v(xdacdrv.pg[0]) v(xdacdrv.pg[1]) v(xdacdrv.pg[2]) v(xdacdrv.pg[3]) v(xdacdrv.pg[4])
save v(xdacdrv.pg[5]) v(xdacdrv.pg[6]) v(xdacdrv.pg[7]) v(xdacdrv.pg[8]) v(xdacdrv.pg[9]) v(xdacdrv.pg[10])
save v(xdacdrv.pg[11]) v(xdacdrv.renb) v(xdacdrv.sampleb) v(xdacdrv.sg) v(xdacdrv.vcm) v(xdacdrv.vh)
save v(xdacdrv.vl)
save v(ibias) v(nbias) v(ramp_rst) v(xramp.pgate) v(xramp.nleg) v(xramp.clear) v(xramp.rst_b)
save v(xramp.nand) v(xramp.clamp_bias)
let vsup = @vdd[dc]

* full scale and 50 mV over range in normal mode, then self-test with the ramp at its clamp
foreach run 1 2 3
  if $run = 1
    set name = full
    alter vin dc = 0.8
  end
  if $run = 2
    set name = over
    alter vin dc = 0.85
  end
  if $run = 3
    set name = ramp
    alter vin dc = 0.85
    alter vramp_en dc = vsup
  end
  tran 0.5n 1.3u
  write stress_{$name}.raw

  * the ramp starts from the operating point and must hold still until the first track.
  * A ramp that charges from ground instead moves about 14 mV by then.
  if $run = 3
    let rest_start = -1
    let rest_end = -1
    meas tran rest_start find v(vramp) at=1n
    meas tran rest_end find v(vramp) at=0.19u
    if rest_start le 0 or rest_end le 0 or abs(rest_end - rest_start) gt 1e-3
      echo "stress_failed: the ramp is not at rest before the track ($&rest_start V, $&rest_end V)"
      quit 1
    end
    echo "ramp_v = $&rest_end"
  end
end
.endc
.end
