v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=quench}
C {iopin.sym} -400 30 0 0 {name=p2 lab=slice_clk}
C {iopin.sym} -400 60 0 0 {name=p3 lab=iramp}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vramp}
C {iopin.sym} -400 120 0 0 {name=p5 lab=track}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=qn}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=quench}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {first stage, light load on the logic} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l5 lab=qn}
C {lab_pin.sym} 500 0 0 1 {name=l6 lab=quench}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {first stage} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=qn}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {second stage} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 1540 0 0 1 {name=l14 lab=qn}
C {lab_pin.sym} 1580 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {second stage} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=iramp}
C {lab_pin.sym} -20 220 0 1 {name=l18 lab=iramp}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
T {20 uA diode from the constant-gm reference} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l21 lab=pr}
C {lab_pin.sym} 500 220 0 1 {name=l22 lab=iramp}
C {lab_pin.sym} 540 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l24 lab=vss}
T {twice the reference} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M7 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 0 {name=l25 lab=pr}
C {lab_pin.sym} 1020 220 0 1 {name=l26 lab=pr}
C {lab_pin.sym} 1060 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 220 0 0 {name=l28 lab=vdd}
T {PMOS diode} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=M8 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l29 lab=rs}
C {lab_pin.sym} 1540 220 0 1 {name=l30 lab=pr}
C {lab_pin.sym} 1580 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 220 0 0 {name=l32 lab=vdd}
T {40 uA ramp current} 1620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=vramp}
C {lab_pin.sym} -20 440 0 1 {name=l34 lab=qn}
C {lab_pin.sym} 20 410 0 0 {name=l35 lab=rs}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vdd}
T {passes the ramp current while quench is high} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l37 lab=vramp}
C {lab_pin.sym} 500 440 0 1 {name=l38 lab=qn}
C {lab_pin.sym} 540 470 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l40 lab=vss}
T {discharges the ramp within 1 ns of quench falling} 580 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 440 0 0 {name=C1 model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l41 lab=vramp}
C {lab_pin.sym} 1040 470 0 0 {name=l42 lab=vss}
T {0.54 pF, about 65 mV/ns with the tail gates} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 0 {name=l43 lab=sn}
C {lab_pin.sym} 1540 440 0 1 {name=l44 lab=slice_clk}
C {lab_pin.sym} 1580 470 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1580 440 0 0 {name=l46 lab=vss}
T {first stage} 1620 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l47 lab=sn}
C {lab_pin.sym} -20 660 0 1 {name=l48 lab=slice_clk}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l50 lab=vdd}
T {first stage} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l51 lab=sb}
C {lab_pin.sym} 500 660 0 1 {name=l52 lab=sn}
C {lab_pin.sym} 540 690 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 540 660 0 0 {name=l54 lab=vss}
T {drives both delay lines} 580 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l55 lab=sb}
C {lab_pin.sym} 1020 660 0 1 {name=l56 lab=sn}
C {lab_pin.sym} 1060 630 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 660 0 0 {name=l58 lab=vdd}
T {drives both delay lines} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 660 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 630 0 0 {name=l59 lab=sb}
C {lab_pin.sym} 1560 690 0 0 {name=l60 lab=r1}
T {10 kohm, with XC2 about 0.9 ns to the reset start} 1620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l61 lab=r1}
C {lab_pin.sym} 0 910 0 0 {name=l62 lab=vss}
T {100 fF} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l63 lab=s1n}
C {lab_pin.sym} 500 880 0 1 {name=l64 lab=r1}
C {lab_pin.sym} 540 910 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 540 880 0 0 {name=l66 lab=vss}
T {threshold of the first delay} 580 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 0 {name=l67 lab=s1n}
C {lab_pin.sym} 1020 880 0 1 {name=l68 lab=r1}
C {lab_pin.sym} 1060 850 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1060 880 0 0 {name=l70 lab=vdd}
T {threshold of the first delay} 1100 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 880 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l71 lab=d1}
C {lab_pin.sym} 1540 880 0 1 {name=l72 lab=s1n}
C {lab_pin.sym} 1580 910 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1580 880 0 0 {name=l74 lab=vss}
T {restores polarity} 1620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l75 lab=d1}
C {lab_pin.sym} -20 1100 0 1 {name=l76 lab=s1n}
C {lab_pin.sym} 20 1070 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l78 lab=vdd}
T {restores polarity} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1100 0 0 {name=R2 w=0.5e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1070 0 0 {name=l79 lab=sb}
C {lab_pin.sym} 520 1130 0 0 {name=l80 lab=r4}
T {29 kohm, with XC3 about 4 ns to the reset end} 580 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1100 0 0 {name=C3 model=cap_cmim w=11.6e-6 l=11.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 0 {name=l81 lab=r4}
C {lab_pin.sym} 1040 1130 0 0 {name=l82 lab=vss}
T {200 fF} 1100 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l83 lab=s4n}
C {lab_pin.sym} 1540 1100 0 1 {name=l84 lab=r4}
C {lab_pin.sym} 1580 1130 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l86 lab=vss}
T {threshold of the second delay} 1620 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l87 lab=s4n}
C {lab_pin.sym} -20 1320 0 1 {name=l88 lab=r4}
C {lab_pin.sym} 20 1290 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l90 lab=vdd}
T {threshold of the second delay} 60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l91 lab=rstn}
C {lab_pin.sym} 500 1320 0 1 {name=l92 lab=d1}
C {lab_pin.sym} 540 1350 0 0 {name=l93 lab=x1}
C {lab_pin.sym} 540 1320 0 0 {name=l94 lab=vss}
T {NAND of d1 and s4n} 580 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l95 lab=x1}
C {lab_pin.sym} 1020 1320 0 1 {name=l96 lab=s4n}
C {lab_pin.sym} 1060 1350 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1060 1320 0 0 {name=l98 lab=vss}
T {NAND of d1 and s4n} 1100 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1320 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1350 0 0 {name=l99 lab=rstn}
C {lab_pin.sym} 1540 1320 0 1 {name=l100 lab=d1}
C {lab_pin.sym} 1580 1290 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1580 1320 0 0 {name=l102 lab=vdd}
T {NAND pull-up} 1620 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l103 lab=rstn}
C {lab_pin.sym} -20 1540 0 1 {name=l104 lab=s4n}
C {lab_pin.sym} 20 1510 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 20 1540 0 0 {name=l106 lab=vdd}
T {NAND pull-up} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1540 0 0 {name=R3 w=0.5e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1510 0 0 {name=l107 lab=qb}
C {lab_pin.sym} 520 1570 0 0 {name=l108 lab=rq}
T {7 kohm, holds track about 0.6 ns past quench} 580 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1540 0 0 {name=C4 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1510 0 0 {name=l109 lab=rq}
C {lab_pin.sym} 1040 1570 0 0 {name=l110 lab=vss}
T {100 fF} 1100 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1540 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 0 {name=l111 lab=qdn}
C {lab_pin.sym} 1540 1540 0 1 {name=l112 lab=rq}
C {lab_pin.sym} 1580 1570 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1580 1540 0 0 {name=l114 lab=vss}
T {threshold of the quench delay} 1620 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l115 lab=qdn}
C {lab_pin.sym} -20 1760 0 1 {name=l116 lab=rq}
C {lab_pin.sym} 20 1730 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l118 lab=vdd}
T {threshold of the quench delay} 60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 0 {name=l119 lab=track}
C {lab_pin.sym} 500 1760 0 1 {name=l120 lab=qn}
C {lab_pin.sym} 540 1790 0 0 {name=l121 lab=x2}
C {lab_pin.sym} 540 1760 0 0 {name=l122 lab=vss}
T {three-input NAND} 580 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=M28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l123 lab=x2}
C {lab_pin.sym} 1020 1760 0 1 {name=l124 lab=qdn}
C {lab_pin.sym} 1060 1790 0 0 {name=l125 lab=x3}
C {lab_pin.sym} 1060 1760 0 0 {name=l126 lab=vss}
T {three-input NAND} 1100 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1760 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 0 {name=l127 lab=x3}
C {lab_pin.sym} 1540 1760 0 1 {name=l128 lab=rstn}
C {lab_pin.sym} 1580 1790 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1580 1760 0 0 {name=l130 lab=vss}
T {three-input NAND} 1620 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l131 lab=track}
C {lab_pin.sym} -20 1980 0 1 {name=l132 lab=qn}
C {lab_pin.sym} 20 1950 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 20 1980 0 0 {name=l134 lab=vdd}
T {NAND pull-up} 60 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1980 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2010 0 0 {name=l135 lab=track}
C {lab_pin.sym} 500 1980 0 1 {name=l136 lab=qdn}
C {lab_pin.sym} 540 1950 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 540 1980 0 0 {name=l138 lab=vdd}
T {NAND pull-up} 580 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1980 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2010 0 0 {name=l139 lab=track}
C {lab_pin.sym} 1020 1980 0 1 {name=l140 lab=rstn}
C {lab_pin.sym} 1060 1950 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1060 1980 0 0 {name=l142 lab=vdd}
T {NAND pull-up} 1100 2020 0 0 0.2 0.2 {}
