v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cw1 to Cw9 are estimated wire loads} 440 1760 0 0 0.25 0.25 {}
N 440 -560 1000 -560 {}
N 440 -620 1300 -620 {}
N 1300 -620 1300 -560 {}
N 1000 -500 1000 -460 {}
N 1300 -500 1300 -460 {}
N 1000 -460 1300 -460 {}
N 440 0 520 0 {}
N 520 -70 520 0 {}
N 520 0 520 70 {}
N 560 -40 560 0 {}
N 560 0 560 40 {}
N 560 0 720 0 {}
N 720 -70 720 0 {}
N 720 0 720 70 {}
N 760 -40 760 0 {}
N 760 0 760 40 {}
N 760 0 880 0 {}
N 880 0 960 0 {}
N 880 60 880 130 {}
N 560 -100 560 -130 {}
N 760 -100 760 -130 {}
N 560 100 560 130 {}
N 760 100 760 130 {}
N 560 -70 620 -70 {}
N 620 -70 620 -130 {}
N 760 -70 820 -70 {}
N 820 -70 820 -130 {}
N 560 70 620 70 {}
N 620 70 620 130 {}
N 760 70 820 70 {}
N 820 70 820 130 {}
N 480 -130 560 -130 {}
N 560 -130 620 -130 {}
N 620 -130 760 -130 {}
N 760 -130 820 -130 {}
N 480 130 560 130 {}
N 560 130 620 130 {}
N 620 130 760 130 {}
N 760 130 820 130 {}
N 820 130 880 130 {}
N 1000 -300 1000 -270 {}
N 1000 -210 1000 -170 {}
N 1000 -170 1000 -100 {}
N 1000 -100 1000 -30 {}
N 1000 -170 1480 -170 {}
N 1000 -100 1160 -100 {}
N 1160 -40 1160 0 {}
N 1000 0 1160 0 {}
N 1160 0 1200 0 {}
N 1160 40 1160 0 {}
N 1000 30 1000 100 {}
N 1000 100 1000 170 {}
N 1000 170 1000 210 {}
N 1000 100 1160 100 {}
N 1000 170 1480 170 {}
N 1000 270 1000 300 {}
N 440 700 520 700 {}
N 520 630 520 700 {}
N 520 700 520 770 {}
N 560 660 560 700 {}
N 560 700 560 740 {}
N 560 700 720 700 {}
N 720 630 720 700 {}
N 720 700 720 770 {}
N 760 660 760 700 {}
N 760 700 760 740 {}
N 760 700 880 700 {}
N 880 700 960 700 {}
N 880 760 880 830 {}
N 560 600 560 570 {}
N 760 600 760 570 {}
N 560 800 560 830 {}
N 760 800 760 830 {}
N 560 630 620 630 {}
N 620 630 620 570 {}
N 760 630 820 630 {}
N 820 630 820 570 {}
N 560 770 620 770 {}
N 620 770 620 830 {}
N 760 770 820 770 {}
N 820 770 820 830 {}
N 480 570 560 570 {}
N 560 570 620 570 {}
N 620 570 760 570 {}
N 760 570 820 570 {}
N 480 830 560 830 {}
N 560 830 620 830 {}
N 620 830 760 830 {}
N 760 830 820 830 {}
N 820 830 880 830 {}
N 1000 400 1000 430 {}
N 1000 490 1000 530 {}
N 1000 530 1000 600 {}
N 1000 600 1000 670 {}
N 1000 530 1480 530 {}
N 1000 600 1160 600 {}
N 1160 660 1160 700 {}
N 1000 700 1160 700 {}
N 1160 700 1200 700 {}
N 1160 740 1160 700 {}
N 1000 730 1000 800 {}
N 1000 800 1000 870 {}
N 1000 870 1000 910 {}
N 1000 800 1160 800 {}
N 1000 870 1480 870 {}
N 1000 970 1000 1000 {}
N 440 1400 520 1400 {}
N 520 1330 520 1400 {}
N 520 1400 520 1470 {}
N 560 1360 560 1400 {}
N 560 1400 560 1440 {}
N 560 1400 720 1400 {}
N 720 1330 720 1400 {}
N 720 1400 720 1470 {}
N 760 1360 760 1400 {}
N 760 1400 760 1440 {}
N 760 1400 880 1400 {}
N 880 1400 960 1400 {}
N 880 1460 880 1530 {}
N 560 1300 560 1270 {}
N 760 1300 760 1270 {}
N 560 1500 560 1530 {}
N 760 1500 760 1530 {}
N 560 1330 620 1330 {}
N 620 1330 620 1270 {}
N 760 1330 820 1330 {}
N 820 1330 820 1270 {}
N 560 1470 620 1470 {}
N 620 1470 620 1530 {}
N 760 1470 820 1470 {}
N 820 1470 820 1530 {}
N 480 1270 560 1270 {}
N 560 1270 620 1270 {}
N 620 1270 760 1270 {}
N 760 1270 820 1270 {}
N 480 1530 560 1530 {}
N 560 1530 620 1530 {}
N 620 1530 760 1530 {}
N 760 1530 820 1530 {}
N 820 1530 880 1530 {}
N 1000 1100 1000 1130 {}
N 1000 1190 1000 1230 {}
N 1000 1230 1000 1300 {}
N 1000 1300 1000 1370 {}
N 1000 1230 1480 1230 {}
N 1000 1300 1160 1300 {}
N 1160 1360 1160 1400 {}
N 1000 1400 1160 1400 {}
N 1160 1400 1200 1400 {}
N 1160 1440 1160 1400 {}
N 1000 1430 1000 1500 {}
N 1000 1500 1000 1570 {}
N 1000 1570 1000 1610 {}
N 1000 1500 1160 1500 {}
N 1000 1570 1480 1570 {}
N 1000 1670 1000 1700 {}
C {iopin.sym} 440 -560 0 1 {name=p1 lab=tp}
C {iopin.sym} 440 -620 0 1 {name=p2 lab=tn}
C {iopin.sym} 440 0 0 1 {name=p3 lab=t0}
C {iopin.sym} 440 700 0 1 {name=p4 lab=t1}
C {iopin.sym} 440 1400 0 1 {name=p5 lab=t2}
C {iopin.sym} 440 -740 0 1 {name=p6 lab=vdd}
C {iopin.sym} 440 -700 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 1000 -460 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 480 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 480 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 1000 -300 0 0 {name=l4 lab=tp}
C {lab_pin.sym} 1000 300 0 0 {name=l5 lab=tn}
C {lab_pin.sym} 1200 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1480 -110 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 1480 230 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 480 570 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 480 830 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1000 400 0 0 {name=l11 lab=tp}
C {lab_pin.sym} 1000 1000 0 0 {name=l12 lab=tn}
C {lab_pin.sym} 1200 700 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1480 590 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1480 930 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 480 1270 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 480 1530 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1000 1100 0 0 {name=l18 lab=tp}
C {lab_pin.sym} 1000 1700 0 0 {name=l19 lab=tn}
C {lab_pin.sym} 1200 1400 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1480 1290 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1480 1630 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -530 0 0 {name=C1 model=cap_cmim w=24.85e-6 l=24.85e-6 m=1 spiceprefix=X}
T {0.93 pF, centres the codes of the
wcs and bcs passives in the range} 1000 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -530 0 0 {name=C2 model=cap_cmim w=24.85e-6 l=24.85e-6 m=1 spiceprefix=X}
T {matches XC1} 1420 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -240 0 0 {name=C3 model=cap_cmim w=5.29e-6 l=5.29e-6 m=1 spiceprefix=X}
T {43 fF, steps of about 75 MHz
near 4.5 GHz with XC4} 1120 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 240 2 1 {name=C4 model=cap_cmim w=5.29e-6 l=5.29e-6 m=1 spiceprefix=X}
T {matches XC3} 1120 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M1 l=0.13u w=5.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Q above 30 in series
with 21 fF} 1015 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1160 -70 0 0 {name=R1 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {40 kohm keeps the off
switch at 0 V} 1300 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1160 70 2 1 {name=R2 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {matches XR1} 1300 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 460 0 0 {name=C5 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
T {86 fF} 1120 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 940 2 1 {name=C6 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
T {matches XC5} 1120 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 700 0 0 {name=M2 l=0.13u w=11.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice bit 0} 1015 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1160 630 0 0 {name=R3 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {DC path} 1300 605 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1160 770 2 1 {name=R4 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {DC path} 1300 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1160 0 0 {name=C7 model=cap_cmim w=10.62e-6 l=10.62e-6 m=1 spiceprefix=X}
T {171 fF} 1140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1640 2 1 {name=C8 model=cap_cmim w=10.62e-6 l=10.62e-6 m=1 spiceprefix=X}
T {matches XC7} 1140 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1400 0 0 {name=M3 l=0.13u w=22.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four times bit 0} 1015 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1160 1330 0 0 {name=R5 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {DC path} 1300 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1160 1470 2 1 {name=R6 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {DC path} 1300 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 70 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -70 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 70 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -70 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 770 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 630 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 500 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 770 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 630 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 700 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1470 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1330 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 500 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1470 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1330 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 700 1540 0 0 0.2 0.2 {}
C {capa.sym} 1480 -140 0 0 {name=Cw1 value=3f m=1}
C {capa.sym} 1480 200 0 0 {name=Cw2 value=3f m=1}
C {capa.sym} 880 30 0 0 {name=Cw3 value=2f m=1}
C {capa.sym} 1480 560 0 0 {name=Cw4 value=3f m=1}
C {capa.sym} 1480 900 0 0 {name=Cw5 value=3f m=1}
C {capa.sym} 880 730 0 0 {name=Cw6 value=2f m=1}
C {capa.sym} 1480 1260 0 0 {name=Cw7 value=3f m=1}
C {capa.sym} 1480 1600 0 0 {name=Cw8 value=3f m=1}
C {capa.sym} 880 1430 0 0 {name=Cw9 value=2f m=1}
