* ramp: ramp generator with the sampler, array and drivers as load, through one restart at two phases

.include $ROOT/spice/chramp_core.spice

xcore vdd 0 vinp vrefp ibias ramp_en sample track drive
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 cmpclk ramp_rst cmp
+ chramp_core

* supplies and sources through their bench impedances
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref_l 10
lref vref_l vrefp 1n
ibias vdd ibias 5u
vin vin_src 0 0.8
rin vin_src vinp 1k
cin vinp 0 2p
vramp_en ramp_en 0 {vdd}
vcmpclk cmpclk 0 0

* the clamp on a ramp block of its own, mirror on, ramp_clk low and its node held at 0.81 V
xclamp vdd_clamp 0 ibias_clamp vdd_clamp 0 vramp_clamp nbias_clamp ramp
vdd_clamp vdd_clamp 0 {vdd}
ibias_clamp vdd_clamp ibias_clamp 5u
vclamp vramp_clamp 0 0.81

* frames as sar_ctrl drives them, c0 falling at n us, 100 ps edges
* the run starts in a conversion with the top plate on vcm, so the operating point has no floating node
vtrack track 0 pulse(0 {vdd} 1u 0.1n 0.1n 249.9n 1u)
vsample sample 0 pulse({vdd} 0 1.21875u 0.1n 0.1n 781.15n 1u)
vdrive drive 0 pulse({vdd} 0 1u 0.1n 0.1n 281.15n 1u)
vramp_rst ramp_rst 0 pwl(0 0 1.25u 0 1.2501u {vdd} 3.32u {vdd} 3.3201u 0 24.25u 0 24.2501u {vdd})
vlvl12 lvl12 0 0
vlvl11 lvl11 0 {vdd}
vlvl10 lvl10 0 0
vlvl9 lvl9 0 pwl(0 {vdd})
vlvl8 lvl8 0 pwl(0 {vdd})
vlvl7 lvl7 0 pwl(0 {vdd})
vlvl6 lvl6 0 pwl(0 {vdd})
vlvl5 lvl5 0 pwl(0 {vdd})
vlvl4 lvl4 0 pwl(0 {vdd})
vlvl3 lvl3 0 pwl(0 {vdd})
vlvl2 lvl2 0 pwl(0 {vdd})
vlvl1 lvl1 0 pwl(0 {vdd})
vlvl0 lvl0 0 pwl(0 {vdd})

* previous ramp near its top, comparator latch preset
.ic v(xcore.vramp)=0.95 v(cmp)=0 v(xcore.xcomparator.outb)={vdd}

* reltol 1e-4 moves the phase figure by 0.05 LSB; 1e-5 agrees with 0.5 ns steps
.options method=gear reltol=1e-5
.control
set num_threads=1
save v(xcore.vramp) v(xcore.vb9) v(sample) v(track) v(ramp_rst)

let vsup = @vdd[dc]
let half = vsup/2
let vref_v = @vref[dc]
let frames = 24
let t_stop = 24.3u
let t_next_reset = 24.25u
let probe_levels = vector(frames + 1)
let code_a = vector(frames + 1)
let code_b = vector(frames + 1)
let level_wave = vector(2*(2*frames + 1))
let reset_wave = vector(14)
let sample_times = vector(frames + 1)
let track_times = vector(frames + 1)
let sample_levels = vector(frames + 1)
let phase_a_levels = vector(frames + 1)

* at the operating point ramp_rst is low and no track is open, so the ramp rests at its clamp.
* The clamp's own current at 0.81 V is read from its device.
let rest_v = -1
let clamp_ua = 1e9
op
let rest_v = v(xcore.vramp)
let clamp_ua = -1e6*@n.xclamp.xm16.nsg13_lv_pmos[ise]
if rest_v le 0 or abs(clamp_ua) gt 1e8
  echo "ramp_failed clamp operating point"
  quit 1
end
echo "ramp_clamp rest_v $&rest_v clamp_ua $&clamp_ua"

* ramp_rst as sar_ctrl makes it from a ramp_clk that rises at -0.68 us (phase a) or -0.18 us (phase b):
* set at c4 falling of frame 1, cleared 3 us after the rise, set again at c4 falling of frame 24 after
* one ramp_clk period of 23.29834 us. phase b's run is the shortest that sar_ctrl allows.
* run 0 holds drive low, so the array keeps each sample as a converged conversion leaves its charge,
* and gives the codes that the drivers restore in runs 1 to 3.
foreach run 0 1 2 3
  let release_at = 3.32u
  if $run = 2
    let release_at = 3.82u
  end
  let reset_wave[0] = 0
  let reset_wave[1] = 0
  let reset_wave[2] = 1.25u
  let reset_wave[3] = 0
  let reset_wave[4] = 1.2501u
  let reset_wave[5] = vsup
  let reset_wave[6] = release_at
  let reset_wave[7] = vsup
  let reset_wave[8] = release_at + 0.1n
  let reset_wave[9] = 0
  let reset_wave[10] = t_next_reset
  let reset_wave[11] = 0
  let reset_wave[12] = t_next_reset + 0.1n
  let reset_wave[13] = vsup
  alter @vramp_rst[pwl] = reset_wave

  if $run = 3
    alter vin dc = 0
  else
    alter vin dc = 0.8
  end

  if $run = 0
    alter @vdrive[pulse] = [ $&vsup 0 1u 0.1n 0.1n 1 2 ]
  else
    alter @vdrive[pulse] = [ $&vsup 0 1u 0.1n 0.1n 281.15n 1u ]

    * binary levels of each frame's code, taken while drive is low
    foreach bit 0 1 2 3 4 5 6 7 8 9
      let level_wave[0] = 0
      let level_wave[1] = vsup
      let n = 1
      while n le frames
        if $run = 2
          let code_now = code_b[n]
          let code_before = code_b[n - 1]
        else
          let code_now = code_a[n]
          let code_before = code_a[n - 1]
        end
        let level_wave[4*n - 2] = n*1u + 265n
        let level_wave[4*n - 1] = vsup*(floor(code_before/2^$bit) - 2*floor(code_before/2^($bit + 1)))
        let level_wave[4*n] = n*1u + 265.1n
        let level_wave[4*n + 1] = vsup*(floor(code_now/2^$bit) - 2*floor(code_now/2^($bit + 1)))
        let n = n + 1
      end
      alter vlvl$bit pwl = level_wave
    end
  end

  tran 1n $&t_stop 0 10n

  * release, ramp start and top before the next reset
  let t_release = -1
  let t_end = -1
  let v_50ns = -1
  let v_150ns = -1
  let top = -1
  meas tran t_release when v(ramp_rst)=$&half fall=1
  meas tran t_end when v(ramp_rst)=$&half rise=2
  let t_50ns = t_release + 50n
  let t_150ns = t_release + 150n
  meas tran v_50ns find v(xcore.vramp) at=$&t_50ns
  meas tran v_150ns find v(xcore.vramp) at=$&t_150ns
  meas tran top find v(xcore.vramp) at=$&t_end
  if t_release le 0 or t_end le t_release or v_50ns le -1 or v_150ns le -1 or top le -1
    echo "ramp_failed run $run release or top"
    quit 1
  end

  * bottom plates just before the top-plate switch opens; its edge kicks them by 0.5 mV
  * figures.py compares each sample of one phase with the chord through the other phase's neighbours
  * at equal time since release: phase_diff_lsb is the largest difference up to full scale. The track
  * starts give each sample's tracks since release, which split it into the tracks' loss and the rest.
  let n = 1
  while n le frames
    let t_sample = -1
    let v_sample = -1
    let t_track = -1
    meas tran t_sample when v(sample)=$&half fall=$&n
    meas tran t_track when v(track)=$&half rise=$&n
    let t_hold = t_sample - 0.5n
    meas tran v_sample find v(xcore.vb9) at=$&t_hold
    if t_sample le 0 or v_sample le -1 or t_track le 0 or t_track ge t_sample
      echo "ramp_failed run $run frame $&n"
      quit 1
    end
    let sample_times[n] = t_sample
    let track_times[n] = t_track
    let sample_levels[n] = v_sample
    let n = n + 1
  end

  if $run = 0
    * codes of the designed transfer; phase b lies half a frame earlier on the ramp than run 0
    let probe_levels = sample_levels
    let code_a[0] = 1023
    let code_b[0] = 1023
    let n = 1
    while n le frames
      let code_a[n] = floor(1032*probe_levels[n]/vref_v) - 8
      let tau_b = sample_times[n] - t_release - 0.5u
      let code_b[n] = code_a[n]
      if tau_b gt 0
        let tau_before = sample_times[n - 1] - t_release
        let level_before = probe_levels[n - 1]
        if tau_before lt 0
          let tau_before = 0
        end
        let tau_now = sample_times[n] - t_release
        let level_b = level_before + (probe_levels[n] - level_before)*(tau_b - tau_before)/(tau_now - tau_before)
        let code_b[n] = floor(1032*level_b/vref_v) - 8
      else
        if sample_times[n] gt t_release
          let code_b[n] = 0
        end
      end
      let n = n + 1
    end
    let code_a = (code_a gt 0)*code_a
    let code_a = (code_a lt 1023)*code_a + (code_a ge 1023)*1023
    let code_b = (code_b gt 0)*code_b
    let code_b = (code_b lt 1023)*code_b + (code_b ge 1023)*1023
  else
    if $run = 2
      set name = b
    else
      set name = a
    end
    if $run = 3
      set name = a_vin0
    end
    let vin_now = @vin[dc]
    let release_us = 1e6*t_release
    echo "ramp_run $name vin $&vin_now release_us $&release_us v_50ns $&v_50ns v_150ns $&v_150ns top $&top"
    if $run = 1
      let phase_a_levels = sample_levels
    end
    let n = 1
    while n le frames
      let t_us = 1e6*(sample_times[n] - t_release)
      let level_now = sample_levels[n]
      echo "ramp_point $name frame $&n t_us $&t_us v $&level_now"
      let track_us = 1e6*(track_times[n] - t_release)
      echo "ramp_track $name frame $&n start_us $&track_us"
      if $run = 3
        let leak_uv = 1e6*(sample_levels[n] - phase_a_levels[n])
        echo "ramp_leak a_vin0 frame $&n t_us $&t_us leak_uv $&leak_uv"
      end
      let n = n + 1
    end
  end
end
.endc
.end
