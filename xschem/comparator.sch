v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=clk}
C {ipin.sym} -300 200 0 0 {name=p6 lab=nbias}
C {opin.sym} -300 240 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1[3:0] w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 400 0 1 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {four copies of the 5 uA nbias diode: 20 uA} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M2 w=10u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 400 0 1 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 430 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {wide and long: low vsd for the tail at 1.08 v} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M3[1:0] w=10u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 1 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 430 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 400 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {two copies of m2: 40 uA preamp tail} 860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M4 w=64u l=0.75u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 400 0 1 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 430 0 0 {name=l15 sig_type=std_logic lab=prem}
C {lab_pin.sym} 1220 400 0 0 {name=l16 sig_type=std_logic lab=tail}
T {48 um2: 0.45 mV pair sigma; w/l 85 keeps it near weak inversion for gain} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M5 w=64u l=0.75u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 400 0 1 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1620 430 0 0 {name=l19 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1620 400 0 0 {name=l20 sig_type=std_logic lab=tail}
T {matches m4} 1660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=R1 w=1e-6 l=84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l21 sig_type=std_logic lab=prem}
C {lab_pin.sym} 2000 430 0 0 {name=l22 sig_type=std_logic lab=vss}
T {21.7 kohm: 0.43 v output common mode, gain 6 or more; 1 um wide halves the load mismatch of 0.5 um} 2060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R2 w=1e-6 l=84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l23 sig_type=std_logic lab=prep}
C {lab_pin.sym} 0 730 0 0 {name=l24 sig_type=std_logic lab=vss}
T {matches r1} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l25 sig_type=std_logic lab=prem}
C {lab_pin.sym} 400 730 0 0 {name=l26 sig_type=std_logic lab=vss}
T {small: at 7 um the preamp still carried the last decision into the next at ss_cold} 460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=C2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l27 sig_type=std_logic lab=prep}
C {lab_pin.sym} 800 730 0 0 {name=l28 sig_type=std_logic lab=vss}
T {matches c1} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=M6 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 700 0 1 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 730 0 0 {name=l31 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 700 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {drives the long latch tail switch and the reset gates} 1260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=M7 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l33 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1580 700 0 1 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1620 730 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l36 sig_type=std_logic lab=vss}
T {fast fall starts evaluation} 1660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=M8 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 700 0 1 {name=l38 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2020 730 0 0 {name=l39 sig_type=std_logic lab=ltail}
C {lab_pin.sym} 2020 700 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {long: limits the latch current, so the input pair starts at low overdrive and outweighs the cross-coupled pairs} 2060 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M9 w=24u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l41 sig_type=std_logic lab=ltail}
C {lab_pin.sym} -20 1000 0 1 {name=l42 sig_type=std_logic lab=prem}
C {lab_pin.sym} 20 1030 0 0 {name=l43 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 1000 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {input pair: wide for low overdrive, 0.5 um against length mismatch} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M10 w=24u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l45 sig_type=std_logic lab=ltail}
C {lab_pin.sym} 380 1000 0 1 {name=l46 sig_type=std_logic lab=prep}
C {lab_pin.sym} 420 1030 0 0 {name=l47 sig_type=std_logic lab=db}
C {lab_pin.sym} 420 1000 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {matches m9} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M11 w=4u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l49 sig_type=std_logic lab=da}
C {lab_pin.sym} 780 1000 0 1 {name=l50 sig_type=std_logic lab=latm}
C {lab_pin.sym} 820 1030 0 0 {name=l51 sig_type=std_logic lab=latp}
C {lab_pin.sym} 820 1000 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {cross-coupled: area for offset, short enough for 2.5 ns at ss_cold} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M12 w=4u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l53 sig_type=std_logic lab=db}
C {lab_pin.sym} 1180 1000 0 1 {name=l54 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1220 1030 0 0 {name=l55 sig_type=std_logic lab=latm}
C {lab_pin.sym} 1220 1000 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {matches m11} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M13 w=4u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l57 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1580 1000 0 1 {name=l58 sig_type=std_logic lab=latm}
C {lab_pin.sym} 1620 1030 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l60 sig_type=std_logic lab=vss}
T {cross-coupled, pulls the loser down: 1 um2 for offset} 1660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=M14 w=4u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l61 sig_type=std_logic lab=latm}
C {lab_pin.sym} 1980 1000 0 1 {name=l62 sig_type=std_logic lab=latp}
C {lab_pin.sym} 2020 1030 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l64 sig_type=std_logic lab=vss}
T {matches m13} 2060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M15 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l65 sig_type=std_logic lab=latp}
C {lab_pin.sym} -20 1300 0 1 {name=l66 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1330 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l68 sig_type=std_logic lab=vss}
T {reset: at 0.5 um the last decision was still on the latch at ss_cold 31 ns later} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=M16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l69 sig_type=std_logic lab=latm}
C {lab_pin.sym} 380 1300 0 1 {name=l70 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 1330 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l72 sig_type=std_logic lab=vss}
T {matches m15} 460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M17 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l73 sig_type=std_logic lab=da}
C {lab_pin.sym} 780 1300 0 1 {name=l74 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 820 1330 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l76 sig_type=std_logic lab=vss}
T {reset clears memory at da, as wide as m15} 860 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M18 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l77 sig_type=std_logic lab=db}
C {lab_pin.sym} 1180 1300 0 1 {name=l78 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 1330 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l80 sig_type=std_logic lab=vss}
T {matches m17} 1260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=M19 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1300 0 1 {name=l202 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1620 1330 0 0 {name=l203 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 1300 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {nand latch: out rises when latp wins} 1660 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=M20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1300 0 1 {name=l206 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2020 1330 0 0 {name=l207 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 1300 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {matches m19} 2060 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l209 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1600 0 1 {name=l210 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 20 1630 0 0 {name=l211 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 1600 0 0 {name=l212 sig_type=std_logic lab=vss}
T {series pair: as strong as the pmos} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=M22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l213 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 1600 0 1 {name=l214 sig_type=std_logic lab=outb}
C {lab_pin.sym} 420 1630 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l216 sig_type=std_logic lab=vss}
T {matches m21} 460 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1600 0 1 {name=l218 sig_type=std_logic lab=lmb}
C {lab_pin.sym} 820 1630 0 0 {name=l219 sig_type=std_logic lab=outb}
C {lab_pin.sym} 820 1600 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {matches m19} 860 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=M24 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1600 0 1 {name=l222 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 1630 0 0 {name=l223 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1220 1600 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {matches m19} 1260 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=M25 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l225 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1580 1600 0 1 {name=l226 sig_type=std_logic lab=lmb}
C {lab_pin.sym} 1620 1630 0 0 {name=l227 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1620 1600 0 0 {name=l228 sig_type=std_logic lab=vss}
T {matches m21} 1660 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=M26 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l229 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1980 1600 0 1 {name=l230 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 1630 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l232 sig_type=std_logic lab=vss}
T {matches m21} 2060 1640 0 0 0.2 0.2 {}
C {capa.sym} 0 1900 0 0 {name=C3 value=5f m=1}
C {lab_pin.sym} 0 1870 0 0 {name=l113 sig_type=std_logic lab=prem}
C {lab_pin.sym} 0 1930 0 0 {name=l114 sig_type=std_logic lab=vss}
T {estimated wire load, preamp to latch} 60 1940 0 0 0.2 0.2 {}
C {capa.sym} 400 1900 0 0 {name=C4 value=5f m=1}
C {lab_pin.sym} 400 1870 0 0 {name=l115 sig_type=std_logic lab=prep}
C {lab_pin.sym} 400 1930 0 0 {name=l116 sig_type=std_logic lab=vss}
T {estimated wire load, preamp to latch} 460 1940 0 0 0.2 0.2 {}
C {capa.sym} 800 1900 0 0 {name=C5 value=20f m=1}
C {lab_pin.sym} 800 1870 0 0 {name=l117 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 1930 0 0 {name=l118 sig_type=std_logic lab=vss}
T {estimated wire load, route to sar_ctrl} 860 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=M27 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1900 0 1 {name=l234 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1220 1930 0 0 {name=l235 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1220 1900 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {buffer: the latch sees the same load whatever the last decision} 1260 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1900 0 0 {name=M28 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 0 {name=l237 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1580 1900 0 1 {name=l238 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1620 1930 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1900 0 0 {name=l240 sig_type=std_logic lab=vss}
T {buffer nmos} 1660 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1900 0 0 {name=M29 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1900 0 1 {name=l242 sig_type=std_logic lab=latm}
C {lab_pin.sym} 2020 1930 0 0 {name=l243 sig_type=std_logic lab=lmb}
C {lab_pin.sym} 2020 1900 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {matches m27} 2060 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M30 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l245 sig_type=std_logic lab=lmb}
C {lab_pin.sym} -20 2200 0 1 {name=l246 sig_type=std_logic lab=latm}
C {lab_pin.sym} 20 2230 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l248 sig_type=std_logic lab=vss}
T {matches m28} 60 2240 0 0 0.2 0.2 {}
