Design notes
============

Design failures met while building the first circuit, each with its cause and fix. Figures come from schematic runs at the corner named.

Comparator preamp gain below 5
   With 17.5 kOhm loads the gain was 4.8 at ss_cold and 0 C. The input pair was in moderate inversion, where gm/Id falls when hot. Longer rppd loads (21.7 kOhm) and a pair of 32u/0.5u moved towards weak inversion give at least 6.0 at every corner run.

Comparator SR latch metastable at the operating point
   Both outputs sat at 0.65 V in the DC solution. The decision bench presets the latch with a 2 mV input before any measurement.

Ramp current off at ss_cold
   A quarter-width NMOS copy of the bias diode gave 1.08 uA at ss_cold, so the ramp topped at 0.75 V. The copy is now an exact 5 uA replica and the 4:1 ratio sits in identical PMOS units, which gives 1.26 uA and a top of 0.87 V at ss_cold.

Ramp current high at tt and ff_hot (open)
   The copy transistor's drain sits 0.2 V above the diode's, so the ramp current is 7 % high at tt and 13 % high at ff_hot. A cascode or replica that holds that drain at nbias is the fix; it stands in signoff/pending.

Top plate floating at the operating point
   The shift bench started in hold with the top-plate switch open, so the top plate had no DC path and gmin stepping failed. The bench now starts with the top plate on VCM.

Codes read as zero
   The convert deck compared levels with ">" in the ngspice control language, which redirects output to a file. It uses "gt".

First conversion after an input step low by 57 LSB at ss_cold
   In the CI run the first of each pair of conversions at ss_cold missed by up to 62 LSB, while the second was within 4 LSB. A debug run of the convert deck at ss_cold showed the cause. At the start of a track the bottom plates move from the last code to the new input, and the top plate takes that step (0.18 V for a 30 % step). The top-plate switch to VCM was a 1 um NMOS with a 2 um PMOS, and at 1.08 V and 0 C with VCM at 0.4 V only the NMOS conducts, with about 0.13 V of overdrive. It settled with a time constant near 100 ns, so 37 mV were left when sample fell. The top-plate switch is now 8 um with a 16 um PMOS, and the reference-plate switch is scaled with it (2.4 um and 4.8 um) so that both plates still get the same injection step.

Shifted run's ramp 0.3 mV high after its first conversion
   The ramp pair (`make ramp-pair`, schematic, tt, 2026-12-22) samples the ramp eight times after a restart, once with shift_en low and once high. Every sample after the first was 0.29 to 0.33 mV (0.37 to 0.42 LSB) higher in the shifted run. The first sample lies below code 0 in both runs, and the restore min(D + 10 shift_en, 1023) put 10 binary units on VREF in the shifted run but none in the other, so the next track drew 10 units' charge more from the ramp. Both runs now restore max(min(D + 10 shift_en, 1023), 10). The ramp pair run again (schematic, tt, 2026-12-22, 1317 s of CPU) gives the two runs within 0.2 uV at the first three samples. From the fourth sample on, the shifted run is 26 to 31 uV (0.035 to 0.04 LSB) lower and the difference stays constant. That is the size of one unit's residue reaching the ramp when the shifted run restores one code off, the case that the model must carry for a shift that is not exactly 10 code widths.

Ramp samples depend on the release phase (open)
   The ramp bench (schematic, 2026-12-22) releases the ramp at two phases 0.5 us apart and compares the samples at equal time since release. They differ by 0.34 LSB at tt, 0.36 LSB at ss_cold and 0.29 LSB at ff_hot, against the project row of 0.1 LSB. The difference is nearly constant along the ramp, which is the sawtooth that a fixed loss of about 12 fC from the ramp at every track produces. The loss does not come from the drivers, because it stays when the array keeps its samples.

   Attempt 1. At track-off the bootstrap pull-down Mb grounded the capacitor's bottom plate while the boosted gate was still high, so Ms dragged vs towards ground with the ramp switch still closed. Mb now has a series device on a copy of enb delayed by two long-channel inverters, so the plate is grounded only after the gate has fallen, and turn-on is unchanged. The track_charge bench (bottom plates held at the ramp level) fell from 4.9, 13.0 and 20.2 fC to 0.9, 3.9 and 8.5 fC at 0.1, 0.4 and 0.7 V. In the CI run of 2026-12-22 the ramp bench gave 0.20 LSB at ss_cold and 0.25 LSB at ff_hot, but 0.37 LSB at tt, up from 0.34. The charge that the ramp loses therefore also takes another path, which is not yet found. The row stands in signoff/pending.

Supply bench too slow for CI
   The supply bench ran 1240 to 1431 s of CPU at tt, most of CI's wall time. The kit's standard cells (278 cells of PSP transistors) cost about 18 times the analog core per simulated microsecond, and the bench simulated 4.2 us. It now releases reset before the first clock edge, starts the plates, the sampler's inner nodes and the SR latch from the levels that reset and a track leave, runs 2.41 us at reltol 1e-3 and averages from c6 of the first frame. Frame 1 alone draws 2 uA less, because its drivers step at c5 from the reset code, but a window of two whole frames that starts anywhere from c6 to c15 of frame 1 agrees with frames 2 and 3 within 0.05 uA. Hand-run decks at tt gave 88.29 uA at reltol 1e-3 against 89.02 uA at 1e-4 for the same frames. `signoff sim signoff/chramp.toml supply --corner tt` (schematic, 2026-12-22) gave 88.5 uA in 383 s of CPU. A largest step of 5 or 10 ns stopped with 'timestep too small' on ramp_rst, whose flop is held in reset while the clock runs, so the step stays at 2 ns. KLU failed the operating point on the PSP noise nodes and is not used.

Convert bench's operating point through the transient fallback
   The logic's outputs are low at the operating point, so the plate switches, the input switches and the drivers are all open. The top plate, the reference plate, every bottom-plate net, the sampler's inner nodes vs and vm, and the SR latch then have no DC path and settle only through leakage, and at some corners gmin stepping failed. The deck now starts each of them from a defined level with .ic (plates at VCM, bottom plates and vs at ground, the latch decided), as the reset and the first track leave them.

Edge units of the drawn array couple less to the top plate
   With whole bit-9 columns at the left and right edges of the array, bit 9 had 0.5599 fF a unit of extra top-plate coupling against 0.5650 fF inside, so it was 0.38 LSB light, a systematic DNL of about 0.25 LSB (weights bench, extracted, tt). A unit beside a dummy misses the lateral coupling from a neighbour's top plate. The edge columns now hold the large groups in proportion to their weights, as the rows next to the ring already did, and bits 9 to 4 agree within 0.0003 fF a unit.

LVS lost 1029 units of the drawn array
   The hole in the vss shield was cut after each unit's Via4 was painted, so erasing Metal4 took the via's Metal4 with it. The script now cuts the hole before it draws the unit.

Track charge bench counted only the ramp source
   The first track_charge bench held the bottom plates at the ramp level through 10 Ohm and integrated only the ramp source's current, so the charge that the plate sources gave went uncounted (3.9 fC from the ramp and 15.0 fC from the plates at 0.4 V, tt). The bench now runs the sampler with the array, the drivers and the comparator's inputs, restores the array to each level's own code, and splits the charge into the boosted gates' share during the track, the refill of vs after it floated, and the restore's unit.

Sampler island collapse drags vs
   At turn-off Mp stays on whenever vs is above about 0.5 V, because its gate can only reach VDD. The bootstrap capacitor's top plate, the boosted gate and the bottom plate then fall together while Ms is still on, and vs is pulled down by up to 0.4 V at the ramp's peak, which the ramp refills at the next track. Giving Ms its own early pull-down (attempt 3 of ramp_phase) cut the drag but added device stress and gate charge, and it was reverted. A fix needs Ms turned off first by a pull-down that is itself kept within 1.65 V.

Sampler pumped charge into vs
   In the first version of attempt 2, with the gate pull-down delayed, the NMOS Mx (gate on the boosted node) fed VDD through Mxp into vs, and the track gave -57 fC. Mx is now a PMOS on enb beside Mi, a transmission gate.

Gate pull-down cascode over 1.65 V
   When the gate pull-down fired, its cascode's source fell before the boosted gate, so Mgc saw 1.92 V from drain to source at the ramp's peak (stress bench, ff_hot). A 2 um cascode over a 0.3 um pull-down keeps it under 1.65 V. The slower gate fall costs track charge.

Delay-chain overshoot
   The long-channel inverters that delay the bootstrap plate's grounding let their input edges overshoot their outputs by about 0.45 V, so Mdp and Mdn saw about 1.8 V. A 25 fF cap_cmim on each delay node holds them under 1.65 V.

Drawn array's plate capacitance to fixed nodes
   The first drawing had a vss shield on Metal4 under every unit. Its extraction gave each bottom-plate net 2.0 to 3.3 fF a unit to ground, against the 0.6 fF estimated, and not in proportion to the weights (bit 4, with one unit at the edge of the array and a line down the whole column, had 3.3 fF a unit). At every self-test track that capacitance swings from the restored code to vs, so its part that is not in proportion to the weights takes a charge from the ramp that follows the previous code's bits. The ramp bench at tt with that array gave ramp.phase_diff_lsb of 3.3 LSB, against 0.39 LSB with the schematic's proportional estimates. The shield now covers only the dummy ring, so the plates see the substrate and the other groups' lines, which are bottom-plate nets whose charge does not reach the ramp. The capacitance to ground fell to 0.35 to 0.5 fF a unit for the binary groups, 474 fF in all against 2150 fF, and the largest step of that code pattern between adjacent codes fell from 37 fC to 16 fC (at code 511, from bit 9's 0.48 fF a unit against 0.42 fF for the rest). The remaining steps are not balanced yet.

Top-plate PMOS over 1.65 V
   At the MSB trial of a sample at the ramp's peak the top plate falls to about -0.34 V, while the top-plate switch's PMOS had its gate at VDD, so it saw 1.66 to 1.68 V from gate to drain (stress bench, ff_hot). At VCM = 0.4 V that PMOS barely conducts anyway, so the top-plate and reference-plate switches are now NMOS alone, 16 and 4.8 um (twice the NMOS they had). `signoff sim` at ss_cold then gave convert abs_err 1 LSB and inner_err 0.5 LSB, and shift spread 0.0002 LSB and mean 10.03 LSB (schematic blocks, extracted array, 2026-12-22).

Ramp phase figure with the drawn array
   With the drawn array in place the ramp bench gave ramp.phase_diff_lsb of 3.3 LSB at tt, against 0.39 LSB with the schematic array and its weight-proportional wire loads. The two release phases' ramps drift apart sample by sample, because each track's loss follows the bits of the previous code wherever a bottom-plate net's capacitance to fixed nodes is not in proportion to its weight. Two layout changes cut the array's own part: a vss frame under the dummy ring in place of a shield under every unit (3.3 to 2.9 LSB) and the shift units' line moved beside the offset group's line, away from bit 4's, whose 37 fF of coupling to the grounded shift line was the largest term (2.9 to 2.5 LSB). Without the estimated 7 fF bus loads outside the array the figure is 1.9 LSB (all at tt, 2026-12-22). What remains is carried by the model, which reads every net's capacitance from the netlist, and it stands in signoff/pending (array_pattern_charge).

Comparator offset 4 mV at ff_hot
   `signoff sim signoff/chramp.toml convert --samples 5` on the first comparator gave codes up to 9 LSB from nominal at ff_hot. The offset bench (benches/offset.sp: the comparator with the array and the plate switches as load, the top plate swept across the trip point in 0.135 mV steps) gave -3.4 to +2.8 mV over the five fixed-seed samples there (sigma 2.5 mV). Hand-run variants that switched off the mismatch of one group of devices at a time, with every other draw unchanged, put the latch first: its input pair 2.1 mV rms, its cross-coupled PMOS 1.3 mV, the preamp pair 0.8 mV, the rppd loads 0.5 mV, the cross-coupled NMOS 0.5 mV, and the plate switches under 0.02 mV. The latch's minimum-length input pair worked at a large overdrive, so its mismatch and that of the cross-coupled pairs divided by a preamp gain of only 5.6. The latch now has a 5u/0.5u tail that limits its current, a 24u/0.5u input pair at low overdrive and longer cross-coupled pairs, and the preamp pair is 64u/0.75u with 1 um wide loads. The offset bench then gave a sigma of 0.69 mV at ff_hot, 0.45 mV at tt and 0.43 mV at ss_cold, with a preamp gain of 6.3 to 8.6 (schematic, 5 samples, 2026-12-22).

Comparator decision memory through its output latch
   With the larger latch, decisions near the trip point alternated on a rising input, unchanged at a four times finer time step and at reltol 1e-5. The NOR output latch loaded latp and latm unequally depending on the previous decision, worth about 0.2 mV at the input. Inverters on latp and latm now drive a NAND latch.

Comparator memory at ss_cold
   With the larger latch, its 0.5 um reset devices no longer cleared the latch in the 31 ns of clk low at ss_cold. After a decision at +13 mV the next one read 0 at +0.8 mV, so a conversion at 95 % of full scale came out 4 LSB high and the decisions of one run overlapped by 0.7 mV (convert.offset_width_uv of -702). The reset devices are now 2 um, and the same run gives 1 LSB with the decisions 0.2 mV apart (schematic blocks, extracted array, ss_cold, 2026-12-22). Two of five mismatch samples at ss_cold still overlapped by 0.3 and 0.8 mV, and one gave dc_linearity 3.3 LSB: the preamp, with 7 um cap_cmim on its outputs behind 22 kOhm, had not recovered from the +13 mV decision before the next clock edge. With 3 um caps the overlaps are gone in the samples run (0.08 to 0.17 mV apart) and dc_linearity is at most 2.0 LSB there. The noise bandwidth is wider, and the comparator's noise from .noise is not yet estimated.

Second conversion at 95 % of full scale high at ss_cold
   With the final comparator, three of the five fixed-seed samples at ss_cold converted the 95 % input 2 to 4 LSB above the designed code in the second of its two conversions, so conversion and dc_linearity were met there with no margin (4 LSB against 4, 2.0 LSB against 2). The cause was the drivers of bits 5 and 4 slewing through the 31 ns of a step (below). With the drivers sized to their nets the CI run of commit bb3e4db gives 2 LSB and 1.0 LSB at ss_cold, and the comparator's memory case (0.4 mV right after 13 mV the other way) decides in 2.91 ns.

Ramp top under 0.83 V at ss_cold
   In the CI run of 2026-12-23 the shortest ramp at ss_cold reached 0.826 V before its reset, against the project row's 0.83 V, because every self-test track now takes up to 90 fC from it (track_charge bench at ss_cold). The ramp mirror's output device is now 17/64 of the reference's units, 1.33 uA in place of 1.25 uA, and `signoff sim signoff/chramp.toml ramp --corner ss_cold` (2026-12-23) gives 0.865 V. The ramp is 6 % faster at every corner.

Model's self-test histograms refused
   The selftest bench at tt (model with the parameter runs of the extracted array and the schematic blocks, 2026-12-23) gave histograms with empty codes and codes holding up to ten times the mean, and the estimator refused them with 2.38 LSB rms left over its fit. The cause was the bottom-plate nets' capacitance to fixed nodes: 267 fF for bit 9 (0.52 fF a unit) but 8.5 fF for bit 0, mostly the estimated 7 fF bus of each group and the junctions of its driver and input switch. At every self-test track each net swings from its restored level to vs, so the charge that the ramp gives or takes followed the previous code's bits. The nets are now balanced (below), and the selftest bench gives 0.75 LSB at tt, 0.42 LSB at ss_cold and 0.88 LSB at ff_hot (CI run of commit bb3e4db, 2026-12-23). selftest_error is still not met and stands in signoff/pending with its three attempts.

Shift net coupled to the offset units' line
   The extraction of the drawn array gave 29 fF between the shift net and the offset units' net, whose lines ran side by side for 128 um in the centre column, and 5.7 fF from the shift net to bit 5. The shift net is at ground at every track, so that coupling counts against the offset units as a fixed load, and the offset units set the step at the second track after a release. The shift units now sit in columns 15 and 17, with their line on the outer side beside bit 9's alone and their bus beside bit 9's. The offset units' coupling to the shift net is 1.2 fF, and bit 9's 57 fF is taken up by its trim.

Bottom-plate nets balanced
   With the small groups' buses cut to 10 um between two large buses and the estimated loads split into their parts to vss and to other bottom-plate buses, the nets' loads as the ac probes of the parameter runs give them, the top plate's share included, run from 1.27 to 1.48 fF a unit for bits 1 to 9 and 1.91 fF for bit 0. Trim of cap_cmim to vss on bits 9 to 5, 3 and 2 (0.36 pF in all) brings every net to 1.34 fF a unit within 0.65 fF at tt, and within 3.3 fF at ss_cold and 2.8 fF at ff_hot, because the cap_cmim trim follows the capacitor corner and the wiring and junctions do not (track_charge bench, model's figure, CI run of commit bb3e4db, 2026-12-23). The ramp still reaches 0.852 V at ss_cold, so its current was not raised.

Track charge read with the top plate jumping (open)
   The track_charge bench restores single-bit codes at one ramp level, so every frame moves the top plate by up to half of VREF at the track. Two effects of that test condition came out larger than any imbalance. The drivers were still turning off as the plate switches closed and held part of the top plate's step, which added about 8 fF to every net whatever its size (bit 0 read 17 fF against the ac probes' 8.7 fF). The bench now closes the plate switches 5 ns after the drivers let go, and bit 0 reads 1.8 fF against 1.9 fF. The comparator's input capacitance changes with the top plate's level, which adds 3 to 7 % of each net's weight, least for bit 9, whose frame matches the ramp's level. The first bench also read a frame's state before vcm had recovered from the frame before, 28 fF off, and every state is now held for two frames. In a self-test the restored code follows the sample and the top plate barely moves. A bench of code pairs one unit apart at a level between them read the same state 5 to 10 fC apart after different earlier frames and was not kept. The transistor figure stays over its row (chramp:spec:track_pattern in signoff/pending), and the nets are trimmed to the ac probes' figure, which the model uses.

Plate switches closing after the drivers
   Closing the top-plate and reference-plate switches about 4 ns after the drivers let go removed the drivers' share of the top plate's step in the circuit itself, but with the nets floating in those nanoseconds they followed the top plate beyond the rails: the shift driver's gate saw 1.69 V to its drain at 105 C and the termination driver's 1.68 V at 0 C. An input-switch delay in the sampler did not help either. Both were taken out, and the bench closes the plates late instead (above).

DAC steps of bits 5 and 4 slewing
   The settling bench at ss_cold gave 2.37 LSB 31 ns after bit 5 was dropped and bit 4 set. In the drawn array bit 5's net is 2.3 times the capacitance of its units and bit 4's 2.7 times, mostly coupling to the neighbouring buses, and their pull-ups slewed for nearly all of the 31 ns. Every driver now keeps bit 9's width per pF of its whole net, and the worst step is 0.066 LSB with the trim in place (settling bench, ss_cold, CI run of commit bb3e4db, 2026-12-23). conversion and dc_linearity at ss_cold went from 4 of 4 LSB and 2.0 of 2 LSB to 2 and 1.0 LSB in the same run. The drivers' junctions grew by at most 0.42 fF a net.

Self-test attempt 2 on the unbalanced nets
   With the restore to ground after a sample taken in reset and the estimator's four harmonics and second-track lift, but the nets as first drawn, the selftest bench was refused at tt (the fitted ramp does not rise) and gave 3.72 LSB at ss_cold and 2.87 LSB at ff_hot (sim, 2026-12-23). The restore and the estimator cannot make up for the nets' pattern.

Ramp's peak at VDD - 0.1 V
   Every boosted gate rides on the ramp, and with the ramp resting near VDD - 0.1 V the stress figure was 1.660 V. A PMOS follower from a long diode now clamps the peak at 1.125 V at ff_hot, 1.140 V at tt and 1.079 V at ss_cold, where the mirror runs out of headroom first, and takes 5.8e-5 uA at 0.81 V at ff_hot (ramp bench, 2026-12-23). The stress figure is now set by two sampler devices, 1.658 V at 105 C and 1.664 V at 0 C, and is still over its row.

Shift group's weight read low by its own driver
   The first parameter runs gave the shift group 66.65 fF, 9.66 units, while the shift bench measured a mean shift of 10.00 LSB. The array's probe read each group's current from the top plate, and the shift net, unlike the others, is held by its driver in the hold, which took 3.4 % of that current. With a shift of 9.66 code widths the model's shifted run restored one code low at a third of its samples (case D2 of the design review). The weight is now read at the top plate's probe against the shift net's own voltage and comes out at 68.95 fF, 10.0 units.

Ramp reset unknown until the first falling clock edge
   The Icarus reset test found ramp_rst unknown from time zero to the first falling edge of clk with ramp_clk low from the start, as under d_cosim, which passes no event for an input that keeps its first value. Its flop was cleared through rst_n & ramp_clk, whose asynchronous clear never fired without an edge. The flop is now reset by rst_n alone and cleared from the synchronised ramp_clk, and ramp_rst is its output gated by ramp_clk, so the reset still ends on ramp_clk's fall. ramp_clk must now stay low for at least three clock cycles between resets.

Track-charge bench opened the plates early
   benches/track_charge.sp opened the top-plate and reference-plate switches 0.22 us into the frame in place of 0.42 us, so the top plate floated for most of every track. The figures of bootstrap_charge in the earlier pending list came from that bench. The parameter runs' track group uses the right timing, and the bench is mended.

Model's ramp started on the clock edge before its release
   The first model took ramp_rst's fall at the next update but integrated the ramp from the previous clock edge, so releases fell on 32 phases of the frame and the histograms of 101 ramps held 3, 0, 3, 0 counts a code. The model now keeps the reset's and ramp_en's states from its last update and advances to the event before it takes the new ones.

Top plate's parasitic over its budget
   The parameter runs give 387 fF from the top plate to fixed nodes at tt (the comparator's 64 um input pair, the top-plate switch and the extraction), 5.9 % of C_I against the plan's 5 %. It shrinks every difference at the comparator's input by about 5 %, and leaves the transfer unchanged because the sampled input and the DAC see it alike. The model holds it. No row reads it.

Model's weights blind to the drivers
   The parameter runs first took each group's weight from ac probes that hold every bottom-plate net, so a driver wired to the wrong net, or short of its level, left the model unchanged. A slip that crossed the drivers of bits 5 and 6 moved the transistor codes by 32 LSB and the model's by nothing. The weights are now the charge that each level bit moves through its own driver: every net's swing under that bit times the net's capacitance to the top plate. A first version read the top plate's step with the plate floating, and the comparator's input capacitance, which changes with the top plate's level, gave bit 4 a weight 3.7 % low. A second read the nets' swings 20 ns after each step, when the drivers of bits 5 and 4 had reached only 97.5 % and 96 % of VREF. The swings are now read 100 ns after each step, and the weights agree with the probes' within 0.1 %. The DAC's settling in the 31 ns of a conversion step is not measured by any bench.
