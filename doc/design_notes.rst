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
