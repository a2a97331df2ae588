chramp datasheet
================

chramp is a 10-bit, 1 MS/s successive-approximation ADC for IHP SG13G2, built from sg13_lv devices only. A bootstrapped NMOS switch samples the input onto the bottom plates of a binary array of 1042 cap_cmim units, and a preamplified StrongARM comparator and the SAR logic convert it in 16 cycles of a 16 MHz clock. The converter carries its own linearity self-test: a current-source ramp on the chip is converted with a shift of 10 LSB switched in and out at every ramp, and the two code histograms give INL and DNL without a precise stimulus.

The designed transfer is

    D = clamp(floor(1032 Vin / VREF) - 8 - 10 shift_en, 0, 1023)

so one LSB is VREF/1032 (0.775 mV at VREF = 0.8 V). Code 1 starts at 6.98 mV and code 1023 at 0.7992 V with shift_en low.

The circuit has no feedback amplifier and no self-biased block. The bias comes from the bench's current into a diode, the VCM level from a resistive divider, and the ramp's peak clamp is a PMOS follower whose gate is biased from that current through a long diode, so no stability or start-up figure applies.

Design
------

The array holds 1023 binary units (bits 9 to 0), one termination unit, 8 offset units and 10 shift units of 2 x 2 um cap_cmim, with a ring of dummies. While tracking, the binary, termination and offset units have their bottom plates on the sampler's inner node and the top plate sits on VCM. The sampling instant is the opening of the top-plate switch. In conversion the termination unit goes to ground, the offset units to VREF, the shift units to VREF when shift_en was high at the start of the track, and the SAR sets the binary units.

After the last decision the array is restored with the top plate still open: the shift units return to ground and the binary units take max(min(D + 10 shift_en, 1023), 10), with the offset units on VREF. After a conversion whose sample was taken while the ramp was held in reset, the binary and offset units go to ground instead, so the first track after a release starts from the ramp's rest level. That flag is ramp_rst itself, sampled at the sampling instant and resolved one clock cycle later. A release within the flop's aperture leaves the ramp within microvolts of its rest, so either value restores correctly. Both self-test runs then start every track from the same state, and each sample draws only the charge of the input's step from the ramp. Every bottom-plate net's capacitance to fixed nodes gives the ramp a charge that follows its restored level, so the nets are trimmed with cap_cmim to vss to one ratio to their weights: 1.34 fF a unit at tt, the top plate's share included. The small groups' buses are short and run between the large groups' buses, whose coupling costs nothing because both are driven in the hold and join at the track, and the shift net's line and bus lie beside bit 9's alone.

The comparator's second input is a reference plate of about 2.2 pF sampled from VCM by a switch opened on the same edge as the top-plate switch, so an error of VCM at the sampling instant reaches both inputs.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - range
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - analog and logic supply
   * - vin
     - analog in
     - 0 to 0.8 V
     - converter input (bench source 1 kOhm with 2 pF)
   * - vref
     - analog in
     - 0.8 V
     - reference (bench source 10 Ohm and 1 nH)
   * - ibias
     - analog in
     - 5 uA
     - bias current into a diode-connected NMOS
   * - clk
     - digital in
     - 16 MHz
     - conversion clock, both edges used
   * - rst_n
     - digital in
     -
     - asynchronous reset, active low
   * - shift_en
     - digital in
     -
     - shift units to VREF during conversion
   * - ramp_en
     - digital in
     -
     - self-test: ramp on and connected to the sampler, vin isolated
   * - ramp_clk
     - digital in
     - 42.9 kHz
     - ramp held at ground while high
   * - dout[9:0]
     - digital out
     -
     - code
   * - valid
     - digital out
     -
     - high for one cycle when dout updates

Modes
-----

With ramp_en low the converter samples vin. The ramp mirror is off and the ramp rests at ground.

With ramp_en high two series switches isolate vin from the sampler's inner node, with their midpoint clamped to ground, and a third switch joins the ramp to that node. The source on vin may stay connected. VCM gets parallel divider legs, which cut its resistance from about 5.8 kOhm to 0.93 kOhm (parameter runs at tt), so the ramp's charge barely moves it. The ramp's peak, up to VDD - 0.1 V, reads 1023.

Frame timing
------------

A conversion takes 16 cycles (c0 to c15) of 62.5 ns, and the frame runs freely after reset.

.. list-table::
   :header-rows: 1

   * - edge
     - action
   * - c0 rising
     - the array is restored; dout and valid update
   * - c0 falling
     - track starts (top and reference plates on VCM, input switches closed); shift_en is captured
   * - c4 rising
     - top-plate and reference-plate switches open: the sampling instant
   * - c4 falling
     - input switches open; a pending ramp reset starts
   * - c5 rising
     - termination, offset, shift and MSB units take their levels
   * - c6 to c15 rising
     - the comparator fires
   * - c6 to c15 falling
     - a bit is set and the DAC settles for 31 ns

Tracking lasts 219 ns. The ramp reset starts at the first c4 falling edge while the synchronised ramp_clk is high, so it never overlaps a track, and ends when ramp_clk falls, asynchronously. ramp_clk must stay low for at least three clock cycles between resets. sar_ctrl takes the flag of a sample taken in reset at the sampling instant from the same synchronised ramp_clk, so a release less than about two clock cycles before a sampling instant still counts as a sample in reset.

Self-test procedure
-------------------

1. Hold ramp_en high and run ramp_clk with a high time of 3 us and a period of (23 + p/q) us, with q odd and p coprime to q. The first ramp period after ramp_en rises is discarded.
2. Toggle shift_en once a ramp, while ramp_clk is high and at least 0.25 us before it falls. The first track of the new ramp then captures it.
3. Sort the codes of each ramp into the histogram of its shift_en. Each histogram must hold exactly one whole cycle of q ramps, so every release phase is present once. Choose q for about 32 samples per code, about 32 times the ramp's step per conversion in LSB (q = 2135 at typical).
4. Run the estimator on the two histogram files:

   ::

      python3 -m selftest.estimate OFF.txt ON.txt --ramps Q --period 23+P/Q

   Each file holds one line `code count` for every code 0 to 1023. The command prints the shift, the largest |INL| and |DNL| from the ramp fit and from the per-code method, the samples per code, the fit's residual and the staircase found, and then INL and DNL of every code. It refuses empty, truncated or mismatched histograms, and histograms that do not fit one ramp shifted by a constant (more than 1 LSB rms left over).

The estimator fits the sampled ramp in time as a polynomial of degree 6, a staircase of one step per conversion, whose phase it searches and whose step is linear in the ramp's level, four harmonics of the conversion period, each with an amplitude linear in the level, and the restore's memory as one shape of known form with a fitted weight. Each restore leaves the array's departure from the sampled level in every later sample of the ramp: the first live sample's departure is taken exactly, and holds the floor's lift of up to 18 units, and each later one by its mean, half a unit and, in the shifted run, the amount by which the fitted shift exceeds the 10 units that run restores. The release and the ramp's rest level come from the lower run's first crossings, and the release is searched over 0.15 of a period. The histograms give the time axis: with q ramps at evenly spread phases, the count of samples below a transition divided by q is the time at which the ramp crosses it. The shifted run crosses every transition a constant alpha higher, which fixes the fit, and transitions 1 and 1023 set the endpoint line.

Changes from the tester version of the method
---------------------------------------------

The method of *BIST and Production Testing of ADCs Using Imprecise Stimulus* (section 4) takes two ramps from a tester, the second shifted by an external constant. Here:

.. list-table::
   :header-rows: 1

   * - change
     - reason
   * - the ramp is made on the chip by a 1.33 uA PMOS mirror into 20 pF, clamped at about 1.13 V, restarted by a bench clock whose period is not a whole number of conversions
     - no precise stimulus reaches the converter in the system; q release phases give one smooth sample density
   * - the shift is 10 units of the array switched to VREF during conversion
     - it is set by a capacitor ratio and does not depend on the ramp
   * - the two runs are interleaved ramp by ramp
     - a slope drift of 0.01 % between two consecutive runs would bow the estimated INL by about 1.3 LSB, while interleaving puts any drift into both histograms alike
   * - each histogram holds a whole cycle of release phases
     - missing phases form bands of samples that differ between the histograms
   * - the array is restored to the sampled code after each conversion, with a floor of 10 units in both runs
     - the ramp then gives both runs the same charge at every track
   * - the estimator fits the ramp in time with a per-track staircase, four harmonics of the conversion period and the restore's memory, and the paper's per-code average is printed beside it
     - each track takes a small charge from the ramp at a fixed phase, the ramp charges 20 pF in the hold but 20 pF and the array while it tracks, and each restore leaves a small part of its departure from the sample in the ramp
   * - the bottom-plate nets are trimmed to one ratio to their weights
     - each net's charge at a track follows its restored level, and only a load in proportion to the weights leaves the sampled ramp smooth

Results
-------

The figures come from the `signoff run` of `make test` on a clean clone of commit 94f7640 on 2026-12-24 (CI), with the unit array as its extracted layout and the other blocks as schematics. Model figures use parameters from block runs of those netlists at the same corner and sample. Rows with samples ran 5 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - result (worst corner first)
     - source
   * - largest code error at 5, 35, 65 and 95 % of full scale
     - 4 LSB
     - 3 LSB at ff_hot, 2 at tt and ss_cold, mismatch samples; 1 LSB nominal at tt
     - schematic, extracted array
   * - inner inputs against the line through the outer two
     - 2 LSB
     - 1.0 LSB at ss_cold, 0.83 at ff_hot and tt
     - schematic, extracted array
   * - comparator decision time at 0.4 mV, ss_cold
     - 5 ns
     - 2.88 ns at 0 C, 2.79 ns at 105 C
     - schematic, extracted array as load
   * - endpoint DNL, offset untrimmed
     - 0.6 LSB
     - 0.104 to 0.263 LSB (tt)
     - model, extracted array
   * - endpoint INL, offset untrimmed
     - 1.0 LSB
     - 0.076 to 0.153 LSB (tt)
     - model, extracted array
   * - shift spread over 10 to 90 % of full scale
     - 0.2 LSB
     - 0.0009 LSB at ff_hot; mean 10.01 to 10.03 LSB
     - schematic, extracted array
   * - estimated INL against the model's, 32 samples per code
     - 0.5 LSB (stretch 0.3)
     - 0.414 LSB at ff_hot, 0.340 at ss_cold, 0.256 at tt (noise seed 5)
     - model
   * - the same, largest over noise seeds 1 to 5 on the same ramps
     - 0.5 LSB
     - not met: 0.547 LSB at tt, 0.533 at ss_cold, 0.460 at ff_hot
     - model
   * - the same with the comparator's and the plates' noise off
     - 0.25 LSB
     - not met: 0.348 LSB at tt, 0.284 at ss_cold, 0.243 at ff_hot
     - model
   * - supply current at 1 MS/s, ramp off, tt
     - 250 uA
     - 91.8 uA
     - schematic, logic as standard cells
   * - model codes against transistor codes
     - 1 LSB
     - 1 LSB at every corner
     - model and schematic
   * - SNDR at 498.5 kHz (stretch)
     - 58 dB
     - 59.1 dB at ff_hot, 59.9 at tt, 60.3 at ss_cold (noise from .noise, an estimate)
     - model
   * - logic bench failures, reset unknowns
     - 0, 0
     - 0, 0
     - RTL and gate netlist in Icarus
   * - route violations, worst slack with 5 % derate
     - 0, 0 ns
     - 0, +0.196 ns
     - OpenROAD, routed and extracted
   * - DAC settling 31 ns after the MSB, bit-5 and bit-4 steps, ss_cold
     - 0.25 LSB
     - 0.066 LSB
     - schematic, extracted array, bus loads and trim
   * - ramp's rest level on its clamp, ff_hot; clamp current at 0.81 V
     - 1.10 to 1.15 V; 0.00125 uA
     - 1.125 V; 5.8e-5 uA at ff_hot
     - schematic
   * - largest voltage on an oxide or across a channel, ff and 1.32 V, comparator held in reset
     - 1.65 V
     - 1.616 V at 0 C, 1.580 V at 105 C
     - schematic, extracted array

With the comparator firing, its preamp input devices exceed 1.65 V from drain to source for a few nanoseconds after each reset, and the sampler's XMv1 gate exceeds it during conversion, so the stress row is not met in operation.

The self-test's row is met for the selftest bench's noise seed 5 at every corner, but not for every realisation of the model's noise, and a chip sees an arbitrary one. Over seeds 1 to 5 on the same ramps the error is 0.547, 0.436, 0.353, 0.427 and 0.256 LSB at tt, 0.533, 0.324, 0.392, 0.409 and 0.340 LSB at ss_cold and 0.285, 0.460, 0.296, 0.395 and 0.414 LSB at ff_hot (selftest bench, signoff sim of commit b482fc2, 2026-12-24, model); a run of the model by hand at seed 6 on the same ramps gives 0.560 LSB at ff_hot. Most of the spread between seeds lies in the smooth part of the estimator's fit, which the noise moves by 0.12 to 0.15 LSB; the row over seeds stands in signoff/pending with three attempts (design notes). With the comparator's and the plates' noise off the error is 0.348 LSB at tt, where the shift equations leave a misfit that grows with the level, and the estimator fits the restore's memory there at a weight of 0.021 against the model's 0.049 (0.043 against 0.047 at ss_cold, 0.031 against 0.052 at ff_hot). That quiet figure misses its 0.25 LSB at tt and ss_cold and stands in signoff/pending with its attempts. The model cases of a shift of 9.95 or 10.05 LSB and of 3 mV of comparator offset hold 0.5 LSB in 20 of their 24 runs over the three corners and miss in four, three of them at ff_hot with noise on (README, model cases).

Plots
-----

.. image:: model_linearity.png

.. image:: ramp_corners.png

.. image:: selftest_inl.png

.. image:: cdac_layout.png

The plots are made by `make plots` (benches/plots.py) from the logs of the CI run named above: the model's DNL and INL at tt (mismatch sample 1), the sampled ramp at each corner from the ramp bench, and the estimated INL against the model's own at tt from the selftest bench, on the built array. The layout picture is the array's GDS from `make layout`, drawn by layout/plot.py.
