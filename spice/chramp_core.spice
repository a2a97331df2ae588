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

* the array's own wiring is in its extraction; these are its buses on to the drivers and the
* sampler (about 100 um of Metal3 each)
.subckt bottom_plate_loads vss vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs
cwvb9 vb9 vss 7f
cwvb8 vb8 vss 7f
cwvb7 vb7 vss 7f
cwvb6 vb6 vss 7f
cwvb5 vb5 vss 7f
cwvb4 vb4 vss 7f
cwvb3 vb3 vss 7f
cwvb2 vb2 vss 7f
cwvb1 vb1 vss 7f
cwvb0 vb0 vss 7f
cwvbt vbt vss 7f
cwvbo vbo vss 7f
cwvbs vbs vss 7f
.ends bottom_plate_loads
