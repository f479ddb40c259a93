v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 30 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vramp}
C {iopin.sym} -400 90 0 0 {name=p4 lab=g0}
C {iopin.sym} -400 120 0 0 {name=p5 lab=g1}
C {iopin.sym} -400 150 0 0 {name=p6 lab=g2}
C {iopin.sym} -400 180 0 0 {name=p7 lab=g3}
C {iopin.sym} -400 210 0 0 {name=p8 lab=g4}
C {iopin.sym} -400 240 0 0 {name=p9 lab=track}
C {iopin.sym} -400 270 0 0 {name=p10 lab=idet}
C {iopin.sym} -400 300 0 0 {name=p11 lab=env}
C {iopin.sym} -400 330 0 0 {name=p12 lab=env_ref}
C {iopin.sym} -400 360 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 390 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=tn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {gm 7 mS at 0.9 mA, gm/2 reaches 2 G0} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=tn}
C {lab_pin.sym} 500 0 0 1 {name=l6 lab=tp}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {matches XM1} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=vramp}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {base of 8 units sets the lowest code} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1540 0 0 1 {name=l14 lab=gb0}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=d0}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {bit 0 switch, twice the unit} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=d0}
C {lab_pin.sym} -20 220 0 1 {name=l18 lab=vramp}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
T {bit 0, one unit} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 500 220 0 1 {name=l22 lab=gb1}
C {lab_pin.sym} 540 250 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 540 220 0 0 {name=l24 lab=vss}
T {bit 1 switch} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 1020 220 0 1 {name=l26 lab=vramp}
C {lab_pin.sym} 1060 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l28 lab=vss}
T {bit 1, two units} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=M8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1540 220 0 1 {name=l30 lab=gb2}
C {lab_pin.sym} 1580 250 0 0 {name=l31 lab=d2}
C {lab_pin.sym} 1580 220 0 0 {name=l32 lab=vss}
T {bit 2 switch} 1620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=d2}
C {lab_pin.sym} -20 440 0 1 {name=l34 lab=vramp}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vss}
T {bit 2, four units} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 500 440 0 1 {name=l38 lab=gb3}
C {lab_pin.sym} 540 470 0 0 {name=l39 lab=d3}
C {lab_pin.sym} 540 440 0 0 {name=l40 lab=vss}
T {bit 3 switch} 580 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l41 lab=d3}
C {lab_pin.sym} 1020 440 0 1 {name=l42 lab=vramp}
C {lab_pin.sym} 1060 470 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 440 0 0 {name=l44 lab=vss}
T {bit 3, eight units} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=M12 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1540 440 0 1 {name=l46 lab=gb4}
C {lab_pin.sym} 1580 470 0 0 {name=l47 lab=d4}
C {lab_pin.sym} 1580 440 0 0 {name=l48 lab=vss}
T {bit 4 switch} 1620 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M13 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=d4}
C {lab_pin.sym} -20 660 0 1 {name=l50 lab=vramp}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=vss}
T {bit 4, sixteen units} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l53 lab=gn0}
C {lab_pin.sym} 500 660 0 1 {name=l54 lab=g0}
C {lab_pin.sym} 540 690 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 660 0 0 {name=l56 lab=vss}
T {minimum inverter} 580 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l57 lab=gn0}
C {lab_pin.sym} 1020 660 0 1 {name=l58 lab=g0}
C {lab_pin.sym} 1060 630 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 660 0 0 {name=l60 lab=vdd}
T {minimum inverter} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l61 lab=gb0}
C {lab_pin.sym} 1540 660 0 1 {name=l62 lab=gn0}
C {lab_pin.sym} 1580 690 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1580 660 0 0 {name=l64 lab=vss}
T {minimum inverter} 1620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l65 lab=gb0}
C {lab_pin.sym} -20 880 0 1 {name=l66 lab=gn0}
C {lab_pin.sym} 20 850 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l68 lab=vdd}
T {minimum inverter} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l69 lab=gn1}
C {lab_pin.sym} 500 880 0 1 {name=l70 lab=g1}
C {lab_pin.sym} 540 910 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 540 880 0 0 {name=l72 lab=vss}
T {minimum inverter} 580 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 0 {name=l73 lab=gn1}
C {lab_pin.sym} 1020 880 0 1 {name=l74 lab=g1}
C {lab_pin.sym} 1060 850 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 880 0 0 {name=l76 lab=vdd}
T {minimum inverter} 1100 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 880 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l77 lab=gb1}
C {lab_pin.sym} 1540 880 0 1 {name=l78 lab=gn1}
C {lab_pin.sym} 1580 910 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1580 880 0 0 {name=l80 lab=vss}
T {minimum inverter} 1620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l81 lab=gb1}
C {lab_pin.sym} -20 1100 0 1 {name=l82 lab=gn1}
C {lab_pin.sym} 20 1070 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l84 lab=vdd}
T {minimum inverter} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l85 lab=gn2}
C {lab_pin.sym} 500 1100 0 1 {name=l86 lab=g2}
C {lab_pin.sym} 540 1130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 540 1100 0 0 {name=l88 lab=vss}
T {minimum inverter} 580 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 0 {name=l89 lab=gn2}
C {lab_pin.sym} 1020 1100 0 1 {name=l90 lab=g2}
C {lab_pin.sym} 1060 1070 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 1100 0 0 {name=l92 lab=vdd}
T {minimum inverter} 1100 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l93 lab=gb2}
C {lab_pin.sym} 1540 1100 0 1 {name=l94 lab=gn2}
C {lab_pin.sym} 1580 1130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l96 lab=vss}
T {minimum inverter} 1620 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l97 lab=gb2}
C {lab_pin.sym} -20 1320 0 1 {name=l98 lab=gn2}
C {lab_pin.sym} 20 1290 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l100 lab=vdd}
T {minimum inverter} 60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l101 lab=gn3}
C {lab_pin.sym} 500 1320 0 1 {name=l102 lab=g3}
C {lab_pin.sym} 540 1350 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 540 1320 0 0 {name=l104 lab=vss}
T {minimum inverter} 580 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1320 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 0 {name=l105 lab=gn3}
C {lab_pin.sym} 1020 1320 0 1 {name=l106 lab=g3}
C {lab_pin.sym} 1060 1290 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1060 1320 0 0 {name=l108 lab=vdd}
T {minimum inverter} 1100 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1320 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l109 lab=gb3}
C {lab_pin.sym} 1540 1320 0 1 {name=l110 lab=gn3}
C {lab_pin.sym} 1580 1350 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1580 1320 0 0 {name=l112 lab=vss}
T {minimum inverter} 1620 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l113 lab=gb3}
C {lab_pin.sym} -20 1540 0 1 {name=l114 lab=gn3}
C {lab_pin.sym} 20 1510 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1540 0 0 {name=l116 lab=vdd}
T {minimum inverter} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 0 {name=l117 lab=gn4}
C {lab_pin.sym} 500 1540 0 1 {name=l118 lab=g4}
C {lab_pin.sym} 540 1570 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 540 1540 0 0 {name=l120 lab=vss}
T {minimum inverter} 580 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1540 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l121 lab=gn4}
C {lab_pin.sym} 1020 1540 0 1 {name=l122 lab=g4}
C {lab_pin.sym} 1060 1510 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1060 1540 0 0 {name=l124 lab=vdd}
T {minimum inverter} 1100 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1540 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 0 {name=l125 lab=gb4}
C {lab_pin.sym} 1540 1540 0 1 {name=l126 lab=gn4}
C {lab_pin.sym} 1580 1570 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1580 1540 0 0 {name=l128 lab=vss}
T {minimum inverter} 1620 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l129 lab=gb4}
C {lab_pin.sym} -20 1760 0 1 {name=l130 lab=gn4}
C {lab_pin.sym} 20 1730 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l132 lab=vdd}
T {minimum inverter} 60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1760 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 0 {name=l133 lab=tp}
C {lab_pin.sym} 520 1790 0 0 {name=l134 lab=gp}
T {100 fF, couples about 75% of the tank swing} 580 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1760 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 0 {name=l135 lab=tn}
C {lab_pin.sym} 1040 1790 0 0 {name=l136 lab=gn}
T {matches XC1} 1100 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 1760 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1730 0 0 {name=l137 lab=gp}
C {lab_pin.sym} 1560 1790 0 0 {name=l138 lab=vbdet}
T {about 110 kohm, gate bias far below the RF pole} 1620 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1980 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1950 0 0 {name=l139 lab=gn}
C {lab_pin.sym} 0 2010 0 0 {name=l140 lab=vbdet}
T {matches XR1} 60 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1980 0 0 {name=M34 l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1950 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 500 1980 0 1 {name=l142 lab=gp}
C {lab_pin.sym} 540 2010 0 0 {name=l143 lab=ds}
C {lab_pin.sym} 540 1980 0 0 {name=l144 lab=vss}
T {deep subthreshold at 10 uA, 2.8 um2 for a 3 mV offset} 580 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1980 0 0 {name=M35 l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1020 1980 0 1 {name=l146 lab=gn}
C {lab_pin.sym} 1060 2010 0 0 {name=l147 lab=ds}
C {lab_pin.sym} 1060 1980 0 0 {name=l148 lab=vss}
T {matches XM34} 1100 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1980 0 0 {name=M36 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 0 {name=l149 lab=ds}
C {lab_pin.sym} 1540 1980 0 1 {name=l150 lab=idet}
C {lab_pin.sym} 1580 2010 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1580 1980 0 0 {name=l152 lab=vss}
T {20 uA sink, fast enough attack on a 1 ns peak} 1620 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l153 lab=env}
C {lab_pin.sym} -20 2200 0 1 {name=l154 lab=track}
C {lab_pin.sym} 20 2230 0 0 {name=l155 lab=ds}
C {lab_pin.sym} 20 2200 0 0 {name=l156 lab=vss}
T {hold switch, 0.15 ns with the hold cap} 60 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l157 lab=env}
C {lab_pin.sym} 500 2200 0 1 {name=l158 lab=trackb}
C {lab_pin.sym} 540 2230 0 0 {name=l159 lab=env}
C {lab_pin.sym} 540 2200 0 0 {name=l160 lab=vss}
T {half-size dummy takes back the switch charge} 580 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l161 lab=trackb}
C {lab_pin.sym} 1020 2200 0 1 {name=l162 lab=track}
C {lab_pin.sym} 1060 2230 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1060 2200 0 0 {name=l164 lab=vss}
T {dummy drive} 1100 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2200 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2230 0 0 {name=l165 lab=trackb}
C {lab_pin.sym} 1540 2200 0 1 {name=l166 lab=track}
C {lab_pin.sym} 1580 2170 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1580 2200 0 0 {name=l168 lab=vdd}
T {dummy drive} 1620 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2420 0 0 {name=C3 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2390 0 0 {name=l169 lab=env}
C {lab_pin.sym} 0 2450 0 0 {name=l170 lab=vss}
T {0.1 pF hold, kT/C noise 0.2 mV} 60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2420 0 0 {name=M38 l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2390 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 500 2420 0 1 {name=l172 lab=vbdet}
C {lab_pin.sym} 540 2450 0 0 {name=l173 lab=env_ref}
C {lab_pin.sym} 540 2420 0 0 {name=l174 lab=vss}
T {replica of XM34} 580 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2420 0 0 {name=M39 l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2390 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1020 2420 0 1 {name=l176 lab=vbdet}
C {lab_pin.sym} 1060 2450 0 0 {name=l177 lab=env_ref}
C {lab_pin.sym} 1060 2420 0 0 {name=l178 lab=vss}
T {replica of XM35} 1100 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2420 0 0 {name=M40 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2390 0 0 {name=l179 lab=env_ref}
C {lab_pin.sym} 1540 2420 0 1 {name=l180 lab=idet}
C {lab_pin.sym} 1580 2450 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1580 2420 0 0 {name=l182 lab=vss}
T {matches XM36} 1620 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2640 0 0 {name=C4 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2610 0 0 {name=l183 lab=env_ref}
C {lab_pin.sym} 0 2670 0 0 {name=l184 lab=vss}
T {0.94 pF, holds the reference against OTA feedback current} 60 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2640 0 0 {name=M41 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2610 0 0 {name=l185 lab=idet}
C {lab_pin.sym} 500 2640 0 1 {name=l186 lab=idet}
C {lab_pin.sym} 540 2670 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 540 2640 0 0 {name=l188 lab=vss}
T {10 uA diode for the sinks} 580 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2640 0 0 {name=M42 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2610 0 0 {name=l189 lab=vsink_p}
C {lab_pin.sym} 1020 2640 0 1 {name=l190 lab=idet}
C {lab_pin.sym} 1060 2670 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1060 2640 0 0 {name=l192 lab=vss}
T {half copy, 5 uA} 1100 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2640 0 0 {name=M43 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2670 0 0 {name=l193 lab=vsink_p}
C {lab_pin.sym} 1540 2640 0 1 {name=l194 lab=vsink_p}
C {lab_pin.sym} 1580 2610 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1580 2640 0 0 {name=l196 lab=vdd}
T {PMOS diode} 1620 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=M44 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l197 lab=vbdet}
C {lab_pin.sym} -20 2860 0 1 {name=l198 lab=vsink_p}
C {lab_pin.sym} 20 2830 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 20 2860 0 0 {name=l200 lab=vdd}
T {5 uA into the gate-bias stack} 60 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2860 0 0 {name=M45 l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2830 0 0 {name=l201 lab=vbdet}
C {lab_pin.sym} 500 2860 0 1 {name=l202 lab=vbdet}
C {lab_pin.sym} 540 2890 0 0 {name=l203 lab=sx}
C {lab_pin.sym} 540 2860 0 0 {name=l204 lab=vss}
T {one detector device at 5 uA, so env sits at the stack's foot} 580 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 2860 0 0 {name=R3 w=0.5e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2830 0 0 {name=l205 lab=sx}
C {lab_pin.sym} 1040 2890 0 0 {name=l206 lab=vss}
T {60 kohm, 0.3 V foot keeps env inside the OTA input range} 1100 2900 0 0 0.2 0.2 {}
C {capa.sym} 1560 2860 0 0 {name=Cw1 value=50f m=1}
C {lab_pin.sym} 1560 2830 0 0 {name=l207 lab=tp}
C {lab_pin.sym} 1560 2890 0 0 {name=l208 lab=vss}
T {tank wiring estimate} 1620 2900 0 0 0.2 0.2 {}
C {capa.sym} 0 3080 0 0 {name=Cw2 value=50f m=1}
C {lab_pin.sym} 0 3050 0 0 {name=l209 lab=tn}
C {lab_pin.sym} 0 3110 0 0 {name=l210 lab=vss}
T {tank wiring estimate} 60 3120 0 0 0.2 0.2 {}
C {capa.sym} 520 3080 0 0 {name=Cw3 value=20f m=1}
C {lab_pin.sym} 520 3050 0 0 {name=l211 lab=tail}
C {lab_pin.sym} 520 3110 0 0 {name=l212 lab=vss}
T {tail wiring estimate} 580 3120 0 0 0.2 0.2 {}
C {capa.sym} 1040 3080 0 0 {name=Cw4 value=20f m=1}
C {lab_pin.sym} 1040 3050 0 0 {name=l213 lab=vramp}
C {lab_pin.sym} 1040 3110 0 0 {name=l214 lab=vss}
T {ramp wiring estimate} 1100 3120 0 0 0.2 0.2 {}
