v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 30 0 0 {name=p2 lab=ref}
C {iopin.sym} -400 60 0 0 {name=p3 lab=ith}
C {iopin.sym} -400 90 0 0 {name=p4 lab=clk}
C {iopin.sym} -400 120 0 0 {name=p5 lab=q}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ck1}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clock buffer} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=ck1}
C {lab_pin.sym} 500 0 0 1 {name=l6 lab=clk}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {clock buffer} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l9 lab=ck2}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=ck1}
C {lab_pin.sym} 1060 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
T {clock buffer} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=ck2}
C {lab_pin.sym} 1540 0 0 1 {name=l14 lab=ck1}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {clock buffer} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} -20 220 0 1 {name=l18 lab=ck2}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
T {drives tail and resets} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 500 220 0 1 {name=l22 lab=ck2}
C {lab_pin.sym} 540 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l24 lab=vss}
T {drives tail and resets} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l25 lab=ith}
C {lab_pin.sym} 1020 220 0 1 {name=l26 lab=ith}
C {lab_pin.sym} 1060 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l28 lab=vss}
T {diode for ith, 5 uA} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=M8 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l29 lab=pth}
C {lab_pin.sym} 1540 220 0 1 {name=l30 lab=ith}
C {lab_pin.sym} 1580 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1580 220 0 0 {name=l32 lab=vss}
T {5 uA into the PMOS diode} 1620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=pth}
C {lab_pin.sym} -20 440 0 1 {name=l34 lab=pth}
C {lab_pin.sym} 20 410 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vdd}
T {PMOS diode} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l37 lab=vth}
C {lab_pin.sym} 500 440 0 1 {name=l38 lab=pth}
C {lab_pin.sym} 540 410 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 540 440 0 0 {name=l40 lab=vdd}
T {sources Ith into vth} 580 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M11 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l41 lab=ref}
C {lab_pin.sym} 1020 440 0 1 {name=l42 lab=ith}
C {lab_pin.sym} 1060 470 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 440 0 0 {name=l44 lab=vss}
T {returns Ith from ref, matched to XM8} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 440 0 0 {name=R1 w=0.5e-6 l=40.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 410 0 0 {name=l45 lab=vth}
C {lab_pin.sym} 1560 470 0 0 {name=l46 lab=ref}
T {20 kohm with its heads, 100 mV at 5 uA} 1620 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l47 lab=vth}
C {lab_pin.sym} 0 690 0 0 {name=l48 lab=ref}
T {0.2 pF, absorbs kickback} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=M12 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 500 660 0 1 {name=l50 lab=ckb}
C {lab_pin.sym} 540 630 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 540 660 0 0 {name=l52 lab=vdd}
T {clocked tail} 580 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l53 lab=pa}
C {lab_pin.sym} 1020 660 0 1 {name=l54 lab=inp}
C {lab_pin.sym} 1060 630 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 1060 660 0 0 {name=l56 lab=vdd}
T {input pair, speed at 1.08 V against kickback} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 0 {name=l57 lab=pb}
C {lab_pin.sym} 1540 660 0 1 {name=l58 lab=vth}
C {lab_pin.sym} 1580 630 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 1580 660 0 0 {name=l60 lab=vdd}
T {input pair, speed at 1.08 V against kickback} 1620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l61 lab=outa}
C {lab_pin.sym} -20 880 0 1 {name=l62 lab=outb}
C {lab_pin.sym} 20 850 0 0 {name=l63 lab=pa}
C {lab_pin.sym} 20 880 0 0 {name=l64 lab=vdd}
T {cross-coupled PMOS} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 910 0 0 {name=l65 lab=outb}
C {lab_pin.sym} 500 880 0 1 {name=l66 lab=outa}
C {lab_pin.sym} 540 850 0 0 {name=l67 lab=pb}
C {lab_pin.sym} 540 880 0 0 {name=l68 lab=vdd}
T {cross-coupled PMOS} 580 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l69 lab=outa}
C {lab_pin.sym} 1020 880 0 1 {name=l70 lab=outb}
C {lab_pin.sym} 1060 910 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1060 880 0 0 {name=l72 lab=vss}
T {cross-coupled NMOS} 1100 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 880 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l73 lab=outb}
C {lab_pin.sym} 1540 880 0 1 {name=l74 lab=outa}
C {lab_pin.sym} 1580 910 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1580 880 0 0 {name=l76 lab=vss}
T {cross-coupled NMOS} 1620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l77 lab=outa}
C {lab_pin.sym} -20 1100 0 1 {name=l78 lab=ckb}
C {lab_pin.sym} 20 1130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l80 lab=vss}
T {reset} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l81 lab=outb}
C {lab_pin.sym} 500 1100 0 1 {name=l82 lab=ckb}
C {lab_pin.sym} 540 1130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 540 1100 0 0 {name=l84 lab=vss}
T {reset} 580 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l85 lab=pa}
C {lab_pin.sym} 1020 1100 0 1 {name=l86 lab=ckb}
C {lab_pin.sym} 1060 1130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1060 1100 0 0 {name=l88 lab=vss}
T {reset} 1100 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l89 lab=pb}
C {lab_pin.sym} 1540 1100 0 1 {name=l90 lab=ckb}
C {lab_pin.sym} 1580 1130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l92 lab=vss}
T {reset} 1620 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l93 lab=sa}
C {lab_pin.sym} -20 1320 0 1 {name=l94 lab=outa}
C {lab_pin.sym} 20 1290 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l96 lab=vdd}
T {low trip point, sees the rising output early} 60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l97 lab=sa}
C {lab_pin.sym} 500 1320 0 1 {name=l98 lab=outa}
C {lab_pin.sym} 540 1350 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 540 1320 0 0 {name=l100 lab=vss}
T {low trip point} 580 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1320 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 0 {name=l101 lab=sb}
C {lab_pin.sym} 1020 1320 0 1 {name=l102 lab=outb}
C {lab_pin.sym} 1060 1290 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1060 1320 0 0 {name=l104 lab=vdd}
T {low trip point, sees the rising output early} 1100 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1320 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l105 lab=sb}
C {lab_pin.sym} 1540 1320 0 1 {name=l106 lab=outb}
C {lab_pin.sym} 1580 1350 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1580 1320 0 0 {name=l108 lab=vss}
T {low trip point} 1620 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l109 lab=qi}
C {lab_pin.sym} -20 1540 0 1 {name=l110 lab=sb}
C {lab_pin.sym} 20 1510 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 20 1540 0 0 {name=l112 lab=vdd}
T {NAND} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1540 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l113 lab=qi}
C {lab_pin.sym} 500 1540 0 1 {name=l114 lab=qbi}
C {lab_pin.sym} 540 1510 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 540 1540 0 0 {name=l116 lab=vdd}
T {NAND} 580 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1540 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 0 {name=l117 lab=qi}
C {lab_pin.sym} 1020 1540 0 1 {name=l118 lab=sb}
C {lab_pin.sym} 1060 1570 0 0 {name=l119 lab=n1}
C {lab_pin.sym} 1060 1540 0 0 {name=l120 lab=vss}
T {NAND} 1100 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1540 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 0 {name=l121 lab=n1}
C {lab_pin.sym} 1540 1540 0 1 {name=l122 lab=qbi}
C {lab_pin.sym} 1580 1570 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1580 1540 0 0 {name=l124 lab=vss}
T {NAND} 1620 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l125 lab=qbi}
C {lab_pin.sym} -20 1760 0 1 {name=l126 lab=sa}
C {lab_pin.sym} 20 1730 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l128 lab=vdd}
T {NAND} 60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1790 0 0 {name=l129 lab=qbi}
C {lab_pin.sym} 500 1760 0 1 {name=l130 lab=qi}
C {lab_pin.sym} 540 1730 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 540 1760 0 0 {name=l132 lab=vdd}
T {NAND} 580 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l133 lab=qbi}
C {lab_pin.sym} 1020 1760 0 1 {name=l134 lab=sa}
C {lab_pin.sym} 1060 1790 0 0 {name=l135 lab=n2}
C {lab_pin.sym} 1060 1760 0 0 {name=l136 lab=vss}
T {NAND} 1100 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1760 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 0 {name=l137 lab=n2}
C {lab_pin.sym} 1540 1760 0 1 {name=l138 lab=qi}
C {lab_pin.sym} 1580 1790 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1580 1760 0 0 {name=l140 lab=vss}
T {NAND} 1620 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l141 lab=qd}
C {lab_pin.sym} -20 1980 0 1 {name=l142 lab=qi}
C {lab_pin.sym} 20 1950 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1980 0 0 {name=l144 lab=vdd}
T {output buffer} 60 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1980 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1950 0 0 {name=l145 lab=qd}
C {lab_pin.sym} 500 1980 0 1 {name=l146 lab=qi}
C {lab_pin.sym} 540 2010 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 540 1980 0 0 {name=l148 lab=vss}
T {output buffer} 580 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1980 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2010 0 0 {name=l149 lab=q}
C {lab_pin.sym} 1020 1980 0 1 {name=l150 lab=qd}
C {lab_pin.sym} 1060 1950 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1060 1980 0 0 {name=l152 lab=vdd}
T {output buffer} 1100 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1980 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 0 {name=l153 lab=q}
C {lab_pin.sym} 1540 1980 0 1 {name=l154 lab=qd}
C {lab_pin.sym} 1580 2010 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1580 1980 0 0 {name=l156 lab=vss}
T {output buffer} 1620 2020 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l157 lab=ckb}
C {lab_pin.sym} 0 2230 0 0 {name=l158 lab=vss}
T {wire estimate} 60 2240 0 0 0.2 0.2 {}
C {capa.sym} 520 2200 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 520 2170 0 0 {name=l159 lab=outa}
C {lab_pin.sym} 520 2230 0 0 {name=l160 lab=vss}
T {wire estimate} 580 2240 0 0 0.2 0.2 {}
C {capa.sym} 1040 2200 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 1040 2170 0 0 {name=l161 lab=outb}
C {lab_pin.sym} 1040 2230 0 0 {name=l162 lab=vss}
T {wire estimate} 1100 2240 0 0 0.2 0.2 {}
C {capa.sym} 1560 2200 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 1560 2170 0 0 {name=l163 lab=vth}
C {lab_pin.sym} 1560 2230 0 0 {name=l164 lab=vss}
T {wire estimate} 1620 2240 0 0 0.2 0.2 {}
C {capa.sym} 0 2420 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 0 2390 0 0 {name=l165 lab=q}
C {lab_pin.sym} 0 2450 0 0 {name=l166 lab=vss}
T {wire estimate} 60 2460 0 0 0.2 0.2 {}
