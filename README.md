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

"CI" is the `signoff run` of `make test` on a clean clone of commit f317ce3 on 2026-12-23 (signoff/chramp.toml and signoff/cdac.toml), and "sim" is `signoff sim signoff/chramp.toml BENCH --corner CORNER` on 2026-12-22 or 23. The unit array is the extracted layout in every run; the other blocks are schematics. Worst corner first where a row runs at several, and rows with samples run 5 fixed-seed mismatch samples.

| figure (row) | limit | corner | result | run | source |
|---|---|---|---|---|---|
| convert.abs_err_lsb (conversion_tt) | at most 4 LSB | tt | 1 LSB | CI | schematic, extracted array |
| convert.abs_err_lsb (conversion, conversion_corners) | at most 4 LSB | ss_cold, tt, ff_hot, 5 samples each | 4, 2, 2 LSB | CI | schematic, extracted array |
| convert.inner_err_lsb (dc_linearity, dc_linearity_corners) | at most 2 LSB | ss_cold, tt, ff_hot, 5 samples each | 2.0, 1.0, 0.67 LSB | CI | schematic, extracted array |
| convert.offset_mv (no row) | none | tt, ss_cold, ff_hot, 5 samples each | -0.43 to +1.64 mV, nominal -0.13 to +0.03 mV | CI | schematic, extracted array |
| decision.time_ns (decision_time) | at most 5 ns | ss_cold at 0 C, 105 C | 2.88 ns, 2.79 ns | CI | schematic, extracted array as load |
| shift.spread_lsb (shift_spread) | at most 0.2 LSB | ff_hot, ss_cold, tt | 0.0009, 0.0002, 0.0001 LSB | CI | schematic, extracted array |
| shift.mean_lsb (project row shift_mean) | 9.5 to 10.5 LSB | ss_cold, ff_hot, tt | 10.03, 10.02, 10.00 LSB | CI | schematic, extracted array |
| supply.idd_ua (supply_current) | at most 250 uA | tt | 91.1 uA (VREF 40.4 uA) | CI | schematic, extracted array, logic as standard cells |
| ramp.floor_mv (project row ramp_floor) | at most 0.5 mV | ss_cold, tt, ff_hot | -0.15, -0.24, -0.33 mV | CI | schematic, extracted array |
| ramp.top_v (project row ramp_top) | at least 0.83 V | ss_cold, tt, ff_hot | 0.865, 0.991, 1.093 V | CI | schematic, extracted array |
| ramp.phase_diff_lsb (project row ramp_phase) | at most 0.1 LSB | tt, ff_hot, ss_cold | 5.0, 2.5, 2.4 LSB, not met | CI | schematic, extracted array |
| stress.max_v (project row stress) | at most 1.65 V | ff_hot | 1.660 V, not met (stress.bulk_v 2.51 V, no row) | CI | schematic, extracted array |
| weights.dnl_lsb (array_dnl, array_dnl_corners) | at most 0.6 LSB | tt; ss_cold and ff_hot, 5 samples each | 0.19 LSB; 0.20 LSB | CI, signoff/cdac.toml | extracted array |
| ramp_pair.max_diff_uv (no row) | none | tt | 0.2 uV at the first three samples, 26 to 31 uV later | sim, ramp_pair, 2026-12-22 | schematic, schematic array |
| track_charge.charge_fc (no row) | none | ss_cold, ff_hot, tt | 89.5, 68.4, 42.2 fC worst of 0.1, 0.4, 0.7 V | sim, track_charge, 2026-12-23 | schematic, extracted array |

The cdac configuration ends SIGNOFF PASS: zero DRC errors, an LVS match, array_dnl and the layout fault caught by lvs. The chramp configuration ends SIGNOFF OPEN: the rows of the model, the estimator, the logic's bench and its flow are not built, and ramp_phase and stress are not met. Each stands in signoff/pending with its reason, and CI prints that list after `signoff run`. The crossings of the ranges (`make crossings`) are recorded in doc/crossings.rst.

CPU time of one run on one thread (sim, 2026-12-22 and 23): convert about 220 s, decision 60 s for each temperature, shift 130 s, ramp 330 s, supply 383 s, stress 33 s, track_charge 70 s, offset 75 s, weights 5 s, ramp_block 3 s, and the ramp pair 1317 s (two runs side by side). The array takes 0.5 s to draw, 1.4 s to extract, 7 to 14 s for DRC and 1 s for LVS. The whole of CI on a clean clone took 20.3 minutes of wall time and 118 minutes of CPU time on 8 cores on 2026-12-23, most of it the 18 convert runs of the conversion rows and their mismatch samples.

## Unit array

![unit array](doc/cdac_layout.png)

The array is drawn by layout/cdac.tcl (`make layout` writes build/layout/cdac.gds). Its 1042 units of cap_cmim 2 x 2 um stand on a pitch of 4.0 by 4.3 um in 33 columns and 32 rows, inside a ring of 134 dummy units whose plates are both on vss. The block is 143 by 160 um. Every group is placed point-symmetrically about the array centre, and the single units of bit 0 and the termination sit beside the centre. Whole columns hold bits 9, 8 and 6, the seven middle columns hold the smaller groups, and the edge columns hold the large groups in proportion to their weights, so that the units beside the ring (which couple less to the top plate) are shared in proportion too. The shift units sit in the centre column, where the only line beside theirs is the offset group's. Each unit's plate drops through a via stack to a stub on Metal3 and its group's line on Metal2 in its column. The lines join one bus per group on Metal3 below the array, where the ports are, and a vss frame on Metal4 under the dummy ring lies between the top plate and the buses. The top plate is a TopMetal1 mesh over the array. No shield lies under the active units, because each bottom-plate net's capacitance to fixed nodes reaches the self-test ramp at every track (see the design notes).

Figures of the extraction (capacitance only, `signoff extract`, 2026-12-22):

| figure | value |
|---|---|
| vtop to vss and substrate | 80 fF, 1.2 % of C_I |
| top plate to a unit's own plate besides the MIM | 0.567 to 0.569 fF for bits 9 to 5, 0.57 to 0.59 fF for the smaller groups |
| bottom-plate net to vss and substrate | 0.41 to 0.50 fF a unit for bits 9 to 5 (247 fF for bit 9), 1.0 for bit 4, 0.36 to 0.91 for the groups of 10 units or fewer, 474 fF in all |
| largest coupling of a switched net to the grounded shift net | 5.7 fF (bit 5); the offset group's 29 fF moves with VREF alone |

The wiring from the buses to the drivers and the sampler, and from the top plate to the comparator, is an estimate in spice/chramp_core.spice until those blocks are drawn.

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
| benches/ | ngspice decks, the figure, weights and stress scripts, the ramp pair's command, the crossings' configuration and command |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest, cases/, fixtures/, faults/ |
| layout/ | cdac.tcl (Magic script of the unit array), plot.py (its picture) |
| doc/ | design review, design notes, picture of the array |

## Use

The project needs the kit under $PDK_ROOT (ihp-sg13g2), ngspice 45 with its d_cosim code model, xschem, Icarus Verilog, Yosys, Python 3 with pytest, and `signoff`, the sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

- `make run` is the main job: it builds the netlists, the logic's Icarus image and its gate netlist, converts the DC test inputs with the whole circuit at typical, and prints a table of each input with its codes and the designed code, followed by the figures. `signoff sim` also judges model_agreement, whose model is not built yet, so its status is printed but not taken; the table fails when the run left no codes or a garbled log.
- `make test` is the test command: it builds everything from source, runs `signoff run` on every configuration in signoff/, prints signoff/pending, and runs pytest. `.ci/run` installs what it uses and calls it.
- `make layout` draws the unit array, and `make layout-png` renews its picture through KLayout.
- `make crossings` runs the decision, shift, ramp_block and convert benches at the crossings of the ranges (benches/crossings.toml) outside CI and writes doc/crossings.rst.
- `make ramp-pair` is the whole-circuit ramp pair, outside CI. It runs the converter on its own ramp through a restart and eight conversions, once with shift_en low and once high, at reltol 1e-5, and prints the largest difference between the two runs' sampled ramp voltages.
