# chramp

chramp is a 10-bit, 1 MS/s charge-redistribution SAR ADC on IHP SG13G2, built from sg13_lv devices only, with its own linearity self-test. An on-chip current-source ramp is converted twice, once as it is and once shifted by 10 LSB through a group of unit capacitors inside the DAC, and the two code histograms give INL and DNL without a precise stimulus (the dual-ramp histogram method of *BIST and Production Testing of ADCs Using Imprecise Stimulus*, section 4).

## Block diagram

```
 ramp_en ramp_clk ibias
    |       |       |
 +--v-------v-------v--+ vramp +----------------------+ vb[g]  +-------------+
 | ramp                |------>| sampler              |------->| cdac        |
 | 1.25 uA into 20 pF  |  vin->| three bootstraps on  |        | 1042 units  |
 | reset, bias (nbias) |       | vs, vin pair, ramp sw|        | of 6.3 fF   |
 +---------------------+       +----------------------+        +------+------+
        | nbias  ^ ramp_rst          ^ track                 vb[g] ^  | vtop
        v        |                   |                             |  v
 +----------------+   cmp   +--------+-------------+  levels +-----+------------+
 | comparator     |-------->| sar_ctrl             |-------->| dacdrv           |
 | preamp,        |<--------| 16 cycles a sample   | drive   | vref/ground      |
 | StrongARM, SR  | cmpclk  +----------------------+ sample  | drivers, plate   |
 +----------------+           clk rst_n shift_en             | switches, vcm    |
   ^ vtop  ^ vrp              dout[9:0] valid                +------------------+
```

The designed transfer is D = clamp(floor(1032 Vin / VREF) - 8 - 10 shift_en, 0, 1023), so one LSB is VREF/1032 = 0.775 mV.

## Results

Every figure is from the schematic, as no block is drawn yet. "CI" is the `signoff run` of `make test` on a clean clone on 2026-12-22, and "sim" is `signoff sim signoff/chramp.toml BENCH --corner CORNER` on the same day. Worst corner first where a row runs at several.

| figure | limit | corner | result | run | source |
|---|---|---|---|---|---|
| convert.abs_err_lsb (conversion_tt, conversion) | at most 4 LSB | tt, ss_cold, ff_hot | 1, 1, 1 LSB | CI, convert | schematic |
| convert.inner_err_lsb (dc_linearity) | at most 2 LSB | tt, ss_cold, ff_hot | 0.67 LSB worst, 0.5 least | CI, convert | schematic |
| decision.time_ns | at most 5 ns | ss_cold at 0 C, 105 C | 1.38 ns, 1.14 ns | CI, decision | schematic, cdac and dacdrv as load |
| shift.spread_lsb | at most 0.2 LSB | ff_hot, ss_cold, tt | 0.0009, 0.0002, 0.0001 LSB | CI, shift | schematic |
| shift.mean_lsb (project row) | 9.5 to 10.5 LSB | ff_hot, ss_cold, tt | 10.05, 10.02, 9.99 LSB | CI, shift | schematic |
| supply.idd_ua | at most 250 uA | tt | 89.0 uA (VREF 38.6 uA) | CI, supply | schematic, logic as standard cells |
| ramp.floor_mv (project row) | at most 0.5 mV | ss_cold, tt, ff_hot | -0.15, -0.24, -0.33 mV | CI, ramp | schematic |
| ramp.top_v (project row) | at least 0.83 V | ss_cold, tt, ff_hot | 0.847, 0.979, 1.087 V | CI, ramp | schematic |
| ramp.phase_diff_lsb (project row) | at most 0.1 LSB | tt, ff_hot, ss_cold | 0.37, 0.25, 0.20 LSB, not met | CI, ramp | schematic |
| ramp_pair.max_diff_uv (no row) | none | tt | 329 uV (0.42 LSB) | sim, ramp_pair | schematic |
| track_charge.charge_fc (no row) | none | tt | 8.5 fC at 0.7 V | sim, track_charge | schematic |

The rows of the model, the estimator, the logic's bench and its flow are not built, and they stand in signoff/pending with ramp_phase. CI prints that list after `signoff run`, whose verdict is SIGNOFF OPEN.

CPU time of one run on one thread: convert 150 s at tt, decision 50 s for each temperature at ss_cold, shift 124 s at ff_hot, ramp 305 s at tt, supply 1240 s at tt, track_charge 38 s at tt, ramp_block 3 s at tt, and the ramp pair 1222 s at tt (two runs side by side, 636 s of wall time). The whole of CI on a clean clone took 25 minutes of wall time and 61 minutes of CPU time on 8 cores on 2026-12-22, most of it the supply bench.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | analog and logic supply |
| vin | analog in | 0 to 0.8 V | converter input; bench source 1 kOhm with 2 pF |
| vref | analog in | 0.8 V | reference; bench source 10 Ohm and 1 nH |
| ibias | analog in | 5 uA | bias current into a diode-connected NMOS |
| clk | digital in | 16 MHz | conversion clock |
| rst_n | digital in | | asynchronous reset, active low |
| shift_en | digital in | | shift units to vref during conversion |
| ramp_en | digital in | | self-test: ramp on and selected, vin isolated |
| ramp_clk | digital in | 42.9 kHz | ramp held at ground while high |
| dout[9:0] | digital out | | code |
| valid | digital out | | high for one cycle when dout updates |

## Source layout

| folder | contents |
|---|---|
| xschem/ | leaf schematics: sampler, cdac, dacdrv, comparator, ramp |
| spice/ | chramp_core.spice (analog top), chramp.spice (logic through d_cosim), chramp_gates.spice (logic as standard cells) |
| rtl/ | sar_ctrl.sv |
| flow/ | synth.ys, the Yosys script that maps sar_ctrl onto the kit's standard cells |
| benches/ | ngspice decks, the figure script and the ramp pair's command |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest, cases/, fixtures/, faults/ |
| doc/ | design review, design notes |

## Use

The project needs the kit under $PDK_ROOT (ihp-sg13g2), ngspice 45 with its d_cosim code model, xschem, Icarus Verilog, Yosys, Python 3 with pytest, and `signoff`, the sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

- `make run` is the main job: it builds the netlists, the logic's Icarus image and its gate netlist, converts the DC test inputs with the whole circuit at typical, and prints a table of each input with its codes and the designed code, followed by the figures. `signoff sim` also judges model_agreement, whose model is not built yet, so its status is printed but not taken; the table fails when the run left no codes or a garbled log.
- `make test` is the test command: it builds everything from source, runs `signoff run` on every configuration in signoff/, prints signoff/pending, and runs pytest. `.ci/run` installs what it uses and calls it.
- `make ramp-pair` is the whole-circuit ramp pair, outside CI. It runs the converter on its own ramp through a restart and eight conversions, once with shift_en low and once high, at reltol 1e-5, and prints the largest difference between the two runs' sampled ramp voltages.
