v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 30 0 0 {name=p2 lab=en}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {iopin.sym} -400 120 0 0 {name=p5 lab=ilna}
C {iopin.sym} -400 150 0 0 {name=p6 lab=idet}
C {iopin.sym} -400 180 0 0 {name=p7 lab=iota}
C {iopin.sym} -400 210 0 0 {name=p8 lab=ith}
C {iopin.sym} -400 240 0 0 {name=p9 lab=iramp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 500 0 0 1 {name=l6 lab=en}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {enable inverter} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {diode for iref, 10 uA} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M4 l=4u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=nsw}
C {lab_pin.sym} 1540 0 0 1 {name=l14 lab=iref}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {2.5 uA into the PMOS diode} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} -20 220 0 1 {name=l18 lab=en}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=nsw}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
T {breaks the PMOS branch when en is low} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 500 220 0 1 {name=l22 lab=pbias}
C {lab_pin.sym} 540 190 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 540 220 0 0 {name=l24 lab=vdd}
T {PMOS diode, unit 2.5 uA} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 220 0 1 {name=l26 lab=en}
C {lab_pin.sym} 1060 190 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 1060 220 0 0 {name=l28 lab=vdd}
T {holds pbias at vdd when en is low} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=M8 l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l29 lab=ilna}
C {lab_pin.sym} 1540 220 0 1 {name=l30 lab=pbias}
C {lab_pin.sym} 1580 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 220 0 0 {name=l32 lab=vdd}
T {20 uA} 1620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M9 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=idet}
C {lab_pin.sym} -20 440 0 1 {name=l34 lab=pbias}
C {lab_pin.sym} 20 410 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vdd}
T {10 uA} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M10 l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l37 lab=iota}
C {lab_pin.sym} 500 440 0 1 {name=l38 lab=pbias}
C {lab_pin.sym} 540 410 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 540 440 0 0 {name=l40 lab=vdd}
T {20 uA} 580 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M11 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l41 lab=ith}
C {lab_pin.sym} 1020 440 0 1 {name=l42 lab=pbias}
C {lab_pin.sym} 1060 410 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 440 0 0 {name=l44 lab=vdd}
T {5 uA} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 0 {name=l45 lab=ngm}
C {lab_pin.sym} 1540 440 0 1 {name=l46 lab=ngm}
C {lab_pin.sym} 1580 470 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1580 440 0 0 {name=l48 lab=vss}
T {diode side, 2.5 uA in strong inversion} 1620 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M13 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=pgm}
C {lab_pin.sym} -20 660 0 1 {name=l50 lab=ngm}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=nres}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=vss}
T {K = 4, so gm of XM12 is 1/R} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 660 0 0 {name=R1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 630 0 0 {name=l53 lab=nres}
C {lab_pin.sym} 520 690 0 0 {name=l54 lab=vss}
T {sets 2.5 uA} 580 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l55 lab=pgm}
C {lab_pin.sym} 1020 660 0 1 {name=l56 lab=pgm}
C {lab_pin.sym} 1060 630 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 660 0 0 {name=l58 lab=vdd}
T {PMOS diode, unit 2.5 uA} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=M15 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 0 {name=l59 lab=ngm}
C {lab_pin.sym} 1540 660 0 1 {name=l60 lab=pgm}
C {lab_pin.sym} 1580 630 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1580 660 0 0 {name=l62 lab=vdd}
T {mirror into the NMOS diode} 1620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M16 l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l63 lab=iramp}
C {lab_pin.sym} -20 880 0 1 {name=l64 lab=pgm}
C {lab_pin.sym} 20 850 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l66 lab=vdd}
T {20 uA} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 910 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 500 880 0 1 {name=l68 lab=en}
C {lab_pin.sym} 540 850 0 0 {name=l69 lab=pgm}
C {lab_pin.sym} 540 880 0 0 {name=l70 lab=vdd}
T {holds pgm at vdd when en is low} 580 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l71 lab=ngm}
C {lab_pin.sym} 1020 880 0 1 {name=l72 lab=enb}
C {lab_pin.sym} 1060 910 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1060 880 0 0 {name=l74 lab=vss}
T {holds ngm at vss when en is low} 1100 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=M19 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 910 0 0 {name=l75 lab=kick}
C {lab_pin.sym} 1540 880 0 1 {name=l76 lab=enb}
C {lab_pin.sym} 1580 850 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1580 880 0 0 {name=l78 lab=vdd}
T {weak pull-up, well under 1 uA} 1620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l79 lab=kick}
C {lab_pin.sym} -20 1100 0 1 {name=l80 lab=ngm}
C {lab_pin.sym} 20 1130 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l82 lab=vss}
T {releases the kick once ngm is up} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M21 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l83 lab=pgm}
C {lab_pin.sym} 500 1100 0 1 {name=l84 lab=kick}
C {lab_pin.sym} 540 1130 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 540 1100 0 0 {name=l86 lab=vss}
T {pulls pgm down from the zero state} 580 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l87 lab=kick}
C {lab_pin.sym} 1020 1100 0 1 {name=l88 lab=enb}
C {lab_pin.sym} 1060 1130 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1060 1100 0 0 {name=l90 lab=vss}
T {clears the kick node when en is low} 1100 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l91 lab=ilna}
C {lab_pin.sym} 1540 1100 0 1 {name=l92 lab=enb}
C {lab_pin.sym} 1580 1130 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l94 lab=vss}
T {output at vss when off} 1620 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l95 lab=idet}
C {lab_pin.sym} -20 1320 0 1 {name=l96 lab=enb}
C {lab_pin.sym} 20 1350 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 1320 0 0 {name=l98 lab=vss}
T {output at vss when off} 60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l99 lab=iota}
C {lab_pin.sym} 500 1320 0 1 {name=l100 lab=enb}
C {lab_pin.sym} 540 1350 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 540 1320 0 0 {name=l102 lab=vss}
T {output at vss when off} 580 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l103 lab=ith}
C {lab_pin.sym} 1020 1320 0 1 {name=l104 lab=enb}
C {lab_pin.sym} 1060 1350 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1060 1320 0 0 {name=l106 lab=vss}
T {output at vss when off} 1100 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1320 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l107 lab=iramp}
C {lab_pin.sym} 1540 1320 0 1 {name=l108 lab=enb}
C {lab_pin.sym} 1580 1350 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1580 1320 0 0 {name=l110 lab=vss}
T {output at vss when off} 1620 1360 0 0 0.2 0.2 {}
C {capa.sym} 0 1540 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l111 lab=pbias}
C {lab_pin.sym} 0 1570 0 0 {name=l112 lab=vss}
T {wire estimate} 60 1580 0 0 0.2 0.2 {}
C {capa.sym} 520 1540 0 0 {name=Cw2 value=10f m=1}
C {lab_pin.sym} 520 1510 0 0 {name=l113 lab=pgm}
C {lab_pin.sym} 520 1570 0 0 {name=l114 lab=vss}
T {wire estimate} 580 1580 0 0 0.2 0.2 {}
C {capa.sym} 1040 1540 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 1040 1510 0 0 {name=l115 lab=ngm}
C {lab_pin.sym} 1040 1570 0 0 {name=l116 lab=vss}
T {wire estimate} 1100 1580 0 0 0.2 0.2 {}
