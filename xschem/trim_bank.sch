v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 30 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 60 0 0 {name=p3 lab=t0}
C {iopin.sym} -400 90 0 0 {name=p4 lab=t1}
C {iopin.sym} -400 120 0 0 {name=p5 lab=t2}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=23.8e-6 l=23.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {0.85 pF, puts the free-running mid code near 4.5 GHz} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C2 model=cap_cmim w=23.8e-6 l=23.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 520 30 0 0 {name=l4 lab=vss}
T {matches XC1} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C3 model=cap_cmim w=5.54e-6 l=5.54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l5 lab=tp}
C {lab_pin.sym} 1040 30 0 0 {name=l6 lab=a0}
T {46 fF, steps of 40 to 90 MHz over the range with XC4} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C4 model=cap_cmim w=5.54e-6 l=5.54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l7 lab=tn}
C {lab_pin.sym} 1560 30 0 0 {name=l8 lab=b0}
T {matches XC3} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M1 l=0.13u w=5.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l9 lab=a0}
C {lab_pin.sym} -20 220 0 1 {name=l10 lab=tb0}
C {lab_pin.sym} 20 250 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=vss}
T {Q above 30 in series with 23 fF} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 220 0 0 {name=R1 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 0 {name=l13 lab=a0}
C {lab_pin.sym} 520 250 0 0 {name=l14 lab=vss}
T {40 kohm keeps the off switch at 0 V} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 220 0 0 {name=R2 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 190 0 0 {name=l15 lab=b0}
C {lab_pin.sym} 1040 250 0 0 {name=l16 lab=vss}
T {matches XR1} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 220 0 0 {name=C5 model=cap_cmim w=7.83e-6 l=7.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 190 0 0 {name=l17 lab=tp}
C {lab_pin.sym} 1560 250 0 0 {name=l18 lab=a1}
T {92 fF} 1620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C6 model=cap_cmim w=7.83e-6 l=7.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l19 lab=tn}
C {lab_pin.sym} 0 470 0 0 {name=l20 lab=b1}
T {matches XC5} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M2 l=0.13u w=11.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 500 440 0 1 {name=l22 lab=tb1}
C {lab_pin.sym} 540 470 0 0 {name=l23 lab=b1}
C {lab_pin.sym} 540 440 0 0 {name=l24 lab=vss}
T {twice bit 0} 580 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 440 0 0 {name=R3 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l25 lab=a1}
C {lab_pin.sym} 1040 470 0 0 {name=l26 lab=vss}
T {DC path} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 440 0 0 {name=R4 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 410 0 0 {name=l27 lab=b1}
C {lab_pin.sym} 1560 470 0 0 {name=l28 lab=vss}
T {DC path} 1620 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C7 model=cap_cmim w=11.08e-6 l=11.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 0 690 0 0 {name=l30 lab=a2}
T {184 fF} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 660 0 0 {name=C8 model=cap_cmim w=11.08e-6 l=11.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l31 lab=tn}
C {lab_pin.sym} 520 690 0 0 {name=l32 lab=b2}
T {matches XC7} 580 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=M3 l=0.13u w=22.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l33 lab=a2}
C {lab_pin.sym} 1020 660 0 1 {name=l34 lab=tb2}
C {lab_pin.sym} 1060 690 0 0 {name=l35 lab=b2}
C {lab_pin.sym} 1060 660 0 0 {name=l36 lab=vss}
T {four times bit 0} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 660 0 0 {name=R5 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 630 0 0 {name=l37 lab=a2}
C {lab_pin.sym} 1560 690 0 0 {name=l38 lab=vss}
T {DC path} 1620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 880 0 0 {name=R6 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l39 lab=b2}
C {lab_pin.sym} 0 910 0 0 {name=l40 lab=vss}
T {DC path} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l41 lab=tn0}
C {lab_pin.sym} 500 880 0 1 {name=l42 lab=t0}
C {lab_pin.sym} 540 910 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 540 880 0 0 {name=l44 lab=vss}
T {minimum inverter} 580 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 0 {name=l45 lab=tn0}
C {lab_pin.sym} 1020 880 0 1 {name=l46 lab=t0}
C {lab_pin.sym} 1060 850 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1060 880 0 0 {name=l48 lab=vdd}
T {minimum inverter} 1100 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 880 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l49 lab=tb0}
C {lab_pin.sym} 1540 880 0 1 {name=l50 lab=tn0}
C {lab_pin.sym} 1580 910 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1580 880 0 0 {name=l52 lab=vss}
T {minimum inverter} 1620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l53 lab=tb0}
C {lab_pin.sym} -20 1100 0 1 {name=l54 lab=tn0}
C {lab_pin.sym} 20 1070 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l56 lab=vdd}
T {minimum inverter} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l57 lab=tn1}
C {lab_pin.sym} 500 1100 0 1 {name=l58 lab=t1}
C {lab_pin.sym} 540 1130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 1100 0 0 {name=l60 lab=vss}
T {minimum inverter} 580 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 0 {name=l61 lab=tn1}
C {lab_pin.sym} 1020 1100 0 1 {name=l62 lab=t1}
C {lab_pin.sym} 1060 1070 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1060 1100 0 0 {name=l64 lab=vdd}
T {minimum inverter} 1100 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l65 lab=tb1}
C {lab_pin.sym} 1540 1100 0 1 {name=l66 lab=tn1}
C {lab_pin.sym} 1580 1130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l68 lab=vss}
T {minimum inverter} 1620 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l69 lab=tb1}
C {lab_pin.sym} -20 1320 0 1 {name=l70 lab=tn1}
C {lab_pin.sym} 20 1290 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l72 lab=vdd}
T {minimum inverter} 60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l73 lab=tn2}
C {lab_pin.sym} 500 1320 0 1 {name=l74 lab=t2}
C {lab_pin.sym} 540 1350 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 540 1320 0 0 {name=l76 lab=vss}
T {minimum inverter} 580 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1320 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 0 {name=l77 lab=tn2}
C {lab_pin.sym} 1020 1320 0 1 {name=l78 lab=t2}
C {lab_pin.sym} 1060 1290 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1060 1320 0 0 {name=l80 lab=vdd}
T {minimum inverter} 1100 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1320 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l81 lab=tb2}
C {lab_pin.sym} 1540 1320 0 1 {name=l82 lab=tn2}
C {lab_pin.sym} 1580 1350 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1580 1320 0 0 {name=l84 lab=vss}
T {minimum inverter} 1620 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l85 lab=tb2}
C {lab_pin.sym} -20 1540 0 1 {name=l86 lab=tn2}
C {lab_pin.sym} 20 1510 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 20 1540 0 0 {name=l88 lab=vdd}
T {minimum inverter} 60 1580 0 0 0.2 0.2 {}
