v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=ramp_en}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=ramp_rst}
C {opin.sym} -400 -400 0 0 {name=p6 lab=vramp}
C {opin.sym} -400 -360 0 0 {name=p7 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -570 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -600 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -600 0 0 {name=l17 sig_type=std_logic lab=vss}
T {w 2u l 2u: bias reference shared with the comparator} 70 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -600 0 0 {name=R1 w=1u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -630 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 -570 0 0 {name=l21 sig_type=std_logic lab=nbias}
T {w 1u l 2u: ties the diode gate to the pin, no dc current} 570 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=l24 sig_type=std_logic lab=nleg}
C {lab_pin.sym} 1020 -570 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -600 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 -600 0 0 {name=l27 sig_type=std_logic lab=vss}
T {w 2u l 2u: exact copy of the 5 uA reference} 1070 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -370 0 0 {name=l31 sig_type=std_logic lab=nleg}
C {lab_pin.sym} -20 -400 0 0 {name=l32 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 20 -400 0 0 {name=l33 sig_type=std_logic lab=vss}
T {w 1u: enable switch in the 5 uA leg, sets the copy near its reference drain level at ss_cold} 70 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M4[3:0] l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -370 0 0 {name=l37 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 480 -400 0 0 {name=l38 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 520 -400 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {4 x w 16u l 4u: 5 uA in, units give the 4:1 ratio} 570 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M5 l=4u w=17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -370 0 0 {name=l43 sig_type=std_logic lab=vramp}
C {lab_pin.sym} 980 -400 0 0 {name=l44 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1020 -400 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {w 17u l 4u: 17/64 of 5 uA, 1.33 uA, so the shortest ramp still passes 0.83 V at ss_cold with the track losses; weak inversion keeps 0.2 V headroom} 1070 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l49 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 -200 0 0 {name=l50 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 20 -200 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {w 0.5u l 0.5u: turns the mirror off, low leakage} 70 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l54 sig_type=std_logic lab=vramp}
C {lab_pin.sym} 520 -170 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -200 0 0 {name=l56 sig_type=std_logic lab=clear}
C {lab_pin.sym} 520 -200 0 0 {name=l57 sig_type=std_logic lab=vss}
T {w 8u: about 100 ohm at ss_cold, floor 0.12 mV with the mirror on} 570 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=C1[19:0] model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l60 sig_type=std_logic lab=vramp}
C {lab_pin.sym} 1000 -170 0 0 {name=l61 sig_type=std_logic lab=vss}
T {20 x 1.0 pF: 20 pF ramp capacitor} 1070 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l65 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} -20 0 0 0 {name=l66 sig_type=std_logic lab=ramp_rst}
C {lab_pin.sym} 20 0 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {w 0.5u: minimum inverter} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l70 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 520 30 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l72 sig_type=std_logic lab=ramp_rst}
C {lab_pin.sym} 520 0 0 0 {name=l73 sig_type=std_logic lab=vss}
T {w 0.3u: minimum inverter} 570 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l77 sig_type=std_logic lab=clear}
C {lab_pin.sym} 980 0 0 0 {name=l78 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 1020 0 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {w 1u: nand pull-up, drives the 8u switch gate} 1070 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l83 sig_type=std_logic lab=clear}
C {lab_pin.sym} -20 200 0 0 {name=l84 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 20 200 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {w 1u: nand pull-up, drives the 8u switch gate} 70 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l88 sig_type=std_logic lab=clear}
C {lab_pin.sym} 520 230 0 0 {name=l89 sig_type=std_logic lab=nand}
C {lab_pin.sym} 480 200 0 0 {name=l90 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 520 200 0 0 {name=l91 sig_type=std_logic lab=vss}
T {w 1u: nand pull-down, series pair} 570 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l94 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1020 230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l96 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1020 200 0 0 {name=l97 sig_type=std_logic lab=vss}
T {w 1u: nand pull-down, series pair} 1070 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M14 l=4u w=4.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l101 sig_type=std_logic lab=clamp_bias}
C {lab_pin.sym} -20 400 0 0 {name=l102 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 400 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {w 4.25u l 4u: a quarter of the ramp copy (0.37 uA) biases the clamp's gate and stops with the mirror} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M15 l=46u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l104 sig_type=std_logic lab=clamp_bias}
C {lab_pin.sym} 520 430 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l106 sig_type=std_logic lab=clamp_bias}
C {lab_pin.sym} 520 400 0 0 {name=l107 sig_type=std_logic lab=vss}
T {w 0.3u l 46u: long diode in strong inversion, 0.81 V at ff_hot. Its Vgs rises with temperature a little faster than the clamp's Vsg falls, so the clamp sits 35 mV lower at 0 C than at 105 C instead of 0.1 to 0.2 V higher} 570 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l108 sig_type=std_logic lab=vramp}
C {lab_pin.sym} 1020 430 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l110 sig_type=std_logic lab=clamp_bias}
C {lab_pin.sym} 1020 400 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {w 8u l 1u: peak clamp at 1.125 V (ff_hot). The ramp drives its source while gate and bulk are held, so its current falls tenfold per 80 mV at 105 C and is 0.06 nA at 0.81 V} 1070 380 0 0 0.2 0.2 {}
