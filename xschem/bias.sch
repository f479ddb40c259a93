v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode for
iref, 10 uA} -870 160 0 0 0.2 0.2 {}
T {19.2 uA into the PMOS diode, so pbias settles within 0.5 us} -525 232 0 0 0.2 0.2 {}
T {breaks the PMOS branch
when en is low} -525 -50 0 0 0.2 0.2 {}
T {PMOS diode,
unit 2.4 uA} -490 -195 0 0 0.2 0.2 {}
T {holds pbias at vdd
when en is low} -880 -135 0 0 0.2 0.2 {}
T {estimated wire load} 1455 -38 0 0 0.2 0.2 {}
T {enable inverter} -290 225 0 0 0.2 0.2 {}
T {19.2 uA} -130 -70 0 0 0.2 0.2 {}
T {9.6 uA} 110 -70 0 0 0.2 0.2 {}
T {19.2 uA} 350 -70 0 0 0.2 0.2 {}
T {4.8 uA} 590 -70 0 0 0.2 0.2 {}
T {4.8 uA, ramp
slope reference} 830 -70 0 0 0.2 0.2 {}
T {38.4 uA, base legs'
reference} 1070 -70 0 0 0.2 0.2 {}
T {at vss when off} -130 160 0 0 0.2 0.2 {}
T {at vss when off} 110 160 0 0 0.2 0.2 {}
T {at vss when off} 350 160 0 0 0.2 0.2 {}
T {at vss when off} 590 160 0 0 0.2 0.2 {}
T {at vss when off} 830 160 0 0 0.2 0.2 {}
T {at vss when off} 1070 160 0 0 0.2 0.2 {}
T {38.4 uA, code legs'
reference} 1310 -70 0 0 0.2 0.2 {}
T {at vss when off} 1310 160 0 0 0.2 0.2 {}
N -800 -240 -700 -240 {}
N -700 -240 -540 -240 {}
N -540 -240 -140 -240 {}
N -140 -240 100 -240 {}
N 100 -240 340 -240 {}
N 340 -240 580 -240 {}
N 580 -240 820 -240 {}
N 820 -240 1060 -240 {}
N 1060 -240 1300 -240 {}
N -800 260 -700 260 {}
N -700 260 -540 260 {}
N -540 260 -300 260 {}
N -300 260 -140 260 {}
N -140 260 100 260 {}
N 100 260 340 260 {}
N 340 260 580 260 {}
N 580 260 820 260 {}
N 820 260 1060 260 {}
N 1060 260 1300 260 {}
N -700 -170 -700 -200 {}
N -700 -200 -700 -240 {}
N -700 -140 -700 -110 {}
N -700 -110 -540 -110 {}
N -780 -170 -740 -170 {}
N -540 -170 -540 -200 {}
N -540 -200 -540 -240 {}
N -540 -140 -540 -110 {}
N -540 -110 -540 30 {}
N -500 -170 -500 -110 {}
N -540 -110 -500 -110 {}
N -500 -110 -180 -110 {}
N -180 -110 60 -110 {}
N 60 -110 300 -110 {}
N 300 -110 540 -110 {}
N 540 -110 780 -110 {}
N 780 -110 1020 -110 {}
N 1020 -110 1260 -110 {}
N 1260 -110 1440 -110 {}
N 1440 -110 1440 -90 {}
N 1440 -30 1440 10 {}
N -620 60 -580 60 {}
N -540 90 -540 150 {}
N -540 60 -480 60 {}
N -660 180 -620 180 {}
N -620 180 -580 180 {}
N -700 150 -700 120 {}
N -700 120 -620 120 {}
N -620 120 -620 180 {}
N -800 120 -700 120 {}
N -700 180 -700 210 {}
N -700 210 -700 260 {}
N -540 180 -540 210 {}
N -540 210 -540 260 {}
N -300 40 -300 10 {}
N -300 10 -300 -20 {}
N -300 70 -300 100 {}
N -300 100 -300 130 {}
N -340 40 -340 100 {}
N -340 100 -340 160 {}
N -440 100 -340 100 {}
N -300 160 -300 190 {}
N -300 190 -300 260 {}
N -300 100 -220 100 {}
N -220 100 -220 200 {}
N -220 200 -180 200 {}
N -180 200 60 200 {}
N 60 200 300 200 {}
N 300 200 540 200 {}
N 540 200 780 200 {}
N 780 200 1020 200 {}
N 1020 200 1260 200 {}
N -180 -170 -180 -110 {}
N -140 -170 -140 -200 {}
N -140 -200 -140 -240 {}
N -140 -140 -140 20 {}
N -140 20 -140 90 {}
N -140 20 -100 20 {}
N -180 120 -180 200 {}
N -140 120 -140 150 {}
N -140 150 -140 260 {}
N 60 -170 60 -110 {}
N 100 -170 100 -200 {}
N 100 -200 100 -240 {}
N 100 -140 100 20 {}
N 100 20 100 90 {}
N 100 20 140 20 {}
N 60 120 60 200 {}
N 100 120 100 150 {}
N 100 150 100 260 {}
N 300 -170 300 -110 {}
N 340 -170 340 -200 {}
N 340 -200 340 -240 {}
N 340 -140 340 20 {}
N 340 20 340 90 {}
N 340 20 380 20 {}
N 300 120 300 200 {}
N 340 120 340 150 {}
N 340 150 340 260 {}
N 540 -170 540 -110 {}
N 580 -170 580 -200 {}
N 580 -200 580 -240 {}
N 580 -140 580 20 {}
N 580 20 580 90 {}
N 580 20 620 20 {}
N 540 120 540 200 {}
N 580 120 580 150 {}
N 580 150 580 260 {}
N 780 -170 780 -110 {}
N 820 -170 820 -200 {}
N 820 -200 820 -240 {}
N 820 -140 820 20 {}
N 820 20 820 90 {}
N 820 20 860 20 {}
N 780 120 780 200 {}
N 820 120 820 150 {}
N 820 150 820 260 {}
N 1020 -170 1020 -110 {}
N 1060 -170 1060 -200 {}
N 1060 -200 1060 -240 {}
N 1060 -140 1060 20 {}
N 1060 20 1060 90 {}
N 1060 20 1100 20 {}
N 1020 120 1020 200 {}
N 1060 120 1060 150 {}
N 1060 150 1060 260 {}
N 1260 -170 1260 -110 {}
N 1300 -170 1300 -200 {}
N 1300 -200 1300 -240 {}
N 1300 -140 1300 20 {}
N 1300 20 1300 90 {}
N 1300 20 1340 20 {}
N 1260 120 1260 200 {}
N 1300 120 1300 150 {}
N 1300 150 1300 260 {}
C {iopin.sym} -800 120 0 1 {name=p1 lab=iref}
C {iopin.sym} -440 100 0 1 {name=p2 lab=en}
C {iopin.sym} -800 -240 0 1 {name=p3 lab=vdd}
C {iopin.sym} -800 260 0 1 {name=p4 lab=vss}
C {iopin.sym} -100 20 0 0 {name=p5 lab=ilna}
C {iopin.sym} 140 20 0 0 {name=p6 lab=idet}
C {iopin.sym} 380 20 0 0 {name=p7 lab=iota}
C {iopin.sym} 620 20 0 0 {name=p8 lab=ith}
C {iopin.sym} 860 20 0 0 {name=p9 lab=iramp}
C {iopin.sym} 1100 20 0 0 {name=p10 lab=itail}
C {iopin.sym} 1340 20 0 0 {name=p11 lab=ileg}
C {lab_pin.sym} -780 -170 0 0 {name=l1 lab=en}
C {lab_pin.sym} -620 60 0 0 {name=l2 lab=en}
C {lab_pin.sym} -480 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1440 10 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -300 -20 0 0 {name=l5 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 40 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 160 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 180 0 1 {name=M3 l=4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 180 0 0 {name=M4 l=4u w=0.96u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 60 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -170 0 1 {name=M6 l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -170 2 1 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -170 0 0 {name=M8 l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -170 0 0 {name=M9 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -170 0 0 {name=M10 l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -170 0 0 {name=M11 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -170 0 0 {name=M12 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -170 0 0 {name=M13 l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 120 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 120 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 120 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 120 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -170 0 0 {name=M20 l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 120 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 1440 -60 0 0 {name=Cw1 value=30f m=1}
