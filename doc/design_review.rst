Design review
=============

The plan was reviewed by reading and hand calculation before any design work, a second reading of the plan added cases C1 to C4, a reading of the revised plan against the built circuit added findings D1 to D5, and a reading of the plan revised for the built self-test added findings E1 to E8, and a reading of the plan revised for the restore's memory added findings F1 to F5. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Rows marked "not yet covered" have no test in the project yet and stand in signoff/pending.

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
     - Restore and drive timing in rtl/sar_ctrl.sv. The logic bench (benches/logic.py, row logic_bench, in CI) checks the restored state at every c0 rising edge, for shift_en low and high and for codes 0 to 20 and 1013 to 1023, on the RTL and on the gate netlist, and the planted slip restore_without_floor fails it (42 failures). The model carries each bottom-plate net's capacitance to fixed nodes from the parameter runs into both runs, and the selftest row shows the residue: the nets are now trimmed to one ratio (row E1), and selftest_error stands in signoff/pending. The ramp pair (make ramp-pair, schematic, tt, 2026-12-22) is recorded in doc/design_notes.rst.
   * - R2
     - The shift's constancy had no budget beyond the top-plate spread.
     - serious
     - The shift bench prints the mean shift beside the spread.
     - shift bench: rows shift_spread and shift_mean (project row, 10 +/- 0.5 LSB). The model case with the shift drifting by 0.2 LSB over the range is run by make selftest-cases on the built array at every corner and fails as it must (2.65 to 2.83 LSB, sim, commit f3a6df1, 2026-12-24, recorded in the README).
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
     - ramp_block bench (reset_tau_ns, no row) and the parameter runs (reset_tau 1.6 ns at tt). The logic bench asserts that the ramp reset starts only at c4 falling while the synchronised ramp_clk is high, ends within 1 ns of ramp_clk falling, and never overlaps the start of a track (row logic_bench, in CI). The model releases the ramp with the RTL's own ramp_rst.
   * - R6
     - Ramp rest level against the first transition.
     - moderate
     - 8 offset units (code 1 at 7.0 mV); rest level at most 0.5 mV.
     - Ramp bench, row ramp_floor. The model at +/- 3 sigma of comparator offset (1 mV taken as sigma, above the 0.69 mV of the offset bench at ff_hot) is run by make selftest-cases on the built array at every corner (sim, commit f3a6df1, 2026-12-24, README): both hold 0.5 LSB at tt and ss_cold with noise on and off (0.257 to 0.422 LSB), and with noise on at ff_hot they miss (0.501 and 0.562 LSB); they stand in signoff/pending under selftest_cases.
   * - R7
     - Over-range stress on the boosted gate and the top plate.
     - moderate
     - Cascoded gate pull-downs in the sampler, with the cascode wide and the pull-down narrow so that the cascode's drain never outruns the boosted gate, and loaded delay nodes so that the long-channel inverters' edges do not overshoot.
     - Stress bench (benches/stress.sp with benches/stress.py, project row stress at ff_hot): full scale, 50 mV over range and the ramp's peak at VDD - 0.1 V in self-test, largest |Vgs|, |Vgd|, |Vds| of every MOS and voltage across every cap_cmim of the sampler, drivers, plate switches and array. See signoff/pending for its figure. The gate-to-bulk voltage of the boosted switches is printed apart as bulk_v.
   * - R8
     - Noise and samples per code against the estimator row.
     - moderate
     - Comparator noise budget of 120 uV.
     - The comparator's noise is estimated from .noise in the parameter runs of the selftest and sndr benches (135 uV at tt, 175 uV at ff_hot, over the 120 uV budget, pending comparator_noise), and the model's selftest runs at every corner in CI with it and the sampled plates' kT/C, at about 32 samples per code (q set at each corner). 64 samples per code is not run.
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
     - The model holds VCM's resistance and decoupling in both modes from the parameter runs (5.8 kOhm and 0.93 kOhm with 50.6 pF at tt), with the top plate, the reference plate and the array's charge exchange on VCM at every track. In the ramp pair (make ramp-pair, schematic, tt, 2026-12-22) VCM sat 0.63 to 0.65 mV above its rest level at the later samples.
   * - C2
     - The bootstrap charge taken at each track breaks the interleaved ramps into a sawtooth.
     - serious
     - The case holds. Attempt 1 grounded the bootstrap plate only after the boosted gate had fallen. Attempt 2 ordered the turn-off (gate released, gate low, top plate recharged, bottom plate grounded last) and attempt 3 gave Ms its own early pull-down, which added stress and was reverted. The stress fixes then slowed the gate's fall again. What remains is carried into the model and fitted by the estimator.
     - The track group of the parameter runs measures the charge each self-test track takes from the ramp besides the array's exchange, against vs (17 to 39 fC at tt, up to 68 fC at ff_hot), the model takes it from the ramp at every track, and the estimator fits it as a staircase with its phase and a step linear in the ramp's level (tests/test_estimator.py, cases up to the slow corner's 90 fC). The ramp bench's row ramp_phase stays pending with its three attempts.
   * - C3
     - A slope change of 0.01 % between the two runs gives 1.3 LSB of INL error.
     - serious
     - Interleave the two runs by toggling shift_en at every ramp reset.
     - The model's selftest interleaves the runs (shift_en toggled while ramp_clk is high, once a ramp) and drifts the ramp's slope by 0.01 % from the first ramp to the last, in the selftest bench at every corner in CI. The estimator's tests run interleaved histograms.
   * - C4
     - Leakage from vs into a live vin pin changes the ramp between the runs.
     - serious
     - Two vin switches in series with the midpoint clamped to ground in self-test.
     - Ramp bench. It runs with vin at 0.8 V and at 0 V and prints the largest sample difference, vin_leak_lsb, which was 0.0005 LSB at tt, 0.0003 LSB at ss_cold and 0.0023 LSB at ff_hot in the CI run of 2026-12-22 (schematic).
   * - D1
     - At the ramp's rest level the shifted run's code clamps at 0, so its restore left 10 units on VREF that the other run did not, and its ramps started 0.3 to 0.6 LSB high.
     - serious
     - Both runs restore max(min(D + 10 shift_en, 1023), 10).
     - rtl/sar_ctrl.sv. The logic bench compares the restored states with shift_en low and high for codes 0 to 20 (row logic_bench, in CI). The ramp pair (make ramp-pair, schematic, tt, 2026-12-22) gives the two runs within 0.2 uV at the first three samples after a restart, against 329 uV before. The floor leaves one step at the first track after a release, which the restore to ground after a sample in reset now removes (row E3).
   * - D2
     - The restore is one code off unless the shift is exactly 10 code widths, so the shifted ramp drifts from the other.
     - serious
     - The model runs both runs with the RTL's own restore, and a case with a shift of 10.05 LSB must hold selftest.
     - The model runs both runs with the RTL's own restore and the parameter runs' charge exchange. The case with a shift of 10.05 LSB is run by make selftest-cases on the built array at every corner (sim, commit f3a6df1, 2026-12-24, README) and misses 0.5 LSB only at tt with noise off (0.574 LSB; 0.302 to 0.366 LSB elsewhere); the decided restore or a trimmed shift weight is not built. The parameter runs first read the shift group's weight 3.4 % low, because its driver shared the probe's current (design notes).
   * - D3
     - CI time with mismatch, extraction and the model.
     - serious
     - The supply bench runs under 8 CPU-minutes. The layout fault is caught by lvs, which reruns no simulation.
     - The model and its parameter runs are made only where a row reads them: on the nominal convert run of each corner (model_agreement), in the linearity, selftest and sndr benches. The README records each bench's CPU time and the whole run's.
   * - D4
     - Histograms miss phases at 32 samples per code.
     - moderate
     - Each histogram holds exactly one whole cycle of q ramps, q odd, with a ramp period of (23 + p/q) us.
     - The selftest bench sets q odd for about 32 samples per code at each corner, p coprime to q, and each histogram holds exactly q ramps after a discarded first period (benches/selftest_bench.py, model/model_bench.sv).
   * - D5
     - A layout patch cannot stand for the circuit fault that must move a model figure, and one MSB unit moved stays inside LVS's 1 % tolerance.
     - moderate
     - The layout slip moves a unit of a group of 64 units or fewer. The model fault is a schematic slip.
     - Layout fault unit_on_neighbour_bus in signoff/cdac.toml, a unit of bit 4 on the bit-5 line, caught by lvs (16 against 15 units, 32 against 33). The circuit fault drivers_crossed (the drivers of bits 5 and 6 on each other's nets in the dacdrv schematic) reaches the model through the parameter runs, which read the charge that each level bit moves through its own driver, and moves linearity.dnl_lsb to 32 LSB at tt: it is caught by dnl. In a run of the convert bench on the same slip (tt, 2026-12-23), model_diff_lsb was 32 LSB before the model took its weights through the drivers.
   * - E1
     - Coupling from a bottom-plate net to a node that floats in the hold is not free: coupling to the ramp node counts in full and coupling to vs in series with vs's own capacitance, and the shift net is at ground at every track.
     - serious
     - No shield tied to vs. The shift units' line runs beside bit 9's alone and its bus lies beside bit 9's, the small groups' buses are short and run between large ones, and the bus loads of the core are split into their parts to vss and to other bottom-plate buses.
     - The track_charge bench restores single-bit codes with vs floating in the hold and the ramp on its own 20 pF, and prints pattern_ff (project row track_pattern) with the model's figure beside it. The extraction of the drawn array gives 1.2 fF from the offset units' net to the shift net, against 29 fF before the shift units moved.
   * - E2
     - A shield tied to vs couples vs into the top plate in normal conversion and adds the same weight to every bit.
     - serious
     - No shield tied to vs; the only shield is the vss frame under the dummy ring.
     - Rows array_dnl (weights bench on the extracted array) and dnl and inl (linearity on the extracted array's weights through the drivers).
   * - E3
     - The offset units on VREF lift the first track after a release, and the floor of 10 lifts the second track whenever the first live sample lies below 18 LSB.
     - serious
     - After a sample taken in the ramp's reset, sar_ctrl restores the binary and offset units to ground. The second-track lift is the same in both runs, the model carries it through the RTL's own restore, and the estimator fits it as one known shape.
     - Logic bench (row logic_bench): releases between tracks, during a track, and 40 and 2 ns before and 2 ns after a sampling instant, each with shift_en low and high, on the RTL and the gate netlist. Estimator tests with the lift present and absent (tests/test_estimator.py).
   * - E4
     - The trim's load was not budgeted: a large ratio r needs about 2 pF of trim, which costs the ramp its reach at ss_cold and bits 5 and 4 their settling.
     - serious
     - The small groups' buses are cut first. Every net is then trimmed to 1.34 fF a unit at tt, the top plate's share included, with 0.36 pF of cap_cmim on bits 9 to 5, 3 and 2.
     - Rows ramp_top (ramp bench at ss_cold with the trim in the core) and dac_settling (settling bench at ss_cold with the drivers, the array, the bus loads and the trim).
   * - E5
     - A clamp at 1.0 V bends the top codes at ff_hot.
     - serious
     - The ramp's peak is clamped by a PMOS follower from a diode-biased gate at 1.125 V at ff_hot.
     - Ramp bench: rows ramp_peak (1.10 to 1.15 V at ff_hot) and ramp_clamp_current (at most 0.00125 uA at 0.81 V, every corner).
   * - E6
     - A harmonic near step/shift cancels in the shift equations, so more than four harmonics can make the fit singular.
     - moderate
     - The estimator fits exactly four harmonics, each with an amplitude linear in the level.
     - tests/test_estimator.py: the ramp's step of each corner (55, 60.6 and 67 LSB), a converter with an INL at the step's period, and six harmonics on a ramp rising six shifts a conversion, which must go singular.
   * - E7
     - Gate to bulk of a conducting boosted switch reaches 2.5 V, and a clamp referred to a threshold sits higher at 0 C, where the ramp rests at its clamp with ramp_clk held low.
     - moderate
     - The stress rule holds the oxide (gate to source and drain, and gate to bulk only where no channel is formed) and drain to source, and the stress bench also runs at 0 C with ramp_clk held low.
     - Stress bench at ff_hot at 105 C and 0 C (row stress): 1.616 V at 0 C and 1.580 V at 105 C (sim, 2026-12-23).
   * - E8
     - The flag of a sample taken in reset must come from ramp_rst, which ends asynchronously.
     - moderate
     - Replaced by the fix of F4: the flag taken from the synchronised ramp_clk marked live samples up to about 94 ns after a release as taken in reset.
     - As F4.
   * - F1
     - The error budget did not add up: with an ideal restore and noise off the model gave 0.22 to 0.25 LSB, and the comparator's 135 to 175 uV of input noise cost about 0.2 LSB more.
     - serious
     - The project row quiet_error holds the estimator's error with the comparator's and the plates' noise off at 0.25 LSB. The comparator is to come within the plan's 120 uV.
     - The selftest bench runs the noisy and the quiet self-test side by side at every corner and prints selftest.quiet_err_lsb (project row quiet_error, in CI). The comparator's noise is the parameter runs' estimate from .noise; see comparator_noise and quiet_error in signoff/pending.
   * - F2
     - A figure of the samples against one smooth function of the release phase holds the per-track loss's staircase, which the estimator fits, and ramp_phase has the same confusion.
     - serious
     - The samples are judged against the estimator's own shapes, fitted to the model's samples in time. ramp_phase is split into the staircase and what is left before anything is mended against it.
     - The selftest bench prints selftest.shape_rms_lsb, shape_bin_lsb (the largest mean over 20 bins of release phase) and shape_near_lsb at every corner (no row reads them). The ramp bench prints ramp.phase_stair_lsb and ramp.phase_rest_lsb beside phase_diff_lsb (row ramp_phase, pending).
   * - F3
     - No restore brings the floor's lift to 0.1 LSB, because the top plate's share alone holds the restore's weight a above 0.012.
     - serious
     - The lift stays, as a shape that the estimator knows exactly and fits by its weight.
     - The selftest bench prints the fitted weight (selftest.lift) beside the model's a (selftest.model_lift) at every corner. No row holds a at the plan's bound of 0.06: not yet covered.
   * - F4
     - The reset flag came from the synchronised ramp_clk, so live samples up to about 94 ns after a release were restored to ground, and the estimator's first-track shapes were not sar_ctrl's. The rest level was assumed at -8 codes, which 3 mV of offset moves by about 4 codes.
     - serious
     - sar_ctrl samples ramp_rst itself at the sampling instant into a flop of its own and resolves it one cycle later. The estimator takes the rest level from the lower run's first crossings and searches the release over 0.15 of a period, around that guess and around the phase at which both runs' codes thin out at the lift's jump, and keeps the better fit; the staircase's phase is searched over the whole period in every pass (design notes, attempt 7).
     - Logic bench (row logic_bench): releases 100, 60, 40, 20 and 2 ns before a sampling instant, at it, and 2 and 20 ns after it, shift_en low and high, on the RTL and the gate netlist. Model cases at 3 mV of offset each way (make selftest-cases) and the selftest bench's shape_near_lsb, the misfit of samples released less than 100 ns before a sampling instant. Estimator tests of sar_ctrl's restore rules with the rest 4 codes either way (tests/test_estimator.py), both listed misses, and a known-answer test of the gap's phase.
   * - F5
     - The shifted run restores D + 10 units but its shift is 10 + e units, so it loses a e more per track than the other run, a drift that cannot be told from INL.
     - serious
     - The estimator subtracts the known drift, taking e from its fitted shift, which is solved so that the fit reads it back, and a from its fitted weight. It never fits the drift freely.
     - Estimator tests with shifts of 10.05 and 9.95 units and the 0.2 LSB drift, which must still fail. Model cases at shifts of 10.05 and 9.95 LSB and the drifting shift at every corner (make selftest-cases CORNER=...). The selftest bench prints the fitted shift (selftest.shift_lsb) beside the array's own (selftest.array_shift_lsb).
   * - G1
     - Stress row read as whole operation, but its bench holds the comparator in reset, and firing, preamp inputs and XMv1's gate exceed 1.65 V. Ramp count said 61, not 32.
     - minor
     - Condition narrowed, excess stated, 32 written.
     - Not covered in operation.
   * - G2
     - Self-test estimate judged on one noise seed; seeds 1 to 5 reach 0.547 LSB at tt and 0.533 at ss_cold.
     - minor
     - Row selftest_seeds added; three attempts left out.
     - Open, in signoff/pending.
