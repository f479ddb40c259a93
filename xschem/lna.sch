v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 30 0 0 {name=p2 lab=src}
C {iopin.sym} -400 60 0 0 {name=p3 lab=tp}
C {iopin.sym} -400 90 0 0 {name=p4 lab=tn}
C {iopin.sym} -400 120 0 0 {name=p5 lab=ilna}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=g}
T {1 pF coupling, part of the input match} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 0 0 0 {name=R1 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=ilna}
C {lab_pin.sym} 520 30 0 0 {name=l4 lab=g}
T {40 kohm gate feed, far above the source impedance} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l5 lab=ilna}
C {lab_pin.sym} 1020 0 0 1 {name=l6 lab=ilna}
C {lab_pin.sym} 1060 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l8 lab=vss}
T {bias diode, 1/125 of XM2 for 2.5 mA from 20 uA} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M2 l=0.13u w=100u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l9 lab=dc}
C {lab_pin.sym} 1540 0 0 1 {name=l10 lab=g}
C {lab_pin.sym} 1580 30 0 0 {name=l11 lab=src}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=vss}
T {Gm about 30 mS at 2.5 mA, Cgs sized for the match} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M3 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=tp}
C {lab_pin.sym} -20 220 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l15 lab=dc}
C {lab_pin.sym} 20 220 0 0 {name=l16 lab=vss}
T {cascode isolates the tank from the input} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M4 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l17 lab=tn}
C {lab_pin.sym} 500 220 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 540 250 0 0 {name=l19 lab=dd}
C {lab_pin.sym} 540 220 0 0 {name=l20 lab=vss}
T {same drain load on tn as XM3 on tp} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l21 lab=dd}
C {lab_pin.sym} 1020 220 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1060 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l24 lab=vss}
T {holds the dummy cascode off} 1100 260 0 0 0.2 0.2 {}
