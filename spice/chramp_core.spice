* chramp analog core: ramp, sampler, unit array, drivers and comparator

.subckt chramp_core vdd vss vin vref ibias ramp_en sample track drive
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 cmpclk ramp_rst cmp

xramp vdd vss ibias ramp_en ramp_rst vramp nbias ramp

xsampler vdd vss vin vramp track ramp_en vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo sampler

xcdac vtop vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs vss cdac

xdacdrv vdd vss vref vtop vrp sample drive ramp_en
+ lvl12 lvl11 lvl10 lvl9 lvl8 lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs dacdrv

xcomparator vdd vss vtop vrp cmpclk nbias cmp comparator

* estimated wire loads until the core is drawn
cwramp vramp vss 50f
cwnbias nbias vss 20f
cwcmp cmp vss 5f
xloads vss vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs bottom_plate_loads

* top plate on to the comparator and the top-plate switch, about 150 um of TopMetal1
cwvtop vtop vss 13f

.ends chramp_core

* The array's own wiring is in its extraction. These are its buses on to the drivers and the
* input switches, on Metal3 at 0.42 um pitch, and the trim that brings every bottom-plate net
* to one ratio to its weight. Charge on a net's capacitance to a fixed node follows its
* restored level into the ramp at every track, while coupling between two bottom-plate buses
* does not, because both are driven in the hold and join at the track. So bits 9 to 5 and the
* shift net run 100 um side by side between vss shields, and the drivers and switches of the
* small groups sit at the array's edge, with 10 um buses that run between two large ones.
.subckt bottom_plate_loads vss vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs

* shift net beside the outer shield and bit 9 only: at ground at every track, its
* coupling to bit 9 counts against bit 9
cwvs_shield vbs vss 7f
cwvs_sub vbs vss 2f
cwvs_b9 vbs vb9 7f

* large groups in the order 9, 5, 8, 6, 7: substrate under each bus, 7 fF to each
* neighbour, and the far shield beside bit 7, which is trimmed anyway
cwb9_sub vb9 vss 2f
cwb9_b5 vb9 vb5 7f
cwb5_sub vb5 vss 2f
cwb5_b8 vb5 vb8 7f
cwb8_sub vb8 vss 2f
cwb8_b6 vb8 vb6 7f
cwb6_sub vb6 vss 2f
cwb6_b7 vb6 vb7 7f
cwb7_sub vb7 vss 2f
cwb7_shield vb7 vss 7f

* small groups: 10 um each between two large buses
cwb4_sub vb4 vss 0.2f
cwb4_b9 vb4 vb9 0.7f
cwb4_b5 vb4 vb5 0.7f
cwb3_sub vb3 vss 0.2f
cwb3_b5 vb3 vb5 0.7f
cwb3_b8 vb3 vb8 0.7f
cwb2_sub vb2 vss 0.2f
cwb2_b5 vb2 vb5 0.7f
cwb2_b8 vb2 vb8 0.7f
cwb1_sub vb1 vss 0.2f
cwb1_b8 vb1 vb8 0.7f
cwb1_b6 vb1 vb6 0.7f
cwb0_sub vb0 vss 0.2f
cwb0_b8 vb0 vb8 0.7f
cwb0_b6 vb0 vb6 0.7f
cwbt_sub vbt vss 0.2f
cwbt_b6 vbt vb6 0.7f
cwbt_b7 vbt vb7 0.7f
cwbo_sub vbo vss 0.2f
cwbo_b6 vbo vb6 0.7f
cwbo_b7 vbo vb7 0.7f

* Trim to vss, MIM top plate on the net and bottom plate on vss: every net to 1.34 fF a unit
* of its weight, counted with the top plate's share, as the ac probes of the parameter runs
* give it at tt. Bits 4 and 1, bit 0, the termination and the offset units need none.
xtrim9 vb9 vss cap_cmim w=9.98e-6 l=9.98e-6
xtrim8 vb8 vss cap_cmim w=8.97e-6 l=8.97e-6
xtrim7 vb7 vss cap_cmim w=5.36e-6 l=5.36e-6
xtrim6 vb6 vss cap_cmim w=4.34e-6 l=4.34e-6
xtrim5 vb5 vss cap_cmim w=1.43e-6 l=1.43e-6
xtrim3 vb3 vss cap_cmim w=1.29e-6 l=1.29e-6
xtrim2 vb2 vss cap_cmim w=1.14e-6 l=1.14e-6
.ends bottom_plate_loads
