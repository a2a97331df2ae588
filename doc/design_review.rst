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
     - The case holds. Attempt 1 grounded the bootstrap plate only after the boosted gate had fallen. Attempt 2 ordered the turn-off (gate released, gate low, top plate recharged, bottom plate grounded last) and attempt 3 gave Ms its own early pull-down, which added stress and was reverted. The stress fixes then slowed the gate's fall again. What remains is carried into the model and fitted by the estimator.
     - track_charge bench (no row), which now runs the sampler with the array, the drivers and the comparator's inputs and splits the charge by path, and the ramp bench (row ramp_phase, pending with its three attempts). Its figures at each corner stand in signoff/pending (bootstrap_charge) and in the README. The model and estimator parts are not yet covered.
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
   * - D1
     - At the ramp's rest level the shifted run's code clamps at 0, so its restore left 10 units on VREF that the other run did not, and its ramps started 0.3 to 0.6 LSB high.
     - serious
     - Both runs restore max(min(D + 10 shift_en, 1023), 10).
     - rtl/sar_ctrl.sv; tests/cases/logic_cosim.sp (run by hand, not in CI) checks the restore of codes 5 and 0 at 10. The ramp pair (make ramp-pair, schematic, tt, 2026-12-22) gives the two runs within 0.2 uV at the first three samples after a restart, against 329 uV before. The logic bench's comparison of the restored states for inputs from 0 to 20 LSB is not yet covered.
   * - D2
     - The restore is one code off unless the shift is exactly 10 code widths, so the shifted ramp drifts from the other.
     - serious
     - The model runs both runs with the RTL's own restore, and a case with a shift of 10.05 LSB must hold selftest.
     - Not yet covered (pending model). The ramp pair after the D1 fix shows the shifted run 26 to 31 uV lower from the fourth sample on, the size of one unit's residue.
   * - D3
     - CI time with mismatch, extraction and the model.
     - serious
     - The supply bench runs under 8 CPU-minutes. The layout fault is caught by lvs, which reruns no simulation.
     - The README records each bench's CPU time and the whole run's. The model's parameter runs are not yet built.
   * - D4
     - Histograms miss phases at 32 samples per code.
     - moderate
     - Each histogram holds exactly one whole cycle of q ramps, q odd, with a ramp period of (23 + p/q) us.
     - Not yet covered (pending selftest).
   * - D5
     - A layout patch cannot stand for the circuit fault that must move a model figure, and one MSB unit moved stays inside LVS's 1 % tolerance.
     - moderate
     - The layout slip moves a unit of a group of 64 units or fewer. The model fault is a schematic slip.
     - Layout fault unit_on_neighbour_bus in signoff/cdac.toml, a unit of bit 4 on the bit-5 line, caught by lvs (16 against 15 units, 32 against 33). The model fault is not yet covered (pending fault_model).
