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

"CI" is the `signoff run` of `make test` on a clean clone of commit 94f7640 on 2026-12-24 (signoff/chramp.toml and signoff/cdac.toml), and "sim" is `signoff sim signoff/chramp.toml BENCH --corner CORNER` on 2026-12-22, 23 or 24. The unit array is the extracted layout in every run, and the other blocks are schematics. The model's figures come from the real-number model with its parameters from block runs of those netlists at the same corner and sample, made inside the bench. Worst corner first where a row runs at several, and rows with samples run 5 fixed-seed mismatch samples.

| figure (row) | limit | corner | result | run | source |
|---|---|---|---|---|---|
| convert.abs_err_lsb (conversion_tt) | at most 4 LSB | tt | 1 LSB | CI | schematic, extracted array |
| convert.abs_err_lsb (conversion) | at most 4 LSB | ff_hot, tt, ss_cold, 5 samples each | 3, 2, 2 LSB | CI | schematic, extracted array |
| convert.inner_err_lsb (dc_linearity) | at most 2 LSB | ss_cold, ff_hot, tt, 5 samples each | 1.0, 0.83, 0.83 LSB | CI | schematic, extracted array |
| convert.model_diff_lsb (model_agreement) | at most 1 LSB | tt, ss_cold, ff_hot | 1, 1, 1 LSB | CI | model against schematic with extracted array |
| decision.time_ns (decision_time) | at most 5 ns | ss_cold at 0 C, 105 C | 2.88 ns, 2.79 ns | CI | schematic, extracted array as load |
| decision.memory_ns (project row decision_memory) | at most 5 ns | ss_cold at 0 C, 105 C | 2.91 ns, 2.80 ns, right after 13 mV the other way | CI | schematic, extracted array as load |
| settling.error_lsb (project row dac_settling) | at most 0.25 LSB | ss_cold | 0.066 LSB at 31 ns | CI | schematic, extracted array, bus loads and trim |
| linearity.dnl_lsb (dnl) | at most 0.6 LSB | tt, 5 samples | 0.104 to 0.263 LSB | CI | model, weights of the extracted array through the drivers |
| linearity.inl_lsb (inl) | at most 1.0 LSB | tt, 5 samples | 0.076 to 0.153 LSB | CI | model, weights of the extracted array through the drivers |
| shift.spread_lsb (shift_spread) | at most 0.2 LSB | ff_hot, tt, ss_cold | 0.0009, 0.0003, 0.0002 LSB | CI | schematic, extracted array |
| shift.mean_lsb (project row shift_mean) | 9.5 to 10.5 LSB | ss_cold, ff_hot, tt | 10.03, 10.02, 10.01 LSB | CI | schematic, extracted array |
| selftest.inl_err_lsb (selftest_error, stretch row selftest_error_stretch) | at most 0.5 LSB (stretch 0.3) | ff_hot, ss_cold, tt | 0.414, 0.340, 0.256 LSB (stretch met at tt) | CI | model, parameters of schematic blocks and extracted array |
| selftest.seeds_err_lsb (project row selftest_seeds) | at most 0.5 LSB | tt, ss_cold, ff_hot | 0.547, 0.533, 0.460 LSB (seeds 1, 1 and 2), not met at tt and ss_cold | CI | model over noise seeds 1 to 5, same ramps |
| selftest.quiet_err_lsb (project row quiet_error) | at most 0.25 LSB | tt, ss_cold, ff_hot | 0.348, 0.284, 0.243 LSB, not met at tt and ss_cold | CI | model with the comparator's and the plates' noise off, same ramps and seed |
| selftest.shape_rms_lsb, shape_bin_lsb, shape_near_lsb (no row) | none | tt, ss_cold, ff_hot | 0.093, 0.077, 0.089 LSB rms; 0.063, 0.044, 0.057 LSB; 0.023, 0.009, 0.030 LSB | CI | model samples with noise off against the estimator's shapes |
| selftest.shift_lsb beside array_shift_lsb (no row) | none | tt, ss_cold, ff_hot | 10.03 against 10.02, 10.03 against 10.02, 10.03 against 10.03 LSB | CI | estimator and model |
| track_charge.pattern_ff (project row track_pattern) | at most 1 fF | ss_cold, ff_hot, tt | 14.8, 13.8, 11.2 fF, not met; the model's own figure 3.3, 2.8, 0.72 fF | CI | schematic, extracted array, bus loads and trim; model from ac probes |
| supply.idd_ua (supply_current) | at most 250 uA | tt | 91.8 uA | CI | schematic, extracted array, logic as standard cells |
| sndr.sndr_db (stretch row sndr_stretch) | at least 58 dB | ff_hot, tt, ss_cold | 59.1, 59.9, 60.3 dB at 498.5 kHz | CI | model, comparator noise from .noise (an estimate) and kT/C of the plates |
| logic.failures (logic_bench) | 0 | one run | 0 on the RTL and on the gate netlist | CI | RTL and Yosys gates around the model at its designed values |
| logic.reset_unknowns (logic_reset) | 0 | one run | 0 | CI | RTL and Yosys gates in Icarus |
| flow.route_violations (flow_violations) | 0 | slow and fast Liberty | 0 | CI | the kit's OpenROAD flow |
| flow.worst_slack_ns (flow_slack) | at least 0 ns | slow and fast Liberty, 5 % derate | 0.196 ns | CI | the kit's OpenROAD flow, routed and extracted |
| ramp.floor_mv (project row ramp_floor) | at most 0.5 mV | ss_cold, tt, ff_hot | -0.15, -0.24, -0.33 mV | CI | schematic, extracted array |
| ramp.top_v (project row ramp_top) | at least 0.83 V | ss_cold, tt, ff_hot | 0.852, 0.978, 1.059 V | CI | schematic, extracted array |
| ramp.rest_v (project row ramp_peak) | 1.10 to 1.15 V | ff_hot | 1.125 V | CI | schematic |
| ramp.clamp_ua (project row ramp_clamp_current) | at most 0.00125 uA | ff_hot, tt, ss_cold | 5.8e-5, 6.2e-6, 3.6e-7 uA | CI | schematic |
| ramp.phase_diff_lsb (project row ramp_phase) | at most 0.1 LSB | tt, ff_hot, ss_cold | 0.463, 0.435, 0.423 LSB, not met; of which staircase (phase_stair_lsb) 0.440, 0.263, 0.430 and rest (phase_rest_lsb) 0.093, 0.237, 0.111 LSB | CI | schematic, extracted array |
| stress.max_v (project row stress) | at most 1.65 V | ff_hot at 0 C, 105 C, comparator held in reset | 1.616 V (sampler Mi[0], gate to source), 1.580 V (dacdrv MPobs, gate to drain) | CI | schematic, extracted array |
| weights.dnl_lsb (array_dnl) | at most 0.6 LSB | ss_cold, tt, ff_hot, 5 samples each | 0.230 LSB at ss_cold sample 5, 0.085 LSB at best | CI, signoff/cdac.toml | extracted array |
| ramp_pair.max_diff_uv (no row) | none | tt | 0.2 uV at the first three samples, 26 to 31 uV later | sim, ramp_pair, 2026-12-22 | schematic, schematic array |

The stress row's bench holds the comparator in reset. With the comparator firing, its preamp input devices exceed 1.65 V from drain to source for a few nanoseconds after each reset, and the sampler's XMv1 gate exceeds it during conversion, so the stress row is not met in operation.

All four planted faults are caught in CI: shift_driver_grounded by shift_mean, restore_without_floor (the restore without its floor of 10) by logic_bench, drivers_crossed (the drivers of bits 5 and 6 on each other's nets in the dacdrv schematic) by dnl, and unit_on_neighbour_bus by lvs in signoff/cdac.toml.

The cdac configuration ends SIGNOFF PASS: zero DRC errors, an LVS match, the layout fault caught by lvs, and the locked row array_dnl at every corner. The chramp configuration ends SIGNOFF OPEN: selftest_seeds, quiet_error, ramp_phase and track_pattern are not met. Each stands in signoff/pending with its reason, beside the design items that are not done, and CI prints that list after `signoff run`. The crossings of the ranges (`make crossings`) are recorded in doc/crossings.rst.

The self-test's model cases (`make selftest-cases CORNER=...`, run through `signoff sim` at tt, ss_cold and ff_hot on commit f3a6df1, 2026-12-24) each run the self-test with the model's noise on and off, and each must hold 0.5 LSB. Figures are the estimator's error in LSB, noise on / off, from the model with its parameters from block runs of the schematic blocks and the extracted array at that corner:

| case | tt | ss_cold | ff_hot | design review |
|---|---|---|---|---|
| shift of 10.05 LSB | 0.302 / 0.574 | 0.303 / 0.317 | 0.366 / 0.337 | D2, F5: must hold 0.5 LSB |
| shift of 9.95 LSB | 0.497 / 0.303 | 0.284 / 0.298 | 0.595 / 0.270 | F5: must hold 0.5 LSB |
| comparator offset +3 sigma (3 mV) | 0.422 / 0.417 | 0.289 / 0.287 | 0.501 / 0.286 | R6, F4: must hold 0.5 LSB |
| comparator offset -3 sigma (-3 mV) | 0.301 / 0.257 | 0.326 / 0.282 | 0.562 / 0.313 | R6, F4: must hold 0.5 LSB |
| shift drifting by 0.2 LSB over the range | 2.646 / 2.826 | 2.656 / 2.674 | 2.672 / 2.832 | R2: must fail 0.5 LSB, fails |

Four of the 24 runs miss, and the cases stand in signoff/pending with their cause (doc/design_notes.rst, the self-test's attempt 7, which also gives the figures of the estimator before it on the same histograms: 0.870 LSB at worst). The three corners ran side by side and took about 20 minutes of wall time. Releases less than 100 ns before a sampling instant are judged inside every run by selftest.shape_near_lsb rather than as a case of their own. The bench now also runs each case at noise seeds 1 to 5 and prints its largest error as seeds_err_lsb; the cases were not run again after that change, so those figures were not taken.

CPU time of one run on one thread (sim, 2026-12-22 and 23): convert about 220 s (about 250 s on the nominal runs, which add the model and its parameter runs), decision 60 s for each temperature, shift 130 s, ramp 330 s, supply 383 s, stress 33 s, linearity about 30 s, selftest about 490 s (sim, tt, 2026-12-24: its parameter runs, then the model's seven runs side by side in about 7 s of wall time, compiled by Verilator, where Icarus took about 340 s a run, and six estimates in about 40 s), sndr about 25 s, logic 2 s, flow 259 s on two threads (179 s of wall time), offset 75 s, weights 5 s, ramp_block 3 s, and the ramp pair 1317 s (two runs side by side). The array takes 0.5 s to draw, 1.4 s to extract, 7 to 14 s for DRC and 1 s for LVS. The track_charge bench takes about 225 s (80 s of ac probes and 145 s of single-bit frames) and settling about 50 s (sim, 2026-12-23). The whole of CI on a clean clone of commit bb3e4db took 26.9 minutes of wall time and 172 minutes of CPU time on 8 cores on 2026-12-23, of which the faults took 4.5 minutes. On the machine of 2026-12-23's second session the same benches took about 1.4 to 2 times as long (settling 72 s, convert about 400 s a run), and a full run there passed the time-outs of the ramp, supply and flow runs, so signoff/chramp.toml sets patience = 3; the whole of CI on a clean clone took 65.3 minutes of wall time there. The whole of CI on a clean clone of commit 94f7640 took 87.1 minutes of wall time on 2026-12-24 on 8 cores (70.7 minutes in the chramp spec check, 10.7 in its faults and 4.9 of pytest after them), green, with 266 tests passed and 6 listed misses. That is far over the 30 minutes aimed at; no bench was cut to reach it. With every slot busy, each run there took 2.5 to 3 times its time above (convert 10 to 13 minutes a run, ramp 23 to 25, supply 26), and the spec check was bound by its total work, about 545 minutes of runs in 8 slots, of which the convert bench's 18 runs held 232. The run before it, with the self-test's model in Icarus at five noise seeds, did not finish within CI's two hours; the model is now compiled by Verilator.

## Unit array

![unit array](doc/cdac_layout.png)

The array is drawn by layout/cdac.tcl (`make layout` writes build/layout/cdac.gds). Its 1042 units of cap_cmim 2 x 2 um stand on a pitch of 4.0 by 4.3 um in 33 columns and 32 rows, inside a ring of 134 dummy units whose plates are both on vss. The block is 143 by 160 um. Every group is placed point-symmetrically about the array centre, and the single units of bit 0 and the termination sit beside the centre. Whole columns hold bits 9, 8 and 6, the seven middle columns hold the smaller groups, and the edge columns hold the large groups in proportion to their weights, so that the units beside the ring (which couple less to the top plate) are shared in proportion too. The shift units sit in columns 15 and 17, where their line runs on the outer side beside bit 9's alone, and their bus lies beside bit 9's. Each unit's plate drops through a via stack to a stub on Metal3 and its group's line on Metal2 in its column. The lines join one bus per group on Metal3 below the array, where the ports are, and a vss frame on Metal4 under the dummy ring lies between the top plate and the buses. The top plate is a TopMetal1 mesh over the array. No shield lies under the active units, because each bottom-plate net's capacitance to fixed nodes reaches the self-test ramp at every track (see the design notes).

Figures of the extraction (capacitance only, `signoff extract`, 2026-12-22):

| figure | value |
|---|---|
| vtop to vss and substrate | 80 fF, 1.2 % of C_I |
| top plate to a unit's own plate besides the MIM | 0.567 to 0.569 fF for bits 9 to 5, 0.57 to 0.59 fF for the smaller groups |
| bottom-plate net to vss and substrate | 0.41 to 0.50 fF a unit for bits 9 to 5 (247 fF for bit 9), 1.0 for bit 4, 0.36 to 0.91 for the groups of 10 units or fewer, 474 fF in all |
| coupling to the grounded shift net | 57 fF from bit 9, 7.9 fF from bit 7, 4.6 fF from bit 5, 1.2 fF from the offset units (2026-12-23) |

The wiring from the buses to the drivers and the sampler, and from the top plate to the comparator, is an estimate in spice/chramp_core.spice until those blocks are drawn, split into each bus's part to vss and its coupling to the neighbouring bottom-plate buses. The trim of cap_cmim to vss that brings the nets to one ratio to their weights sits there too.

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
| model/ | chramp_model.sv (real-number model around rtl/sar_ctrl.sv), model_bench.sv (DC inputs, transitions, interleaved self-test, sine) |
| selftest/ | the estimator (estimator.py), histogram files (histogram.py) and the command (estimate.py) |
| flow/ | synth.ys (Yosys onto the kit's standard cells), config.mk, constraint.sdc, corner_slack.tcl and run.py (the kit's OpenROAD flow) |
| benches/ | ngspice decks and their scripts, the splice and run of decks in command benches (decks.py), the model's parameter runs (params.py, param_*.sp), the command benches convert, linearity, selftest_bench, sndr and logic, the logic's testbenches, the crossings' configuration and command, the datasheet's plots |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest, cases/, fixtures/, faults/ |
| layout/ | cdac.tcl (Magic script of the unit array), plot.py (its picture) |
| doc/ | datasheet, design review, design notes, crossings, plots |

## Use

The project needs the kit under $PDK_ROOT (ihp-sg13g2), ngspice 45 with its d_cosim code model, xschem, Icarus Verilog, Verilator with a C++ compiler (the model's image), Yosys, OpenROAD-flow-scripts under $FLOW_HOME, Magic and netgen, Python 3 with pytest and numpy, and `signoff`, the sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

- `make run` is the main job, and takes about 6 minutes on one core. It builds the netlists, the logic's Icarus image, the model, the gate netlist and the unit array. The convert bench then converts the four DC test inputs twice each with the whole circuit at typical, makes the model's parameter runs at that corner and converts the same inputs with the model. A line is printed as each of these stages starts. The logs stay in build/signoff/run, and the closing table gives each input with its transistor codes, the model's codes (from model_dc.log) and the designed code, followed by the figures. It fails when a row of the convert bench fails, when the run left no codes, and when the model's codes are missing, garbled or at other inputs.
- `make test` is the test command: it builds everything from source, runs `signoff run` on every configuration in signoff/, prints signoff/pending, and runs pytest. `.ci/run` installs what it uses and calls it.
- `make layout` draws the unit array, and `make layout-png` renews its picture through KLayout.
- `make crossings` runs the decision, shift, ramp_block and convert benches at the crossings of the ranges (benches/crossings.toml) outside CI and writes doc/crossings.rst.
- `make flow` runs sar_ctrl through the kit's OpenROAD flow in build/flow and prints the detailed-route violations and the worst slack at the slow and fast corners.
- `make selftest-cases` runs the self-test's model cases at the corner CORNER (typical by default, `make selftest-cases CORNER=ss_cold` for another): shifts of 10.05 and 9.95 LSB, 3 sigma of comparator offset each way and a shift that drifts by 0.2 LSB over the range. Each case runs the self-test with the model's noise on and off, and the bench prints the estimator's error for each.
- `make plots` renews the datasheet's plots in doc/ from the logs of the linearity, ramp and selftest benches of a `make test` run under build/signoff (matplotlib, installed with pip, outside CI).
- `make ramp-pair` is the whole-circuit ramp pair, outside CI. It runs the converter on its own ramp through a restart and eight conversions, once with shift_en low and once high, at reltol 1e-5, and prints the largest difference between the two runs' sampled ramp voltages.

## Self-test on a chip

Hold ramp_en high, run ramp_clk with a high time of 3 us and a period of (23 + P/Q) us (Q odd, P coprime to Q), toggle shift_en once a ramp while ramp_clk is high and at least 0.25 us before it falls, and sort the codes of each ramp by its shift_en into two histograms of exactly Q ramps each, after discarding the first ramp. doc/datasheet.rst gives the procedure. Each histogram is a file with one line `code count` for every code 0 to 1023, with `#` comments allowed, and the shift_en-low histogram comes first:

    python3 -m selftest.estimate OFF.txt ON.txt --ramps Q --period 23+P/Q

For example, `python3 -m selftest.estimate tests/cases/selftest_off.txt tests/cases/selftest_on.txt --ramps 1939 --period 23+611/1939` reads the pair that the estimator's tests write from a synthetic converter. The command prints the shift in LSB, the largest |INL| and |DNL| with the per-code method of *BIST and Production Testing of ADCs Using Imprecise Stimulus* (section 4) beside them, the samples per code, the fit's residual and the staircase found, and then INL and DNL of every code (`--out TABLE` writes that table to a file). INL is endpoint-fitted through transitions 1 and 1023. With `--period` a total that is not exactly Q periods of conversions is refused, and empty, truncated or mismatched histograms are refused with status 1 and a message. On the synthetic converter of the tests, at 32 samples per code, 0.18 LSB rms of noise and a restore memory of 0.055 under sar_ctrl's restore rules, the estimated INL is 0.31 LSB from the true one at worst over the codes on average over 30 seeds (seeds 1 to 30), and 0.40 LSB in the worst seed (a script outside the project on the tests' own histogram generator, 2026-12-23).
