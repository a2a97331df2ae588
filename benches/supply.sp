* supply: whole converter with the logic as standard cells, mid-scale dc input, mean vdd and vref currents over two frames

.include $ROOT/spice/chramp_core.spice
.include $ROOT/spice/chramp_gates.spice
.include $ROOT/build/gates/sar_ctrl_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdut vdd 0 vinp vrefp ibias clk rst_n shift_en ramp_en ramp_clk
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid chramp_gates

* supplies and sources through their bench impedances
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref_l 10
lref vref_l vrefp 1n

* the bias current comes from vdd, so idd counts it
ibias vdd ibias 5u

vin vin_src 0 {0.5*vref}
rin vin_src vinp 1k
cin vinp 0 2p

* clock and controls, 100 ps edges; the flops start in reset, released
* before the first rising edge, so frame 1 starts at c0 rising at 31.25 ns
vclk clk 0 pulse(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
vshift shift_en 0 0
vramp_en ramp_en 0 0
vramp_clk ramp_clk 0 0

* In reset the plate switches and input switches are open, so the plates and
* the sampler's inner nodes start where a track would leave them, and the SR
* latch starts decided.
.ic v(xdut.xcore.vtop)={vref/2} v(xdut.xcore.vrp)={vref/2}
+ v(xdut.xcore.xsampler.vs)=0 v(xdut.xcore.xsampler.vm)=0
+ v(xdut.cmp)=0 v(xdut.xcore.xcomparator.outb)={vdd}

* reltol 1e-3 reads 0.8 % less than 1e-4 on the same frames and halves the
* run time; a largest step of 5 or 10 ns stops on ramp_rst
.options method=gear reltol=1e-3
.control
set num_threads=1
save i(vdd) i(vref) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 0.5n 2.41u 0 2n
let vsup = @vdd[dc]
let half = vsup/2
let failures = 0

* Two whole conversion periods from c6 of frame 1, at 406.25 ns. Frame 1's
* drivers step at c5 from the reset code rather than from a restored code,
* and from c6 on frame 1 draws what every later frame draws: windows that
* start at c6 to c15 of frame 1 agree with frames 2 and 3 within 0.05 uA.
let idd = 1e3
let iref = 1e3
meas tran idd avg i(vdd) from=406.25n to=2406.25n > /dev/null
meas tran iref avg i(vref) from=406.25n to=2406.25n > /dev/null
if abs(idd) gt 1 or abs(iref) gt 1
  echo "supply_fail current not measured"
  let failures = failures + 1
end

* codes of frames 1 and 2, read at valid rises 1 and 2; mid-scale gives 508
foreach frame 1 2
  let t_valid = -1
  meas tran t_valid when v(valid)=$&half rise=$frame > /dev/null
  let t_read = t_valid + 30n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let level = -1
    meas tran level find v(dout$bit) at=t_read > /dev/null
    if level lt 0
      let failures = failures + 1
    end
    let code = code + weight*(level gt vsup/2)
    let weight = 2*weight
  end
  echo "supply_point valid $&t_valid code $&code"
  if t_valid lt 0 or abs(code - 508) gt 8
    echo "supply_fail frame $frame: no valid or code off mid-scale"
    let failures = failures + 1
  end
end

* figures only from a run whose checks all passed
if failures eq 0
  let idd_ua = -idd*1e6
  let iref_ua = -iref*1e6
  echo "idd_ua = $&idd_ua"
  echo "iref_ua = $&iref_ua"
else
  echo "supply_fail $&failures checks failed"
end
.endc
.end
