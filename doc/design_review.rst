Design review
=============

The plan was reviewed by reading and hand calculation before any design work, a second reading of the plan added cases C1 to C4, and a reading of the revised plan against the built circuit added findings D1 to D5. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Rows marked "not yet covered" have no test in the project yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Run-dependent charge on the bottom-plate nets: in the shifted run the ramp charged the excess net capacitance to VREF, and an overlap of input switches and drivers added charge of opposite sign.
     - serious
     - After the last decision the array is restored (shift units to ground, binary units to max(min(D + 10 shift_en, 1023), 10)). The input switches open at c4 falling and the drivers take their levels at c5 rising.
     - Restore and drive timing in rtl/sar_ctrl.sv, run in the convert bench in CI and in tests/cases/logic_cosim.sp by hand (not in CI). The ramp pair (make ramp-pair, schematic, tt, 2026-12-22) shows the two runs' samples 0.29 to 0.33 mV apart after the first conversion, a finding still open in doc/design_notes.rst. The logic bench and selftest are not yet covered.
   * - R2
     - The shift's constancy had no budget beyond the top-plate spread.
     - serious
     - The shift bench prints the mean shift beside the spread.
     - shift bench: rows shift_spread and shift_mean (project row, 10 +/- 0.5 LSB). The model case with a drifting shift is not yet covered.
   * - R3
     - A passive VCM coupled the restart step into the ramp.
     - serious
     - VCM from an rppd divider of 11.8 kOhm a leg with 50 pF of cap_cmim.
     - dacdrv schematic and the ramp bench through a restart at two phases (rows ramp_floor, ramp_top and ramp_phase; ramp_phase is pending).
   * - R4
     - The self-test needed the input pin open.
     - serious
     - Two series vin switches on their own bootstrap, off in self-test with the midpoint clamped to ground; the ramp reaches vs through its own bootstrapped switch.
     - sampler schematic; the convert, shift and ramp benches keep the 1 kOhm source attached. The ramp bench prints vin_leak_lsb (no row).
   * - R5
     - Samples at the ramp's reset edge landed in used codes.
     - serious
     - sar_ctrl starts the reset at c4 falling and ramp_clk's fall ends it asynchronously; the reset switch is about 95 Ohm (tau 2.9 ns at ss_cold with the array).
     - ramp_block bench (reset_tau_ns, run by hand, no row) and tests/cases/logic_cosim.sp (run by hand, not in CI). The logic bench assertion is not yet covered.
   * - R6
     - Ramp rest level against the first transition.
     - moderate
     - 8 offset units (code 1 at 7.0 mV); rest level at most 0.5 mV.
     - Ramp bench, row ramp_floor: -0.33 to -0.15 mV at the release over tt, ss_cold and ff_hot in the CI run of 2026-12-22 (schematic). The model at +/- 3 sigma offset is not yet covered.
   * - R7
     - Over-range stress on the boosted gate and the top plate.
     - moderate
     - Cascoded gate pull-downs in the sampler, with the cascode wide and the pull-down narrow so that the cascode's drain never outruns the boosted gate, and loaded delay nodes so that the long-channel inverters' edges do not overshoot.
     - Stress bench (benches/stress.sp with benches/stress.py, project row stress at ff_hot): full scale, 50 mV over range and the ramp's peak at VDD - 0.1 V in self-test, largest |Vgs|, |Vgd|, |Vds| of every MOS and voltage across every cap_cmim of the sampler, drivers, plate switches and array. See signoff/pending for its figure. The gate-to-bulk voltage of the boosted switches is printed apart as bulk_v.
   * - R8
     - Noise and samples per code against the estimator row.
     - moderate
     - Comparator noise budget of 120 uV.
     - Not yet covered (pending sndr_bench, estimator).
   * - R9
     - Dead parts passing rows.
     - moderate
     - shift.mean_lsb row; every figure script fails on missing data.
     - Planted fault shift_driver_grounded must fail shift_mean; tests/test_figures.py. The ramp-mirror-open case is not yet covered.
   * - R10
     - CPU time of the first budgets.
     - moderate
     - The ramp pair is a make target; convert runs 8 conversions.
     - CPU times recorded in the README.
   * - R11
     - DC inputs on transitions and floating-point reference codes.
     - minor
     - Gain of 1032/1024; reference codes in integers.
     - benches/figures.py and tests/test_figures.py.
   * - C1
     - The ramp's charge into VCM puts a kink of about 1 LSB in the first 60 codes.
     - serious
     - While ramp_en is high, VCM gets parallel legs of about 2.2 kOhm each, so about 1.9 kOhm a leg.
     - Ramp pair (make ramp-pair, no row). In its run (schematic, tt, 2026-12-22) VCM sits 0.08 mV above its rest level at the first sample after a restart and 0.63 to 0.65 mV at the later ones, against the 3 to 4 mV of the plan, so the step that reaches the ramp is about 0.14 mV (0.2 LSB). The model's VCM impedance is not yet covered (pending model).
   * - C2
     - The bootstrap charge taken at each track breaks the interleaved ramps into a sawtooth.
     - serious
     - The case holds. The track_charge bench (schematic, tt, 2026-12-22) gave 4.9 fC at 0.1 V, 13.0 fC at 0.4 V and 20.2 fC at 0.7 V a track, up to 1.3 LSB of the 20 pF ramp a sample. Grounding the bootstrap plate only after the boosted gate has fallen cut this to 0.9, 3.9 and 8.5 fC. The ramp bench still shows a loss of about 12 fC a track (see ramp_phase). The rest is to be carried into the model and fitted in the estimator.
     - track_charge bench (no row) and the ramp bench (row ramp_phase, pending). The model and estimator parts are not yet covered (pending bootstrap_charge).
   * - C3
     - A slope change of 0.01 % between the two runs gives 1.3 LSB of INL error.
     - serious
     - Interleave the two runs by toggling shift_en at every ramp reset.
     - Not yet covered. The rule stands in signoff/pending (interleaved_runs) with the selftest bench, model and estimator that will carry it.
   * - C4
     - Leakage from vs into a live vin pin changes the ramp between the runs.
     - serious
     - Two vin switches in series with the midpoint clamped to ground in self-test.
     - Ramp bench. It runs with vin at 0.8 V and at 0 V and prints the largest sample difference, vin_leak_lsb, which was 0.0005 LSB at tt, 0.0003 LSB at ss_cold and 0.0023 LSB at ff_hot in the CI run of 2026-12-22 (schematic).
