v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vtop}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vrp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sample}
C {ipin.sym} -400 240 0 0 {name=p7 lab=drive}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ramp_en}
C {ipin.sym} -400 320 0 0 {name=p9 lab=lvl[12:0]}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vb9}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vb8}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vb7}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vb6}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vb5}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vb4}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vb3}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vb2}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vb1}
C {iopin.sym} -400 720 0 0 {name=p19 lab=vb0}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vbt}
C {iopin.sym} -400 800 0 0 {name=p21 lab=vbo}
C {iopin.sym} -400 840 0 0 {name=p22 lab=vbs}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPa[11:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=lvl[11:0]}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pg[11:0]}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {nand2: pg low = pull to vref} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPb[11:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=drive}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=pg[11:0]}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNa[11:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=pg[11:0]}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=lvl[11:0]}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=nx[11:0]}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNb[11:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=nx[11:0]}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=drive}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPc[11:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=lvl[11:0]}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=ny[11:0]}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {nor2: ng high = pull to ground} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPd[11:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=ny[11:0]}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=driveb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=ng[11:0]}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNc[11:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=ng[11:0]}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=lvl[11:0]}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNd[11:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l29 lab=ng[11:0]}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=driveb}
C {lab_pin.sym} 320 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPi l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l34 lab=drive}
C {lab_pin.sym} 620 430 0 0 {name=l35 lab=driveb}
C {lab_pin.sym} 620 400 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNi l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l37 lab=driveb}
C {lab_pin.sym} 880 400 0 0 {name=l38 lab=drive}
C {lab_pin.sym} 920 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPob0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l41 lab=vref}
C {lab_pin.sym} 1180 400 0 0 {name=l42 lab=pg[0]}
C {lab_pin.sym} 1220 430 0 0 {name=l43 lab=vb0}
C {lab_pin.sym} 1220 400 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNob0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l45 lab=vb0}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=ng[0]}
C {lab_pin.sym} 1520 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPob1 l=0.13u w=0.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=vref}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=pg[1]}
C {lab_pin.sym} 20 830 0 0 {name=l51 lab=vb1}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNob1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l53 lab=vb1}
C {lab_pin.sym} 280 800 0 0 {name=l54 lab=ng[1]}
C {lab_pin.sym} 320 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPob2 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l57 lab=vref}
C {lab_pin.sym} 580 800 0 0 {name=l58 lab=pg[2]}
C {lab_pin.sym} 620 830 0 0 {name=l59 lab=vb2}
C {lab_pin.sym} 620 800 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNob2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l61 lab=vb2}
C {lab_pin.sym} 880 800 0 0 {name=l62 lab=ng[2]}
C {lab_pin.sym} 920 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPob3 l=0.13u w=0.38u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l65 lab=vref}
C {lab_pin.sym} 1180 800 0 0 {name=l66 lab=pg[3]}
C {lab_pin.sym} 1220 830 0 0 {name=l67 lab=vb3}
C {lab_pin.sym} 1220 800 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MNob3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l69 lab=vb3}
C {lab_pin.sym} 1480 800 0 0 {name=l70 lab=ng[3]}
C {lab_pin.sym} 1520 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPob4 l=0.13u w=0.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l73 lab=vref}
C {lab_pin.sym} -20 1200 0 0 {name=l74 lab=pg[4]}
C {lab_pin.sym} 20 1230 0 0 {name=l75 lab=vb4}
C {lab_pin.sym} 20 1200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNob4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l77 lab=vb4}
C {lab_pin.sym} 280 1200 0 0 {name=l78 lab=ng[4]}
C {lab_pin.sym} 320 1230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPob5 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l81 lab=vref}
C {lab_pin.sym} 580 1200 0 0 {name=l82 lab=pg[5]}
C {lab_pin.sym} 620 1230 0 0 {name=l83 lab=vb5}
C {lab_pin.sym} 620 1200 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MNob5 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l85 lab=vb5}
C {lab_pin.sym} 880 1200 0 0 {name=l86 lab=ng[5]}
C {lab_pin.sym} 920 1230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPob6 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l89 lab=vref}
C {lab_pin.sym} 1180 1200 0 0 {name=l90 lab=pg[6]}
C {lab_pin.sym} 1220 1230 0 0 {name=l91 lab=vb6}
C {lab_pin.sym} 1220 1200 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNob6 l=0.13u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l93 lab=vb6}
C {lab_pin.sym} 1480 1200 0 0 {name=l94 lab=ng[6]}
C {lab_pin.sym} 1520 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPob7 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l97 lab=vref}
C {lab_pin.sym} -20 1600 0 0 {name=l98 lab=pg[7]}
C {lab_pin.sym} 20 1630 0 0 {name=l99 lab=vb7}
C {lab_pin.sym} 20 1600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MNob7 l=0.13u w=0.58u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l101 lab=vb7}
C {lab_pin.sym} 280 1600 0 0 {name=l102 lab=ng[7]}
C {lab_pin.sym} 320 1630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MPob8 l=0.13u w=6.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l105 lab=vref}
C {lab_pin.sym} 580 1600 0 0 {name=l106 lab=pg[8]}
C {lab_pin.sym} 620 1630 0 0 {name=l107 lab=vb8}
C {lab_pin.sym} 620 1600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MNob8 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l109 lab=vb8}
C {lab_pin.sym} 880 1600 0 0 {name=l110 lab=ng[8]}
C {lab_pin.sym} 920 1630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPob9 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l113 lab=vref}
C {lab_pin.sym} 1180 1600 0 0 {name=l114 lab=pg[9]}
C {lab_pin.sym} 1220 1630 0 0 {name=l115 lab=vb9}
C {lab_pin.sym} 1220 1600 0 0 {name=l116 lab=vdd}
T {4.35 pF of net with its bus coupling; every pull-up keeps this 2.75 um a pF. nwell on vdd so a high ramp on vb9 forward-biases nothing} 1240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MNob9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l117 lab=vb9}
C {lab_pin.sym} 1480 1600 0 0 {name=l118 lab=ng[9]}
C {lab_pin.sym} 1520 1630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l120 lab=vss}
T {every pull-down keeps this 0.46 um a pF} 1540 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPobt l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l121 lab=vref}
C {lab_pin.sym} -20 2000 0 0 {name=l122 lab=pg[10]}
C {lab_pin.sym} 20 2030 0 0 {name=l123 lab=vbt}
C {lab_pin.sym} 20 2000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=MNobt l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l125 lab=vbt}
C {lab_pin.sym} 280 2000 0 0 {name=l126 lab=ng[10]}
C {lab_pin.sym} 320 2030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 320 2000 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MPobo l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l129 lab=vref}
C {lab_pin.sym} 580 2000 0 0 {name=l130 lab=pg[11]}
C {lab_pin.sym} 620 2030 0 0 {name=l131 lab=vbo}
C {lab_pin.sym} 620 2000 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MNobo l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=l133 lab=vbo}
C {lab_pin.sym} 880 2000 0 0 {name=l134 lab=ng[11]}
C {lab_pin.sym} 920 2030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 920 2000 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MPsi l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1180 2000 0 0 {name=l138 lab=lvl[12]}
C {lab_pin.sym} 1220 2030 0 0 {name=l139 lab=sg}
C {lab_pin.sym} 1220 2000 0 0 {name=l140 lab=vdd}
T {shift group is never released} 1240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MNsi l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l141 lab=sg}
C {lab_pin.sym} 1480 2000 0 0 {name=l142 lab=lvl[12]}
C {lab_pin.sym} 1520 2030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPobs l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l145 lab=vref}
C {lab_pin.sym} -20 2400 0 0 {name=l146 lab=sg}
C {lab_pin.sym} 20 2430 0 0 {name=l147 lab=vbs}
C {lab_pin.sym} 20 2400 0 0 {name=l148 lab=vdd}
T {10 units, same rc as b3} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MNobs l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l149 lab=vbs}
C {lab_pin.sym} 280 2400 0 0 {name=l150 lab=sg}
C {lab_pin.sym} 320 2430 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNtop l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l161 lab=vtop}
C {lab_pin.sym} 1180 2400 0 0 {name=l162 lab=sample}
C {lab_pin.sym} 1220 2430 0 0 {name=l163 lab=vcm}
C {lab_pin.sym} 1220 2400 0 0 {name=l164 lab=vss}
T {top plate to vcm, nmos alone: a pmos's gate at vdd saw 1.68 V to the top plate at the ramp's peak, and at vcm 0.4 V it barely conducts} 1240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNref l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l169 lab=vrp}
C {lab_pin.sym} -20 2800 0 0 {name=l170 lab=sample}
C {lab_pin.sym} 20 2830 0 0 {name=l171 lab=vcm}
C {lab_pin.sym} 20 2800 0 0 {name=l172 lab=vss}
T {0.3 of the top switch, as 2 pF is of 6.9 pF: equal injection step} 40 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2800 0 0 {name=Cref model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2770 0 0 {name=l177 lab=vrp}
C {lab_pin.sym} 600 2830 0 0 {name=l178 lab=vss}
T {reference plate, 1.95 pF} 640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2800 0 0 {name=Rvh w=0.5e-6 l=22.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2770 0 0 {name=l179 lab=vref}
C {lab_pin.sym} 900 2830 0 0 {name=l180 lab=vcm}
T {11.8 kOhm a leg, 34 uA from vref} 940 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2800 0 0 {name=Rvl w=0.5e-6 l=22.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l181 lab=vcm}
C {lab_pin.sym} 1200 2830 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2800 0 0 {name=Cvcm[20:0] model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2770 0 0 {name=l183 lab=vcm}
C {lab_pin.sym} 1500 2830 0 0 {name=l184 lab=vss}
T {50 pF: restart step recovers in 2 us} 1540 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPre l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l186 lab=ramp_en}
C {lab_pin.sym} 20 3230 0 0 {name=l187 lab=renb}
C {lab_pin.sym} 20 3200 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3200 0 0 {name=MNre l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3170 0 0 {name=l189 lab=renb}
C {lab_pin.sym} 280 3200 0 0 {name=l190 lab=ramp_en}
C {lab_pin.sym} 320 3230 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 320 3200 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=MPvh l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l193 lab=vref}
C {lab_pin.sym} 580 3200 0 0 {name=l194 lab=renb}
C {lab_pin.sym} 620 3230 0 0 {name=l195 lab=vh}
C {lab_pin.sym} 620 3200 0 0 {name=l196 lab=vdd}
T {450 Ohm at ss_cold} 640 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 3200 0 0 {name=Rsh w=1e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3170 0 0 {name=l197 lab=vh}
C {lab_pin.sym} 900 3230 0 0 {name=l198 lab=vcm}
T {1.8 kOhm, with the switch 2.2 kOhm} 940 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3200 0 0 {name=Rsl w=1e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3170 0 0 {name=l199 lab=vcm}
C {lab_pin.sym} 1200 3230 0 0 {name=l200 lab=vl}
T {2.05 kOhm, balances the pmos leg} 1240 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3200 0 0 {name=MNvl l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l201 lab=vl}
C {lab_pin.sym} 1480 3200 0 0 {name=l202 lab=ramp_en}
C {lab_pin.sym} 1520 3230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1520 3200 0 0 {name=l204 lab=vss}
T {200 Ohm} 1540 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=Cvref[39:0] model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l205 lab=vref}
C {lab_pin.sym} 0 3630 0 0 {name=l206 lab=vss}
T {96 pF: msb step dips vref 13 mV, tau 1 ns} 40 3640 0 0 0.2 0.2 {}
T {2.27 pF of net} 640 1640 0 0 0.2 0.2 {}
T {2.27 pF of net} 940 1670 0 0 0.2 0.2 {}
T {1.27 pF of net} 40 1640 0 0 0.2 0.2 {}
T {1.27 pF of net} 340 1670 0 0 0.2 0.2 {}
T {0.68 pF of net} 1240 1240 0 0 0.2 0.2 {}
T {0.68 pF of net} 1540 1270 0 0 0.2 0.2 {}
T {0.47 pF of net, half of it coupling to the b4, b7 and b6 buses} 640 1240 0 0 0.2 0.2 {}
T {0.47 pF of net} 940 1270 0 0 0.2 0.2 {}
T {0.28 pF of net, half of it coupling to the b5 and b3 buses} 40 1240 0 0 0.2 0.2 {}
T {kit minimum} 340 1270 0 0 0.2 0.2 {}
T {0.14 pF of net} 1240 840 0 0 0.2 0.2 {}
T {kit minimum} 1540 870 0 0 0.2 0.2 {}
T {80 fF of net} 640 840 0 0 0.2 0.2 {}
T {kit minimum} 940 870 0 0 0.2 0.2 {}
T {62 fF of net} 40 840 0 0 0.2 0.2 {}
T {kit minimum} 340 870 0 0 0.2 0.2 {}
T {kit minimum} 1240 440 0 0 0.2 0.2 {}
T {kit minimum} 1540 470 0 0 0.2 0.2 {}
T {kit minimum} 40 2040 0 0 0.2 0.2 {}
T {kit minimum} 340 2070 0 0 0.2 0.2 {}
T {0.12 pF of net} 640 2040 0 0 0.2 0.2 {}
T {kit minimum} 940 2070 0 0 0.2 0.2 {}
