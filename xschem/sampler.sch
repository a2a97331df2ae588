v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vin}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vramp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=track}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ramp_en}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vb9}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vb8}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vb7}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vb6}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vb5}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vb4}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vb3}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vb2}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vb1}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vb0}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vbt}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vbo}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cb[2:0] model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=t[2:0]}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bb[2:0]}
T {0.49 pF: gate reaches vs + 1.15 V over 20 fF} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mc[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=mcs[2:0]}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=g[2:0]}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=t[2:0]}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=t[2:0]}
T {recharge in hold, with mc2; nwell rides on t} 340 40 0 0 0.2 0.2 {}
T {bottom plate to ground in hold, with mb2} 640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mb[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=bb[2:0]}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=enb[2:0]}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=mbs[2:0]}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Ms[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=vs}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=g[2:0]}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=bb[2:0]}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
T {bottom plate onto vs} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mp[2] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=t[2]}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=x[2]}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=g[2]}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=t[2]}
T {passes t to the gate} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mx[2:1] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=x[2:1]}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=enb[2:1]}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=bb[2:1]}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
T {with mi a transmission gate: holds x at vs, so mp sees a full vdd, and lets go of x as the track ends (an nmos on g kept feeding bb from mxp)} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mi[2:1] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l23 lab=x[2:1]}
C {lab_pin.sym} -20 400 0 0 {name=l24 lab=en[2:1]}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=bb[2:1]}
C {lab_pin.sym} 20 400 0 0 {name=l26 lab=vss}
T {starts the boost} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=Mxp[2:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l28 lab=en[2:0]}
C {lab_pin.sym} 320 430 0 0 {name=l29 lab=x[2:0]}
C {lab_pin.sym} 320 400 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mgc[2:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l31 lab=g[2:0]}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 620 430 0 0 {name=l33 lab=gc[2:0]}
C {lab_pin.sym} 620 400 0 0 {name=l34 lab=vss}
T {cascode: pull-down drain kept under vdd; wide against a narrow mg3, so gc stays near vdd - vt while the gate falls from vs + vdd} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=Mg[2:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l35 lab=gc[2:0]}
C {lab_pin.sym} 880 400 0 0 {name=l36 lab=enb[2:0]}
C {lab_pin.sym} 920 430 0 0 {name=l37 lab=gs[2:0]}
C {lab_pin.sym} 920 400 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Mswb9 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l39 lab=vb9}
C {lab_pin.sym} 1180 400 0 0 {name=l40 lab=g[0]}
C {lab_pin.sym} 1220 430 0 0 {name=l41 lab=vs}
C {lab_pin.sym} 1220 400 0 0 {name=l42 lab=vss}
T {500 Ohm: 1.6 ns on 3.2 pF, keeps the boost charge small} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Mswb8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l43 lab=vb8}
C {lab_pin.sym} 1480 400 0 0 {name=l44 lab=g[0]}
C {lab_pin.sym} 1520 430 0 0 {name=l45 lab=vs}
C {lab_pin.sym} 1520 400 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mswb7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l47 lab=vb7}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=g[0]}
C {lab_pin.sym} 20 830 0 0 {name=l49 lab=vs}
C {lab_pin.sym} 20 800 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=Mswb6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l51 lab=vb6}
C {lab_pin.sym} 280 800 0 0 {name=l52 lab=g[0]}
C {lab_pin.sym} 320 830 0 0 {name=l53 lab=vs}
C {lab_pin.sym} 320 800 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=Mswb5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l55 lab=vb5}
C {lab_pin.sym} 580 800 0 0 {name=l56 lab=g[0]}
C {lab_pin.sym} 620 830 0 0 {name=l57 lab=vs}
C {lab_pin.sym} 620 800 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=Mswb4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l59 lab=vb4}
C {lab_pin.sym} 880 800 0 0 {name=l60 lab=g[0]}
C {lab_pin.sym} 920 830 0 0 {name=l61 lab=vs}
C {lab_pin.sym} 920 800 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=Mswb3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l63 lab=vb3}
C {lab_pin.sym} 1180 800 0 0 {name=l64 lab=g[0]}
C {lab_pin.sym} 1220 830 0 0 {name=l65 lab=vs}
C {lab_pin.sym} 1220 800 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=Mswb2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l67 lab=vb2}
C {lab_pin.sym} 1480 800 0 0 {name=l68 lab=g[0]}
C {lab_pin.sym} 1520 830 0 0 {name=l69 lab=vs}
C {lab_pin.sym} 1520 800 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mswb1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l71 lab=vb1}
C {lab_pin.sym} -20 1200 0 0 {name=l72 lab=g[0]}
C {lab_pin.sym} 20 1230 0 0 {name=l73 lab=vs}
C {lab_pin.sym} 20 1200 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=Mswb0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l75 lab=vb0}
C {lab_pin.sym} 280 1200 0 0 {name=l76 lab=g[0]}
C {lab_pin.sym} 320 1230 0 0 {name=l77 lab=vs}
C {lab_pin.sym} 320 1200 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mswbt l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l79 lab=vbt}
C {lab_pin.sym} 580 1200 0 0 {name=l80 lab=g[0]}
C {lab_pin.sym} 620 1230 0 0 {name=l81 lab=vs}
C {lab_pin.sym} 620 1200 0 0 {name=l82 lab=vss}
T {0.3u so that vbt keeps up with vs as the track opens (at 0.15u the gate rose 1.66 V above vbt with the ramp at its clamp); two fingers share one drain, so vbt's junction stays near that of 0.15u} 640 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=Mswbo l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l83 lab=vbo}
C {lab_pin.sym} 880 1200 0 0 {name=l84 lab=g[0]}
C {lab_pin.sym} 920 1230 0 0 {name=l85 lab=vs}
C {lab_pin.sym} 920 1200 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mv1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l87 lab=vin}
C {lab_pin.sym} 1180 1200 0 0 {name=l88 lab=g[1]}
C {lab_pin.sym} 1220 1230 0 0 {name=l89 lab=vm}
C {lab_pin.sym} 1220 1200 0 0 {name=l90 lab=vss}
T {150 Ohm each, small against the 1 kOhm source} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=Mv2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l91 lab=vm}
C {lab_pin.sym} 1480 1200 0 0 {name=l92 lab=g[1]}
C {lab_pin.sym} 1520 1230 0 0 {name=l93 lab=vs}
C {lab_pin.sym} 1520 1200 0 0 {name=l94 lab=vss}
T {second series switch: vs leakage is independent of vin} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mvc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l95 lab=vm}
C {lab_pin.sym} -20 1600 0 0 {name=l96 lab=ramp_en}
C {lab_pin.sym} 20 1630 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l98 lab=vss}
T {midpoint clamp in self-test} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=Mr l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l99 lab=vramp}
C {lab_pin.sym} 280 1600 0 0 {name=l100 lab=g[2]}
C {lab_pin.sym} 320 1630 0 0 {name=l101 lab=vs}
C {lab_pin.sym} 320 1600 0 0 {name=l102 lab=vss}
T {ramp onto vs, tau 3 ns on 4.9 pF} 340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=Mpe0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l104 lab=track}
C {lab_pin.sym} 620 1630 0 0 {name=l105 lab=enb[0]}
C {lab_pin.sym} 620 1600 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=Mne0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l107 lab=enb[0]}
C {lab_pin.sym} 880 1600 0 0 {name=l108 lab=track}
C {lab_pin.sym} 920 1630 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=Mpe1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l112 lab=enb[0]}
C {lab_pin.sym} 1220 1630 0 0 {name=l113 lab=en[0]}
C {lab_pin.sym} 1220 1600 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=Mne1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l115 lab=en[0]}
C {lab_pin.sym} 1480 1600 0 0 {name=l116 lab=enb[0]}
C {lab_pin.sym} 1520 1630 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=Mpr l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l120 lab=ramp_en}
C {lab_pin.sym} 20 2030 0 0 {name=l121 lab=renb}
C {lab_pin.sym} 20 2000 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=Mnr l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l123 lab=renb}
C {lab_pin.sym} 280 2000 0 0 {name=l124 lab=ramp_en}
C {lab_pin.sym} 320 2030 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 320 2000 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=Mpv1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 580 2000 0 0 {name=l128 lab=enb[0]}
C {lab_pin.sym} 620 2030 0 0 {name=l129 lab=nv}
C {lab_pin.sym} 620 2000 0 0 {name=l130 lab=vdd}
T {nor: vin path tracks in normal mode} 640 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=Mpv2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=l131 lab=nv}
C {lab_pin.sym} 880 2000 0 0 {name=l132 lab=ramp_en}
C {lab_pin.sym} 920 2030 0 0 {name=l133 lab=en[1]}
C {lab_pin.sym} 920 2000 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=Mnv1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l135 lab=en[1]}
C {lab_pin.sym} 1180 2000 0 0 {name=l136 lab=enb[0]}
C {lab_pin.sym} 1220 2030 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=Mnv2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l139 lab=en[1]}
C {lab_pin.sym} 1480 2000 0 0 {name=l140 lab=ramp_en}
C {lab_pin.sym} 1520 2030 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mpq1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l144 lab=enb[0]}
C {lab_pin.sym} 20 2430 0 0 {name=l145 lab=nq}
C {lab_pin.sym} 20 2400 0 0 {name=l146 lab=vdd}
T {nor: ramp path tracks in self-test} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=Mpq2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l147 lab=nq}
C {lab_pin.sym} 280 2400 0 0 {name=l148 lab=renb}
C {lab_pin.sym} 320 2430 0 0 {name=l149 lab=en[2]}
C {lab_pin.sym} 320 2400 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=Mnq1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l151 lab=en[2]}
C {lab_pin.sym} 580 2400 0 0 {name=l152 lab=enb[0]}
C {lab_pin.sym} 620 2430 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=Mnq2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l155 lab=en[2]}
C {lab_pin.sym} 880 2400 0 0 {name=l156 lab=renb}
C {lab_pin.sym} 920 2430 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=Mpb[2:1] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=l160 lab=en[2:1]}
C {lab_pin.sym} 1220 2430 0 0 {name=l161 lab=enb[2:1]}
C {lab_pin.sym} 1220 2400 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=Mnb[2:1] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l163 lab=enb[2:1]}
C {lab_pin.sym} 1480 2400 0 0 {name=l164 lab=en[2:1]}
C {lab_pin.sym} 1520 2430 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1520 2400 0 0 {name=l166 lab=vss}
C {capa.sym} 0 2800 0 0 {name=Cwvs value=30f m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l167 lab=vs}
C {lab_pin.sym} 0 2830 0 0 {name=l168 lab=vss}
T {estimated wire load of vs, 100 um across the array} 40 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=Mb2[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l301 lab=mbs[2:0]}
C {lab_pin.sym} -20 3200 0 0 {name=l302 lab=enbd[2:0]}
C {lab_pin.sym} 20 3230 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l304 lab=vss}
T {grounds bb only after the delayed enb: the boosted gate falls first, so ms never drags vs low} 40 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=Mdp1[2:0] l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3170 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 280 3200 0 0 {name=l306 lab=gd[2:0]}
C {lab_pin.sym} 320 3230 0 0 {name=l307 lab=enbh[2:0]}
C {lab_pin.sym} 320 3200 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=Mdn1[2:0] l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l309 lab=enbh[2:0]}
C {lab_pin.sym} 580 3200 0 0 {name=l310 lab=gd[2:0]}
C {lab_pin.sym} 620 3230 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 620 3200 0 0 {name=l312 lab=vss}
T {long channels delay the plate ground past the gate fall} 340 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3200 0 0 {name=Mdp2[2:0] l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3170 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 880 3200 0 0 {name=l314 lab=enbh[2:0]}
C {lab_pin.sym} 920 3230 0 0 {name=l315 lab=enbd[2:0]}
C {lab_pin.sym} 920 3200 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=Mdn2[2:0] l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l317 lab=enbd[2:0]}
C {lab_pin.sym} 1180 3200 0 0 {name=l318 lab=enbh[2:0]}
C {lab_pin.sym} 1220 3230 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1220 3200 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3200 0 0 {name=Mc2[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 1480 3200 0 0 {name=l322 lab=enbh[2:0]}
C {lab_pin.sym} 1520 3230 0 0 {name=l323 lab=mcs[2:0]}
C {lab_pin.sym} 1520 3200 0 0 {name=l324 lab=t[2:0]}
T {recharges t only after the delayed en falls: mc alone turned on while ms still joined bb to vs, and the top plate's fall dragged vs down} 1540 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=Mg3[2:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l325 lab=gs[2:0]}
C {lab_pin.sym} -20 3600 0 0 {name=l326 lab=gd[2:0]}
C {lab_pin.sym} 20 3630 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l328 lab=vss}
T {gate pull-down waits for gd, so mxp has turned mp off before the gate falls} 40 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3600 0 0 {name=Mdp0[2:0] l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3570 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 280 3600 0 0 {name=l330 lab=en[2:0]}
C {lab_pin.sym} 320 3630 0 0 {name=l331 lab=gd[2:0]}
C {lab_pin.sym} 320 3600 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=Mdn0[2:0] l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l333 lab=gd[2:0]}
C {lab_pin.sym} 580 3600 0 0 {name=l334 lab=en[2:0]}
C {lab_pin.sym} 620 3630 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 620 3600 0 0 {name=l336 lab=vss}
T {turn-off order: x high, gate low (gd), top plate recharged (enbh), bottom plate grounded (enbd)} 340 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 4000 0 0 {name=Cgd[2:0] model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 3970 0 0 {name=l349 lab=gd[2:0]}
C {lab_pin.sym} 900 4030 0 0 {name=l350 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 4000 0 0 {name=Cenbh[2:0] model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3970 0 0 {name=l351 lab=enbh[2:0]}
C {lab_pin.sym} 1200 4030 0 0 {name=l352 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 4000 0 0 {name=Cenbd[2:0] model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 3970 0 0 {name=l353 lab=enbd[2:0]}
C {lab_pin.sym} 1500 4030 0 0 {name=l354 lab=vss}
T {25 fF on each delay node: the long inverters' input edges overshot these nodes by 0.45 V, past 1.65 V on the next gate} 1240 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=Mp[1] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4370 0 0 {name=l401 lab=t[1]}
C {lab_pin.sym} -20 4400 0 0 {name=l402 lab=x[1]}
C {lab_pin.sym} 20 4430 0 0 {name=l403 lab=g[1]}
C {lab_pin.sym} 20 4400 0 0 {name=l404 lab=t[1]}
T {0.5u: the input switches' gate rises slower, so bb[1] dips less below ground before ms closes and mxp stays under 1.65 V} 40 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4400 0 0 {name=Mp[0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4370 0 0 {name=l405 lab=t[0]}
C {lab_pin.sym} 580 4400 0 0 {name=l406 lab=x[0]}
C {lab_pin.sym} 620 4430 0 0 {name=l407 lab=g[0]}
C {lab_pin.sym} 620 4400 0 0 {name=l408 lab=t[0]}
T {passes t to the gate} 640 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4400 0 0 {name=Mx[0] l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4370 0 0 {name=l409 lab=x[0]}
C {lab_pin.sym} 880 4400 0 0 {name=l410 lab=enb[0]}
C {lab_pin.sym} 920 4430 0 0 {name=l411 lab=bb[0]}
C {lab_pin.sym} 920 4400 0 0 {name=l412 lab=vdd}
T {weak, with mi[0]} 940 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4400 0 0 {name=Mi[0] l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4370 0 0 {name=l413 lab=x[0]}
C {lab_pin.sym} 1180 4400 0 0 {name=l414 lab=en[0]}
C {lab_pin.sym} 1220 4430 0 0 {name=l415 lab=bb[0]}
C {lab_pin.sym} 1220 4400 0 0 {name=l416 lab=vss}
T {weak, so x[0] misses most of bb[0]'s dip below ground as the track opens and mxp[0] stays under 1.65 V} 1240 4440 0 0 0.2 0.2 {}
