v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage, light
load on the logic} -610 105 0 0 0.2 0.2 {}
T {second stage} -370 405 0 0 0.2 0.2 {}
T {6 kohm into about 70 fF of
switch gate, an edge near 1 ns} -100 25 0 0 0.2 0.2 {}
T {matches XR1} -110 265 0 0 0.2 0.2 {}
T {iramp diode, 4.8 uA
in four 0.5 um units} 135 395 0 0 0.2 0.2 {}
T {32 units, 38.4 uA
into the replica} 440 300 0 0 0.2 0.2 {}
T {two units, 2.4 uA,
discharge the ramp cap} 660 380 0 0 0.2 0.2 {}
T {Every mirror here is built from one unit width. The PSP models give wide
devices a lower threshold: one 16 um device passed 1.7 times the current
of eight 2 um units at the same gate voltage (tt).} 180 490 0 0 0.2 0.2 {}
T {discharges while
quench is high} 440 230 0 0 0.2 0.2 {}
T {four copies of XM17 and XR4 at 9.6 uA each.
The ramp starts at the replica's gate voltage,
so Vt drops out, and about 4 kohm settles XC1
well within the 12.5 ns between windows} 450 -60 0 0 0.2 0.2 {}
T {transmission gate, resets vr to the replica
while quench is low. The start level lies between
0.4 and 0.7 V over the corners, where a single
switch turns off} 620 -10 0 0 0.2 0.2 {}
T {0.25 pF, about 9.6 mV/ns} 1020 255 0 0 0.2 0.2 {}
T {16/0.5 um keeps 1/gm near 4 kohm against
10 kohm in XR4, so the ramp current is linear
from the window start. About 10 uA standing
and 16 uA of ramp go into ileg (tt)} 1140 20 0 0 0.2 0.2 {}
T {Cw1, Cw2, Cw4 and Cw5 are estimated wire loads} 1140 300 0 0 0.25 0.25 {}
T {7 kohm, holds track about
1 ns past quench} -285 530 0 0 0.2 0.2 {}
T {100 fF} -205 770 0 0 0.2 0.2 {}
T {threshold of the
quench delay} 175 690 0 0 0.2 0.2 {}
T {NAND pull-up} 700 540 0 0 0.2 0.2 {}
T {three-input NAND} 470 850 0 0 0.2 0.2 {}
T {first stage} -610 1205 0 0 0.2 0.2 {}
T {drives both
delay lines} -450 1205 0 0 0.2 0.2 {}
T {10 kohm, with XC2 about
0.9 ns to the reset start} -380 1035 0 0 0.2 0.2 {}
T {100 fF} -125 1200 0 0 0.2 0.2 {}
T {threshold of
the first delay} 50 1205 0 0 0.2 0.2 {}
T {restores
polarity} 210 1205 0 0 0.2 0.2 {}
T {29 kohm, with XC3 about
4 ns to the reset end} -520 1420 0 0 0.2 0.2 {}
T {200 fF} -125 1500 0 0 0.2 0.2 {}
T {threshold of
the second delay} 50 1505 0 0 0.2 0.2 {}
T {NAND pull-up} 395 1025 0 0 0.2 0.2 {}
T {NAND of the
two delays} 390 1350 0 0 0.2 0.2 {}
N -760 0 -660 0 {}
N -620 -60 -620 -90 {}
N -620 -90 -620 -110 {}
N -620 60 -620 90 {}
N -620 90 -620 110 {}
N -660 -60 -660 0 {}
N -660 0 -660 60 {}
N -620 -30 -620 0 {}
N -620 0 -620 30 {}
N -620 0 -480 0 {}
N -480 0 -240 0 {}
N -200 -60 -200 -90 {}
N -200 -90 -200 -110 {}
N -200 60 -200 90 {}
N -200 90 -200 110 {}
N -240 -60 -240 0 {}
N -240 0 -240 60 {}
N -200 -30 -200 0 {}
N -200 0 -200 30 {}
N -200 0 -110 0 {}
N -110 0 -100 0 {}
N -110 0 -110 70 {}
N -40 0 20 0 {}
N -480 0 -480 150 {}
N -480 150 -480 300 {}
N -480 300 -420 300 {}
N -380 240 -380 210 {}
N -380 210 -380 190 {}
N -380 360 -380 390 {}
N -380 390 -380 410 {}
N -420 240 -420 300 {}
N -420 300 -420 360 {}
N -380 270 -380 300 {}
N -380 300 -380 330 {}
N -380 300 -300 300 {}
N -300 300 -240 300 {}
N -200 240 -200 210 {}
N -200 210 -200 190 {}
N -200 360 -200 390 {}
N -200 390 -200 410 {}
N -240 240 -240 300 {}
N -240 300 -240 360 {}
N -200 270 -200 300 {}
N -200 300 -200 330 {}
N -200 300 -110 300 {}
N -110 300 -100 300 {}
N -110 300 -110 440 {}
N -40 300 20 300 {}
N -480 150 120 150 {}
N 120 150 680 150 {}
N 180 320 280 320 {}
N 280 320 280 350 {}
N 280 320 350 320 {}
N 350 320 350 380 {}
N 320 380 350 380 {}
N 350 380 380 380 {}
N 350 380 350 460 {}
N 350 460 600 460 {}
N 600 460 600 380 {}
N 280 380 280 410 {}
N 280 410 280 430 {}
N 420 380 420 410 {}
N 420 410 420 430 {}
N 640 380 640 410 {}
N 640 410 640 430 {}
N 420 350 420 100 {}
N 420 70 420 100 {}
N 380 40 360 40 {}
N 360 40 360 100 {}
N 360 100 420 100 {}
N 420 40 420 10 {}
N 420 -20 420 10 {}
N 420 -80 420 -100 {}
N 420 100 560 100 {}
N 560 100 720 100 {}
N 720 100 900 100 {}
N 720 100 720 120 {}
N 720 180 720 210 {}
N 720 150 760 150 {}
N 900 100 900 120 {}
N 900 180 900 210 {}
N 900 150 940 150 {}
N 820 150 860 150 {}
N 640 210 720 210 {}
N 720 210 800 210 {}
N 800 210 900 210 {}
N 900 210 1000 210 {}
N 1000 210 1050 210 {}
N 640 260 640 210 {}
N 640 320 640 350 {}
N 640 290 680 290 {}
N 560 290 600 290 {}
N 1000 210 1000 240 {}
N 1000 300 1000 320 {}
N 1050 210 1050 120 {}
N 1050 120 1080 120 {}
N 1120 120 1120 90 {}
N 1120 60 1120 90 {}
N 1120 0 1120 -20 {}
N 1120 150 1120 200 {}
N 1120 200 1280 200 {}
N -300 300 -300 530 {}
N -300 590 -300 660 {}
N -300 660 -220 660 {}
N -220 660 40 660 {}
N -220 660 -220 690 {}
N -220 750 -220 770 {}
N 80 600 80 570 {}
N 80 570 80 550 {}
N 80 720 80 750 {}
N 80 750 80 770 {}
N 40 600 40 660 {}
N 40 660 40 720 {}
N 80 630 80 660 {}
N 80 660 80 690 {}
N 80 660 160 660 {}
N 160 660 160 800 {}
N 160 800 280 800 {}
N 280 800 340 800 {}
N 280 800 280 520 {}
N 280 520 460 520 {}
N 460 520 460 600 {}
N 460 600 480 600 {}
N 120 150 120 480 {}
N 120 480 300 480 {}
N 300 480 300 600 {}
N 300 600 340 600 {}
N 300 600 300 720 {}
N 300 720 340 720 {}
N 380 600 380 570 {}
N 380 570 380 550 {}
N 520 600 520 570 {}
N 520 570 520 550 {}
N 660 600 660 570 {}
N 660 570 660 550 {}
N 380 630 380 660 {}
N 520 630 520 660 {}
N 660 630 660 660 {}
N 380 660 520 660 {}
N 520 660 660 660 {}
N 660 660 740 660 {}
N 380 660 380 690 {}
N 380 720 440 720 {}
N 380 750 380 770 {}
N 380 800 440 800 {}
N 380 830 380 850 {}
N 380 880 380 910 {}
N 380 910 380 930 {}
N -760 1100 -660 1100 {}
N -620 1040 -620 1010 {}
N -620 1010 -620 990 {}
N -620 1160 -620 1190 {}
N -620 1190 -620 1210 {}
N -660 1040 -660 1100 {}
N -660 1100 -660 1160 {}
N -620 1070 -620 1100 {}
N -620 1100 -620 1130 {}
N -620 1100 -500 1100 {}
N -460 1040 -460 1010 {}
N -460 1010 -460 990 {}
N -460 1160 -460 1190 {}
N -460 1190 -460 1210 {}
N -500 1040 -500 1100 {}
N -500 1100 -500 1160 {}
N -460 1070 -460 1100 {}
N -460 1100 -460 1130 {}
N -460 1100 -400 1100 {}
N -400 1100 -340 1100 {}
N -280 1100 -140 1100 {}
N -140 1100 0 1100 {}
N -140 1100 -140 1130 {}
N -140 1190 -140 1210 {}
N 40 1040 40 1010 {}
N 40 1010 40 990 {}
N 40 1160 40 1190 {}
N 40 1190 40 1210 {}
N 0 1040 0 1100 {}
N 0 1100 0 1160 {}
N 40 1070 40 1100 {}
N 40 1100 40 1130 {}
N 40 1100 160 1100 {}
N 200 1040 200 1010 {}
N 200 1010 200 990 {}
N 200 1160 200 1190 {}
N 200 1190 200 1210 {}
N 160 1040 160 1100 {}
N 160 1100 160 1160 {}
N 200 1070 200 1100 {}
N 200 1100 200 1130 {}
N -400 1100 -400 1270 {}
N -400 1330 -400 1400 {}
N -400 1400 -140 1400 {}
N -140 1400 0 1400 {}
N -140 1400 -140 1430 {}
N -140 1490 -140 1510 {}
N 40 1340 40 1310 {}
N 40 1310 40 1290 {}
N 40 1460 40 1490 {}
N 40 1490 40 1510 {}
N 0 1340 0 1400 {}
N 0 1400 0 1460 {}
N 40 1370 40 1400 {}
N 40 1400 40 1430 {}
N 200 1100 300 1100 {}
N 300 1100 340 1100 {}
N 300 1100 300 1220 {}
N 300 1220 340 1220 {}
N 380 1100 380 1070 {}
N 380 1070 380 1050 {}
N 540 1100 540 1070 {}
N 540 1070 540 1050 {}
N 380 1130 380 1160 {}
N 540 1130 540 1160 {}
N 380 1160 540 1160 {}
N 540 1160 580 1160 {}
N 580 1160 620 1160 {}
N 620 1160 620 990 {}
N 620 990 620 600 {}
N 620 990 320 990 {}
N 320 990 320 880 {}
N 320 880 340 880 {}
N 380 1160 380 1190 {}
N 380 1220 440 1220 {}
N 380 1250 380 1270 {}
N 380 1300 380 1330 {}
N 380 1330 380 1350 {}
N 40 1400 260 1400 {}
N 260 1400 260 1300 {}
N 260 1300 340 1300 {}
N 260 1400 480 1400 {}
N 480 1400 480 1100 {}
N 480 1100 500 1100 {}
C {iopin.sym} -760 0 0 1 {name=p1 lab=quench}
C {iopin.sym} -760 1100 0 1 {name=p2 lab=slice_clk}
C {iopin.sym} 180 320 0 1 {name=p3 lab=iramp}
C {iopin.sym} 1280 200 0 0 {name=p4 lab=ramp}
C {iopin.sym} 20 0 0 0 {name=p5 lab=qs}
C {iopin.sym} 20 300 0 0 {name=p6 lab=qsb}
C {iopin.sym} 740 660 0 0 {name=p7 lab=track}
C {iopin.sym} -760 -300 0 1 {name=p8 lab=vdd}
C {iopin.sym} -760 -260 0 1 {name=p9 lab=vss}
C {lab_wire.sym} 580 1160 0 0 {name=l2 lab=rstn}
C {lab_pin.sym} -620 -110 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -620 110 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -200 -110 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -200 110 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -380 190 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -380 410 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -200 190 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -200 410 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -220 770 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 80 550 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 80 770 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 380 550 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 520 550 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 660 550 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 440 720 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 440 800 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 380 930 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -620 990 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -620 1210 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -460 990 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} -460 1210 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -140 1210 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 40 990 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 40 1210 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 200 990 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 200 1210 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -140 1510 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 40 1290 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 40 1510 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 380 1050 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 540 1050 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 440 1220 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 380 1350 0 0 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 60 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 360 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 240 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 60 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -60 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -70 0 3 0 {name=R1 w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 360 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 240 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -70 300 3 1 {name=R2 w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 1160 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 1040 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 1160 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 1040 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -310 1100 3 1 {name=R5 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -140 1160 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1160 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 1040 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1160 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1040 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -400 1300 0 1 {name=R6 w=0.5e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -140 1460 0 0 {name=C3 model=cap_cmim w=11.6e-6 l=11.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1460 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 1340 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1220 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1100 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -300 560 0 1 {name=R7 w=0.5e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -220 720 0 0 {name=C4 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 720 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 600 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 720 0 0 {name=M36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=M37 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 880 0 0 {name=M38 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 600 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} -110 100 0 0 {name=Cw4 value=3f m=1}
C {capa.sym} -110 470 0 1 {name=Cw5 value=3f m=1}
C {lab_pin.sym} -110 130 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -110 500 0 0 {name=l46 lab=vss}
C {lab_wire.sym} 1000 210 0 0 {name=l1 lab=vr}
C {lab_wire.sym} -300 300 0 0 {name=l47 lab=quench_buffered}
C {lab_pin.sym} 280 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 430 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 640 430 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 760 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 940 150 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 820 150 0 0 {name=l42 lab=quench_buffered}
C {lab_pin.sym} 680 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 560 290 0 0 {name=l44 lab=quench_buffered}
C {lab_pin.sym} 1000 320 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1120 -20 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 560 160 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 800 270 0 1 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 1 {name=M9 l=1u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=M10 l=1u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 380 0 0 {name=M14 l=1u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 40 0 0 {name=M13 l=0.5u w=16u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 -50 0 0 {name=R3 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 150 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 290 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 270 0 0 {name=C1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=M17 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 30 0 0 {name=R4 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {capa.sym} 800 240 0 0 {name=Cw1 value=5f m=1}
C {capa.sym} 560 130 0 0 {name=Cw2 value=5f m=1}
