v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vtop}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vb9}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vb8}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vb7}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vb6}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vb5}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vb4}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vb3}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vb2}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vb1}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vb0}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vbt}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vbo}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vbs}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cb9[511:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vtop}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vb9}
T {unit 2 x 2 um, 6.3 fF: 0.5 % matching, 6.5 pF sampled} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cb8[255:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=vtop}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=vb8}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cb7[127:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=vtop}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vb7}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cb6[63:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=vtop}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=vb6}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cb5[31:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=vtop}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=vb5}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Cb4[15:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=vtop}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=vb4}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cb3[7:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l13 lab=vtop}
C {lab_pin.sym} 0 430 0 0 {name=l14 lab=vb3}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=Cb2[3:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l15 lab=vtop}
C {lab_pin.sym} 300 430 0 0 {name=l16 lab=vb2}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=Cb1[1:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l17 lab=vtop}
C {lab_pin.sym} 600 430 0 0 {name=l18 lab=vb1}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=Cb0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l19 lab=vtop}
C {lab_pin.sym} 900 430 0 0 {name=l20 lab=vb0}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=Cbt model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l21 lab=vtop}
C {lab_pin.sym} 1200 430 0 0 {name=l22 lab=vbt}
T {termination unit, ground in conversion} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=Cbo[7:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l23 lab=vtop}
C {lab_pin.sym} 1500 430 0 0 {name=l24 lab=vbo}
T {8 offset units lift code 1 to 9 LSB} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Cbs[9:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l25 lab=vtop}
C {lab_pin.sym} 0 830 0 0 {name=l26 lab=vbs}
T {10 shift units, to vref with shift_en} 40 840 0 0 0.2 0.2 {}
