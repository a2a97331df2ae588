* convert: whole converter at dc inputs of 5, 35, 65 and 95 % of full scale, two conversions each

.include $ROOT/spice/chramp_core.spice
.include $ROOT/spice/chramp.spice
.model sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=100p)

xdut vdd 0 vinp vrefp ibias clk rst_n shift_en ramp_en ramp_clk
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid chramp

* supplies and sources through their bench impedances
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref_l 10
lref vref_l vrefp 1n
ibias vdd ibias 5u

* input steps during the conversion after the last sample of each level
vin vin_src 0 pwl(0 {0.05*vref} 2.6u {0.05*vref} 2.61u {0.35*vref} 4.6u {0.35*vref} 4.61u {0.65*vref}
+ 6.6u {0.65*vref} 6.61u {0.95*vref})
rin vin_src vinp 1k
cin vinp 0 2p

* clock and controls, 100 ps edges; reset falls after time zero so d_cosim sees it
vclk clk 0 pulse(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 70n 0 70.1n {vdd})
vshift shift_en 0 0
vramp_en ramp_en 0 0
vramp_clk ramp_clk 0 0

* The logic's outputs are low at the operating point, so the plate switches,
* input switches and drivers are all open: the top plate, reference plate,
* bottom plates and the sampler's inner nodes would float, and the SR latch
* sits metastable. Each starts where the reset leaves it.
.ic v(xdut.xcore.vtop)={vref/2} v(xdut.xcore.vrp)={vref/2}
+ v(xdut.xcore.vb9)=0 v(xdut.xcore.vb8)=0 v(xdut.xcore.vb7)=0 v(xdut.xcore.vb6)=0 v(xdut.xcore.vb5)=0
+ v(xdut.xcore.vb4)=0 v(xdut.xcore.vb3)=0 v(xdut.xcore.vb2)=0 v(xdut.xcore.vb1)=0 v(xdut.xcore.vb0)=0
+ v(xdut.xcore.vbt)=0 v(xdut.xcore.vbo)=0 v(xdut.xcore.xsampler.vs)=0 v(xdut.xcore.xsampler.vm)=0
+ v(xdut.cmp)=0 v(xdut.xcore.xcomparator.outb)={vdd}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vinp) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xdut.cmpclk) v(xdut.cmp) v(xdut.xcore.vtop) v(xdut.xcore.vrp)
tran 0.5n 9.2u
let vsup = @vdd[dc]
let half = vsup/2
let vref_uv = floor(@vref[dc]*1e6 + 0.5)
echo "convert_reference vref_uv $&vref_uv"

* measures go to /dev/null, so the log holds only codes, decisions and figures
* conversions of frames 1 to 8 are read at valid rises 2 to 9
foreach frame 2 3 4 5 6 7 8 9
  let t_valid = -1
  meas tran t_valid when v(valid)=$&half rise=$frame > /dev/null
  let t_read = t_valid + 30n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let level = -1
    meas tran level find v(dout$bit) at=t_read > /dev/null
    if level lt 0
      echo "convert_failed frame $frame bit $bit"
    end
    let code = code + weight*(level gt half)
    let weight = 2*weight
  end
  let share = 5 + 30*floor(($frame - 2)/2)
  let vin_uv = floor(vref_uv*share/100)
  if t_valid gt 0
    echo "convert_point vin_uv $&vin_uv code $&code"
  else
    echo "convert_failed frame $frame valid"
  end
end

* the comparator's own decisions in frames 1 to 8: the plates' difference
* just before each clock edge, and the output 20 ns after it
let rise = 11
while rise le 90
  let t_edge = -1
  meas tran t_edge when v(xdut.cmpclk)=$&half rise=$&rise > /dev/null
  let t_before = t_edge - 0.2n
  let t_after = t_edge + 20n
  let top = -1
  let reference = -1
  let decision = -1
  meas tran top find v(xdut.xcore.vtop) at=$&t_before > /dev/null
  meas tran reference find v(xdut.xcore.vrp) at=$&t_before > /dev/null
  meas tran decision find v(xdut.cmp) at=$&t_after > /dev/null
  if t_edge gt 0 and top gt -1 and reference gt -1 and decision gt -1
    let dv_uv = 1e6*(top - reference)
    let high = decision gt half
    echo "convert_decision dv_uv $&dv_uv cmp $&high"
  else
    echo "convert_failed decision $&rise"
  end
  let rise = rise + 1
end
.endc
.end
