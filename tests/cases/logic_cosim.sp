sar_ctrl logic in d_cosim with a behavioural comparator

.param vdd=1.2
.include ../../spice/chramp.spice
.model sar_logic d_cosim(simulation="ivlng" sim_args=["../../build/rtl/sar_ctrl.vvp"] delay=100p)

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)
* reset falls after time zero so d_cosim sees it
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 70n 0 70.1n {vdd})
vshift shift_en 0 pwl(0 0 2.6u 0 2.6001u {vdd} 6.6u {vdd} 6.6001u 0)
vramp ramp_clk 0 pwl(0 0 1.2u 0 1.2001u {vdd} 4.2u {vdd} 4.2001u 0)

* comparator input in LSB, one value a frame, changed during the track
vtarget target 0 pwl(0 300.3 1.1u 300.3 1.1001u 1020.2 2.1u 1020.2 2.1001u 5.4
+ 3.1u 5.4 3.1001u 300.3 4.1u 300.3 4.1001u 1040 5.1u 1040 5.1001u 3.2
+ 6.1u 3.2 6.1001u 1020.2 7.1u 1020.2 7.1001u 700.7)

* cmp high while the array sits above the target
bcmp cmp 0 v = {vdd} * u((512*v(lvl9) + 256*v(lvl8) + 128*v(lvl7) + 64*v(lvl6)
+ + 32*v(lvl5) + 16*v(lvl4) + 8*v(lvl3) + 4*v(lvl2) + 2*v(lvl1) + v(lvl0)
+ + 10*v(lvl12)) / {vdd} - v(target) - 0.5)

xlogic vdd 0 clk rst_n cmp shift_en ramp_clk sample track drive
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 cmpclk ramp_rst
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid
+ sar_ctrl_cosim

.control
set num_threads=1
tran 0.1n 8.2u

* expected code and restored level per frame
compose code_ref values 300 1020 5 290 1023 0 1010 701
compose restore_ref values 300 1020 10 300 1023 10 1020 701
let failures = 0
let half = 0.6
let vdd_value = 1.2

* reset values, all outputs defined during reset
compose reset_ref values 0 0 1 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let k = 0
foreach node sample track drive lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 cmpclk ramp_rst dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid
  let at_reset = -1
  meas tran at_reset find v($node) at=5n
  let expected = reset_ref[k] * vdd_value
  if abs(at_reset - expected) > 0.05
    echo "fail: $node at reset"
    let failures = failures + 1
  end
  let k = k + 1
end

* frame edges of frame 0, c0 rising at 93.75 ns
let t_sample_on = -1
meas tran t_sample_on when v(sample)=0.6 rise=1 td=94n
let t_sample_off = -1
meas tran t_sample_off when v(sample)=0.6 fall=1 td=94n
let t_track_off = -1
meas tran t_track_off when v(track)=0.6 fall=1 td=94n
let t_drive_off = -1
meas tran t_drive_off when v(drive)=0.6 fall=1 td=94n
let t_drive_on = -1
meas tran t_drive_on when v(drive)=0.6 rise=1 td=94n
let t_cmpclk_first = -1
meas tran t_cmpclk_first when v(cmpclk)=0.6 rise=1 td=94n
let t_cmpclk_last = -1
meas tran t_cmpclk_last when v(cmpclk)=0.6 fall=10 td=94n
let t_cmpclk_next = -1
meas tran t_cmpclk_next when v(cmpclk)=0.6 rise=11 td=94n
let t_valid_on = -1
meas tran t_valid_on when v(valid)=0.6 rise=1 td=94n
let t_valid_off = -1
meas tran t_valid_off when v(valid)=0.6 fall=1 td=94n
let t_ramp_rst_on = -1
meas tran t_ramp_rst_on when v(ramp_rst)=0.6 rise=1 td=94n
let t_ramp_rst_off = -1
meas tran t_ramp_rst_off when v(ramp_rst)=0.6 fall=1 td=94n

compose edge_meas values t_sample_on t_drive_off t_sample_off t_track_off t_drive_on t_cmpclk_first t_cmpclk_last t_cmpclk_next t_valid_on t_valid_off t_ramp_rst_on t_ramp_rst_off
compose edge_ref values 125n 125n 343.75n 375n 406.25n 468.75n 1062.5n 1468.75n 1093.75n 1156.25n 1375n 4200n
let k = 0
while k < length(edge_ref)
  let error = abs(edge_meas[k] - edge_ref[k])
  if error > 1n
    let got = edge_meas[k]
    let want = edge_ref[k]
    echo "fail: edge $&k at $&got expected $&want"
    let failures = failures + 1
  end
  let k = k + 1
end

* codes and restore, read 30 ns after each c0 rising
let frame = 0
while frame < 8
  let t = 93.75n + 1u * (frame + 1) + 30n
  let code = 0
  let restored = 0
  let weight = 1
  let b = 0
  while b < 10
    let bit_d = -1
    let bit_l = -1
    meas tran bit_d find v(dout{$&b}) at=$&t
    meas tran bit_l find v(lvl{$&b}) at=$&t
    if bit_d > half
      let code = code + weight
    end
    if bit_l > half
      let restored = restored + weight
    end
    let weight = weight * 2
    let b = b + 1
  end
  let valid_now = -1
  meas tran valid_now find v(valid) at=$&t
  let code_want = code_ref[frame]
  let restore_want = restore_ref[frame]
  echo "frame $&frame: dout $&code ($&code_want), restore $&restored ($&restore_want)"
  if code ne code_want or restored ne restore_want or valid_now < half or bit_d < 0 or bit_l < 0
    let failures = failures + 1
  end
  let frame = frame + 1
end

* no valid before the first conversion
let valid_first = -1
meas tran valid_first max v(valid) from=80n to=1050n
if valid_first < 0 or valid_first > 0.1
  echo "fail: valid before the first conversion"
  let failures = failures + 1
end

echo "failures = $&failures"
.endc

.end
