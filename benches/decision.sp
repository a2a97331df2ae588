comparator decision time at 0.4 mV overdrive, both polarities, also right after 13 mV the other way

.options method=gear reltol=1e-4

vsup vdd 0 {vdd}

* bias
ibias vdd nbias 5u
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* clock: reset until 10 ns, then seven evaluations
vclk clksrc 0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
rclk clksrc clk 100

* input sources: cycle 1 presets out low, cycle 2 expects out high, cycle 3 low;
* cycles 4 to 7 give 13 mV, 0.4 mV the other way, -13 mV and 0.4 mV the other way
vinp srcp 0 pwl(0 0.3990 43n 0.3990 44n 0.4002 106n 0.4002 107n 0.3998
+ 168.5n 0.3998 169.5n 0.4065 231n 0.4065 232n 0.3998 293.5n 0.3998 294.5n 0.3935 356n 0.3935 357n 0.4002)
vinn srcn 0 pwl(0 0.4010 43n 0.4010 44n 0.3998 106n 0.3998 107n 0.4002
+ 168.5n 0.4002 169.5n 0.3935 231n 0.3935 232n 0.4002 293.5n 0.4002 294.5n 0.4065 356n 0.4065 357n 0.3998)

* the sources reach the top plate and the reference node only while the comparator
* resets, so both float through each decision as they do in a conversion
vhold hold 0 pwl(0 1 5n 1 5.1n 0 42.25n 0 42.35n 1 67.5n 1 67.6n 0 104.75n 0 104.85n 1 130n 1 130.1n 0
+ 167.25n 0 167.35n 1 192.5n 1 192.6n 0 229.75n 0 229.85n 1 255n 1 255.1n 0
+ 292.25n 0 292.35n 1 317.5n 1 317.6n 0 354.75n 0 354.85n 1 380n 1 380.1n 0)
sinp srcp inp hold 0 swplate
sinn srcn inn hold 0 swplate
.model swplate sw vt=0.5 vh=0.1 ron=100 roff=1e12

* unit array and drivers as the load, bottom plates driven to mid code
xcdac inp vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs 0 cdac
xdacdrv vdd 0 vrefp inp inn sample drive ramp_en
+ lvl12 lvl11 lvl10 lvl9 lvl8 lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs dacdrv

vref vref_src 0 {vref}
rref vref_src vref_l 10
lref vref_l vrefp 1n
vsample sample 0 0
vdrive drive 0 {vdd}
vramp_en ramp_en 0 0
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

xdut vdd 0 inp inn clk nbias out comparator

.control
set num_threads=1
save v(clk) v(out) v(inp) v(inn) v(vdd) i(vsup)
tran 5p 400n

let half = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let tclk2 = -1
let tclk3 = -1
let tup = -1
let tdown = -1
let vout1 = -1
let vout2 = -1
let vout3 = -1
let tclk5 = -1
let tclk7 = -1
let tmemory_down = -1
let tmemory_up = -1
let vout4 = -1
let vout5 = -1
let vout6 = -1
let vout7 = -1
meas tran tclk2 when v(clk)=$&half rise=2
meas tran tclk3 when v(clk)=$&half rise=3
meas tran vout1 find v(out) at=72n
meas tran vout2 find v(out) at=134n
meas tran vout3 find v(out) at=150n
meas tran tclk5 when v(clk)=$&half rise=5
meas tran tclk7 when v(clk)=$&half rise=7
meas tran vout4 find v(out) at=222n
meas tran vout5 find v(out) at=284n
meas tran vout6 find v(out) at=347n
meas tran vout7 find v(out) at=400n
meas tran tmemory_down when v(out)=$&half fall=1 td=$&tclk5
meas tran tmemory_up when v(out)=$&half rise=1 td=$&tclk7
meas tran tup when v(out)=$&half rise=1 td=$&tclk2
meas tran tdown when v(out)=$&half fall=1 td=$&tclk3
meas tran iavg avg i(vsup) from=72.5n to=135n

let ok = 1
if tclk2 < 0 or tclk3 < 0 or tup < 0 or tdown < 0
  let ok = 0
end
if vout1 < 0 or vout1 > low or vout2 < high or vout3 > low
  let ok = 0
end
if tclk5 < 0 or tclk7 < 0 or tmemory_down < 0 or tmemory_up < 0
  let ok = 0
end
if vout4 < high or vout5 < 0 or vout5 > low or vout6 < 0 or vout6 > low or vout7 < high
  let ok = 0
end
if ok = 0
  echo decision failed: out went the wrong way or a measurement failed
  quit 1
end

let rise_ns = (tup - tclk2) * 1e9
let fall_ns = (tdown - tclk3) * 1e9
let worst = rise_ns
if fall_ns > rise_ns
  let worst = fall_ns
end
let idd_ua = -iavg * 1e6
echo rising $&rise_ns ns falling $&fall_ns ns supply $&idd_ua uA
echo time_ns = $&worst

let memory_down_ns = (tmemory_down - tclk5) * 1e9
let memory_up_ns = (tmemory_up - tclk7) * 1e9
let memory_worst = memory_down_ns
if memory_up_ns > memory_down_ns
  let memory_worst = memory_up_ns
end
echo after 13 mV: falling $&memory_down_ns ns rising $&memory_up_ns ns
echo memory_ns = $&memory_worst
.endc

.end
