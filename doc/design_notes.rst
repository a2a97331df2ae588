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

Ramp phase figure holds the tracks' staircase (open)
   A sample has one lossy track more or fewer than the chord through the other phase's neighbours, depending on whether its release fell before its track's start, so ramp.phase_diff_lsb holds half the loss of one track, which the estimator fits. The ramp deck now prints each track's start. The post script counts the tracks each sample has had since its release and fits the loss of a track to the differences from the chords, with a constant for the ramp's curvature and the loss allowed to change linearly along the ramp, as the estimator's staircase does. It prints the largest part of the staircase as ramp.phase_stair_lsb and the largest difference left without it as ramp.phase_rest_lsb. At tt (signoff sim, 2026-12-23, schematic blocks with the extracted array) the figure of 0.466 LSB holds 0.447 LSB of staircase, and 0.070 LSB is left. The loss of a track falls from 0.89 LSB after the release (about 18 fC at the 26.5 pF of ramp and array, beside the 17.1 fC of the track group at 0.05 V) to 0.55 LSB near full scale. With one loss for every track the same samples split into 0.36 and 0.15 LSB, so most of that rest is the loss's change along the ramp. A loss that follows the ramp's level alone would leave the two phases half of the first track's loss apart all along the ramp, so the fall points to a loss that changes with the track's number since the release. Nothing in the circuit is changed against the staircase, and the row stays in signoff/pending.

Reset flag taken from the synchronised ramp_clk
   sar_ctrl took the flag of a sample in reset at c3 from the synchronised ramp_clk, so a live sample taken up to about 94 ns after a release was flagged, and its restore grounded the array under a ramp that had already left its rest. Those ramps dipped, and just past the window the floor lifted them, a shape that the estimator could not follow. The flag is now ramp_rst itself, sampled at the sampling instant into a flop of its own and resolved by a second flop one cycle later, ten cycles before the restore. A release inside the first flop's aperture leaves the ramp within microvolts of its rest, so either value restores correctly, and the logic bench accepts either within 0.5 ns. The bench releases the ramp 100, 60, 40, 20 and 2 ns before a sampling instant, at it, and 2 and 20 ns after it, each with shift_en low and high. On the model with its noise off (parameters of the tt run, 2026-12-23) the estimator's error fell from 0.68 to 0.48 LSB.

Model bench's self-test phases drifted
   The selftest bench built each ramp period from the one before, rounded to 1 ps, so the release phases drifted over the run, and the histograms took in samples of partial ramps at both ends. The fitted shift read 10.22 LSB against the array's 10.02 with an ideal restore and noise off, and that run's error was 0.22 LSB. The periods now start at whole multiples of the exact period, and each histogram holds the samples of exactly q ramps, counted by their shift_en group. The same run then read 10.03 LSB and 0.11 LSB (model, tt, noise off, 2026-12-23).

Estimator's shapes for the restore's memory
   Each restore leaves its departure from the sampled state in every later sample of the ramp with the weight a, about 0.049 on the model. The estimator first fitted a lift of the later samples as one free shape and a drift of the shifted run as another, and read a at 0 to 0.04. It now takes the first live sample's departure exactly from the lower run's first crossings, which holds the floor's lift, and the later departures by their mean over the release phase, half a unit and the upper run's excess shift. The excess comes from the fitted shift, which is solved so that the fit reads it back, and is never fitted freely. Each later departure taken at its own level in place of its mean gave 0.21 LSB at tt but 0.45 LSB at ss_cold, and a held at the model's value made every corner worse, because a crossing in the histogram averages over residues that change within a code. The estimator fits a at 0.02 to 0.03 where a fit of the same shapes to the model's samples in time gives 0.041 at tt, and the quantisation residue left in the samples costs about 0.14 LSB (model, noise off, 2026-12-23).

Smooth part of degree 6
   With the restore's shapes in place, the smooth part of degree 4 left a bump over the middle codes: 0.21 LSB at tt and 0.45 LSB at ss_cold with noise off, against 0.18 and 0.34 LSB at degree 6 (model, 2026-12-23). Degree 6 is kept. Its price is paid in the estimator's own tests: the linear ramp's exact case reads 0.062 LSB against its 0.05, and the plain ramp's exact and noisy cases 0.167 against 0.1 and 0.41 against 0.35. Those cases stay in as listed misses.

Self-test attempts 4 to 6
   selftest_error stood at 0.75 LSB at tt, 0.42 at ss_cold and 0.88 at ff_hot after attempt 3. Each later attempt was tried on the model first, with its parameters from the block runs of each corner and one seed, and the table gives the estimator's error with the comparator's and the plates' noise off (quiet) and on (noisy). The quiet figures of attempts 4 and 5 come from model runs on 2026-12-23 before the selftest bench printed the quiet error. The noisy figures of attempt 5 were taken afterwards by that estimator, rebuilt, on the histograms of attempt 6's selftest bench runs, whose quiet histograms give its quiet figures again to the third decimal. The noisy figures of attempt 4 were not taken.

   .. list-table::
      :header-rows: 1

      * - attempt (2026-12-23)
        - tt quiet, noisy
        - ss_cold quiet, noisy
        - ff_hot quiet, noisy
      * - reset flag alone
        - 0.48, not taken
        - 0.62, not taken
        - 0.40, not taken
      * - 4: flag, model bench's phases, the fitted lift and the shifted run's drift a e a track, degree 4
        - 0.33, not taken
        - 0.42, not taken
        - 0.28, not taken
      * - 5: each departure at its own level, degree 4
        - 0.214, 0.379
        - 0.449, 0.390
        - 0.276, 0.559
      * - 5 with degree 6
        - 0.179, 0.345
        - 0.342, 0.316
        - 0.246, 0.499
      * - 6: first departure exact, later ones by their mean, degree 6
        - 0.258, 0.347
        - 0.326, 0.314
        - 0.249, 0.397

   Attempt 6 is built, and its figures in the table come from the selftest bench (sim, 2026-12-23, schematic blocks with the extracted array), on a revision of that day that is not in the history: that session's commits were lost with its machine, and its final sources were committed again as commits a6c9d3b to ce06508. With the sampler's stress fix and the release search held within 0.15 of a period of its guess, the CI run of 2026-12-23 on a clean clone of another such lost revision, whose circuits, benches and estimator are those of ce06508, gave 0.256, 0.297 and 0.414 LSB with noise at tt, ss_cold and ff_hot, so selftest_error is met at every corner, and 0.348, 0.276 and 0.230 LSB with noise off, so quiet_error misses at tt and ss_cold. What is left with noise off is a spread of about 0.2 LSB from code to code and a bump of about 0.1 LSB over a few hundred codes. The fitted weight of the restore's memory reads 0.014 to 0.031 against the model's 0.047 to 0.052, while the same shapes fitted to the model's samples in time give 0.041 at tt and 0.044 at ss_cold. The shapes themselves fit the samples to 0.08 to 0.09 LSB rms, so the loss lies in what a histogram can tell of them: each later departure holds its sample's quantisation residue, which changes within a code and which a crossing averages.

Staircase's fall taken for the lift's jump (attempt 7)
   The staircase falls about 0.22 of a period after the release: a sample whose release came before its track's start has had that track's loss. The lift jumps at every whole period after the release. The estimator searched the staircase's phase over the whole period once, before the release was searched, with the release at the guess from the first crossings, and afterwards refined both only near their values. In 18 of the 30 runs of the model cases (make selftest-cases through signoff sim, 2026-12-24, commit ce06508, noise on and off): all ten at ss_cold and the four of the offset cases at tt and at ff_hot each, that first search put the fall within 0.02 of a period of the lift's jump, or the release 0.15 of a period late (the -3 mV case at tt, and at ff_hot with noise). The tooth then stood in for the jump, the fitted weight of the restore's memory read 0.014 to 0.043 against the model's 0.047 at ss_cold, and single-code spikes of up to 0.36 LSB stood at the masked crossings. The nominal runs at ss_cold (selftest bench, sim, 2026-12-24) had the same fault. Fix: the release search starts both from the guess and from the phase at which both runs' codes are thinnest against their neighbours (the lift's gap, where the staircase's fall instead thickens them), and keeps the start whose fit leaves the smaller misfit once the release and the phase have been searched from it. The phase is then searched over the whole period in every pass. The fall now lies 0.214 to 0.227 of a period after the release in every case run, and the weight reads 0.030 to 0.050 at ss_cold. A known-answer test places the gap's phase whether the jump comes before or after the fall.

   The cases' figures, noise on / off, before (commit ce06508) and after (commit f3a6df1), same histograms (sim, 2026-12-24):

   .. list-table::
      :header-rows: 1

      * - case
        - tt before, after
        - ss_cold before, after
        - ff_hot before, after
      * - shift of 10.05 LSB
        - 0.302 / 0.498, 0.302 / 0.574
        - 0.598 / 0.435, 0.303 / 0.317
        - 0.366 / 0.327, 0.366 / 0.337
      * - shift of 9.95 LSB
        - 0.497 / 0.300, 0.497 / 0.303
        - 0.522 / 0.354, 0.284 / 0.298
        - 0.595 / 0.268, 0.595 / 0.270
      * - offset +3 mV
        - 0.452 / 0.485, 0.422 / 0.417
        - 0.425 / 0.541, 0.289 / 0.287
        - 0.439 / 0.394, 0.501 / 0.286
      * - offset -3 mV
        - 0.817 / 0.841, 0.301 / 0.257
        - 0.403 / 0.385, 0.326 / 0.282
        - 0.870 / 0.485, 0.562 / 0.313
      * - shift drifting by 0.2 LSB (must fail)
        - 2.646 / 2.826, 2.646 / 2.826
        - 2.836 / 2.746, 2.656 / 2.674
        - 2.672 / 2.813, 2.672 / 2.832

   The worst case fell from 0.870 to 0.595 LSB, and four runs still miss 0.5 LSB. What is left has two parts. At tt the shift equations leave 0.10 LSB rms against 0.06 at ss_cold, in a pattern of about eight periods a conversion whose size grows with the level, and the weight there reads 0.021 against 0.049; held at the model's weight, the quiet error of the nominal run at tt (selftest bench, sim, 2026-12-24) falls from 0.348 to 0.211 LSB but its noisy error rises from 0.256 to 0.423 LSB, so the weight is not taken from the model. With noise on, the error of the ff_hot cases is a bow of up to 0.45 LSB over the middle codes that the quiet runs of the same ramps do not have.

Comparator noise over its 120 uV budget (open)
   With the 3 um output caps that cleared the preamp's memory at ss_cold, the preamp's input-referred noise (the parameter runs' estimate from .noise) was 135 uV at tt, 121 uV at ss_cold and 175 uV at ff_hot. Behind resistor loads the integrated noise at a given bandwidth falls only with the pair's gm, and the bandwidth could not shrink without bringing the memory back, so the current was raised. The tail is now fourteen copies of a PMOS diode that carries a single copy of the 5 uA nbias diode, 70 uA in place of 40 uA, and the pair is 128u/0.3u, deeper in weak inversion. Loads of 12.5 kOhm hold the output common mode at 0.47 V. The output caps are 2.4 um, and a PMOS with drain and source joined from each input to the opposite output cancels most of the pair's gate-drain charge, so the preamp's bandwidth stays at 72 MHz at ss_cold. The preamp gain rose from 7.8, 8.5 and 6.3 to 9.4, 10.5 and 7.2 at tt, ss_cold and ff_hot, and the noise fell to 83, 74 and 109 uV (signoff sim, schematic blocks, 2026-12-23). The decision takes 2.74 ns at ss_cold and 0 C, and 2.76 ns right after 13 mV the other way, the offset's sigma at ff_hot is 0.70 mV over the five fixed-seed samples, and the converter draws 110.4 uA at tt, 18.7 uA more than in the CI run of commit bb3e4db. The convert bench at ss_cold gives at most 2 LSB of error and 1 LSB of inner error over the nominal run and five samples, and no decisions overlap. The DAC settling at ss_cold then read 0.282 LSB in place of 0.066 (CI run of 2026-12-23 on a revision that is not in the history), over its 0.25, at the steps after bits 5 and 4 are decided: the wider pair and its tail node now follow the top plate's large steps and give their charge back within the 31 ns. Without the two cancelling devices the settling bench gave 0.182 LSB (sim, ss_cold, 2026-12-23). The change was taken out, the comparator is back at 40 uA, and the noise stays in signoff/pending with this fourth attempt recorded.

Sampler devices over 1.65 V as a track opens
   With the ramp's peak clamped, the stress bench at ff_hot gave 1.658 V at 105 C and 1.664 V at 0 C, both in the first half nanosecond of a track. The termination unit's plate switch Mswbt, 0.15 um like the small groups' switches, could not pull vbt up from its restored ground as fast as vs rose towards the ramp at its clamp, so the boosted gate stood 1.66 V above vbt. The bootstrap capacitor's bottom plate bb floats between its pull-down letting go and Ms closing, and while Mp charges the gate from the top plate it dips about 0.36 V below ground. The transmission gate of Mx and Mi carries that dip to x, so the pull-ups Mxp[1] and Mxp[0] saw VDD plus 0.34 V from drain to source (1.664 V and 1.653 V). Mswbt is now 0.3 um in two fingers, whose shared drain keeps vbt's junction near that of 0.15 um. Mp[1] is 0.5 um, which slows the input switches' gate by 30 to 60 ps and cuts bb[1]'s dip to 0.31 V. Mx[0] and Mi[0] are weak (0.15 um by 0.26 um), so x[0] follows bb[0] only to -0.29 V; with the other two changes alone Mxp[0] still saw 1.654 V at 0 C. The stress bench now gives 1.616 V at 0 C (Mi[0], gate to source, with the ramp at its clamp) and 1.580 V at 105 C (the shift driver's PMOS, gate to drain) (signoff sim, schematic blocks with the extracted array, 2026-12-23). The wider Mswbt adds 0.2 fF to the termination net in the track_charge bench and 0.07 fF in the model's ac probes, so at tt track_pattern goes from 11.15 to 11.19 fF and the model's own figure from 0.65 to 0.72 fF. The ramp bench at tt is otherwise unchanged, with ramp_phase at 0.463 LSB against 0.466 LSB. The convert bench gives 1 LSB of abs_err and model_diff at tt, ss_cold and ff_hot, and inner_err of 0.5, 0.5 and 1 LSB, on the nominal runs.

CI past its two hours
   With the selftest bench's nominal case at five noise seeds, each corner ran six self-test runs of the model in Icarus, about 340 s each on an idle core and two to three times that with every core busy, and CI did not finish within its two hours. The model's image is now compiled by Verilator, and a self-test run takes 7 s (tt, 2063 ramps, 2026-12-24). Compiled as it stood, the sine runs differed from Icarus's by a code in a quarter of their samples: Verilator 5.046 ran the bench's block sensitive to clk's level like a combinational one and truncated $realtime * x to whole nanoseconds. The sine input is now set on clk's edges from $realtime read into a variable, dc, sine, transitions and self-test runs at tt match Icarus line for line, and a test holds short runs of three modes to Icarus's output.

Estimate over noise realisations (open)
   The selftest bench drew one realisation of the model's noise, seed 5, on which selftest_error held at every corner. A chip sees an arbitrary one, so the bench now runs the nominal case at noise seeds 1 to 5 on one set of parameter runs, and the project row selftest_seeds holds the largest error to 0.5 LSB. Errors in LSB, selftest bench (signoff sim of commit b482fc2, 2026-12-24, model with parameters of schematic blocks and the extracted array; seeds 6 to 9 by hand on the same ramps):

   .. list-table::
      :header-rows: 1

      * - corner
        - seeds 1 to 5
        - seeds 6 to 9
        - noise off
      * - tt
        - 0.547, 0.436, 0.353, 0.427, 0.256
        - 0.319, 0.315, 0.292, 0.264
        - 0.348
      * - ss_cold
        - 0.533, 0.324, 0.392, 0.409, 0.340
        - 0.249, 0.495, 0.340, 0.398
        - 0.284
      * - ff_hot
        - 0.285, 0.460, 0.296, 0.395, 0.414
        - 0.560, 0.303, 0.288, 0.310
        - 0.243

   The mean over nine seeds is 0.357 LSB at tt, 0.387 at ss_cold and 0.368 at ff_hot. Two parts add. With noise off, a rough part of 0.1 to 0.15 LSB from code to code, with 8, 16 and 32 cycles a period in release phase, comes from bottom-plate nets out of ratio: b0 is 0.57 fF over its share, its line running down the whole centre column, and b2 0.54 fF, its trim at the kit's minimum of 1.14 um; a 10-LSB shift cannot see bit 0's pattern, which is even, so only the circuit can remove it. The spread between seeds is the estimator's smooth part of degree 6: with its coefficients taken from the quiet fit of the same ramps, the noisy errors fall to 0.20 to 0.33 LSB. Each crossing carries about 0.07 LSB of noise at tt, the fit's smooth part amplifies it by about 1.6, and its bow then has a spread of 0.12 to 0.15 LSB. That is a floor of the dual-ramp fit at 32 samples per code, a 10-LSB shift and 143 to 185 uV of noise in all (the comparator's 135, 121 and 175 uV at tt, ss_cold and ff_hot and the plates' 49, 45 and 58 uV). An estimator run on synthetic histograms with this noise and no systematic error, made during this analysis and not kept as a test, gave a mean of 0.31 LSB and a worst of 0.40 LSB over 30 seeds.

   Three attempts, each measured over seeds 1 to 5 of the same corner's ramps and left out:

   1. Nets balanced in the circuit: b0's tap moved to the array's bottom row and b1's line extended above its top unit in layout/cdac.tcl, and every trim raised to one ratio, with a new one on b4. The nets matched within 0.06 fF at tt, the array passed its sign-off and DNL read 0.241 LSB. Noise off, the error fell to 0.171, 0.252 and 0.230 LSB; over seeds 1 to 5 it was 0.515, 0.417 and 0.535 LSB, and 0.284, 0.331 and 0.373 LSB on average over 13 seeds. Seed 5 at ff_hot gave 0.535 LSB, so selftest_error would fail there, and the ff_hot figure over seeds rose from 0.460 to 0.535 LSB, more than a tenth.
   2. The estimator's harmonics and degree: two or three harmonics in place of four, and degrees 4, 5, 7 and 8, on the histograms of the nominal runs. None gained at every corner: two harmonics gave 0.426, 0.493 and 0.458 LSB over seeds 1 to 5 but 0.253 LSB with noise off at ff_hot, over its 0.25, and 0.346 LSB on seed 5 at tt, which loses the stretch row there; degree 4 gave about 0.30 LSB with noise off at ff_hot.
   3. The estimator's weighting and start: the fit weighted by crossing density, the first line drawn over 8 or 12 crossings in place of 4, and the lift's guard at 0.02 or 0.03 in place of 0.01, on the nominal histograms of seeds 1 to 9 (estimator alone, 2026-12-24). Over seeds 1 to 5 the weighted fit gave 0.559, 0.515 and 0.468 LSB, the first line over 8 crossings 0.534, 0.537 and 0.448 LSB (and 0.589 LSB at ff_hot over seeds 6 to 9), over 12 crossings 0.539, 0.544 and 0.449 LSB, and the guards 0.596, 0.581 and 0.583 LSB and 0.638, 0.602 and 0.629 LSB, against the design's 0.547, 0.533 and 0.460 LSB.

   The row stays open with the design's figures. The way left is a quieter comparator: at the plan's 120 uV the spread of the fit falls with the noise, but the fourth attempt on the comparator (above) broke the DAC settling at ss_cold.
