* weights: extracted unit array alone, each group of bottom plates stepped to vref and back in turn

xcdac vtop vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs 0 cdac

* comparator input as the top plate's load; the bias only sets the operating point (tau 7 s)
xcin vtop 0 cap_cmim w=4.5e-6 l=4.5e-6
vcm vcm 0 {vref/2}
rcm vcm vtop 1e12

* drivers, 100 Ohm and 100 ps edges, one 40 ns slot a group
.param slot=40n
vd9 d9 0 pulse(0 {vref} {2n + 0*slot} 100p 100p 19.9n 1)
vd8 d8 0 pulse(0 {vref} {2n + 1*slot} 100p 100p 19.9n 1)
vd7 d7 0 pulse(0 {vref} {2n + 2*slot} 100p 100p 19.9n 1)
vd6 d6 0 pulse(0 {vref} {2n + 3*slot} 100p 100p 19.9n 1)
vd5 d5 0 pulse(0 {vref} {2n + 4*slot} 100p 100p 19.9n 1)
vd4 d4 0 pulse(0 {vref} {2n + 5*slot} 100p 100p 19.9n 1)
vd3 d3 0 pulse(0 {vref} {2n + 6*slot} 100p 100p 19.9n 1)
vd2 d2 0 pulse(0 {vref} {2n + 7*slot} 100p 100p 19.9n 1)
vd1 d1 0 pulse(0 {vref} {2n + 8*slot} 100p 100p 19.9n 1)
vd0 d0 0 pulse(0 {vref} {2n + 9*slot} 100p 100p 19.9n 1)
vdt dt 0 pulse(0 {vref} {2n + 10*slot} 100p 100p 19.9n 1)
vdo do 0 pulse(0 {vref} {2n + 11*slot} 100p 100p 19.9n 1)
vds ds 0 pulse(0 {vref} {2n + 12*slot} 100p 100p 19.9n 1)
rd9 d9 vb9 100
rd8 d8 vb8 100
rd7 d7 vb7 100
rd6 d6 vb6 100
rd5 d5 vb5 100
rd4 d4 vb4 100
rd3 d3 vb3 100
rd2 d2 vb2 100
rd1 d1 vb1 100
rd0 d0 vb0 100
rdt dt vbt 100
rdo do vbo 100
rds ds vbs 100

.options reltol=1e-5
.control
set num_threads=1
set numdgt=10
save v(vtop)
tran 50p 520n

* each level averaged over the last 2 ns before the next edge
let slot = 40e-9
let k = 0
foreach group vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs
  let t_low = k * slot + 0.1e-9
  let t_rise = k * slot + 2e-9
  let t_high = k * slot + 20e-9
  let t_fall = k * slot + 22e-9
  let t_after = k * slot + 38e-9
  let t_end = k * slot + 40e-9
  let v_low = -10
  let v_high = -10
  let v_after = -10
  meas tran v_low avg v(vtop) from=$&t_low to=$&t_rise
  meas tran v_high avg v(vtop) from=$&t_high to=$&t_fall
  meas tran v_after avg v(vtop) from=$&t_after to=$&t_end
  if v_low < -1 or v_high < -1 or v_after < -1
    echo weights failed: a level of $group was not measured
    quit 1
  end
  let rise = v_high - v_low
  let fall = v_high - v_after
  echo "group_step $group rise $&rise fall $&fall"
  let k = k + 1
end
.endc

.end
