v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 0.4 mA each at the crossing,
gm/2 above G0} -440 -40 0 0 0.2 0.2 {}
T {matches XM1} 210 -10 0 0 0.2 0.2 {}
T {steering switch, 40 mV at 1.3 mA, so the legs keep their headroom at ss_hot} -430 195 0 0 0.2 0.2 {}
T {dump side, sized like the pair
so dac barely moves} 240 170 0 0 0.2 0.2 {}
T {base diode, 20 units
at 38.4 uA} -380 960 0 0 0.2 0.2 {}
T {code diode, 20 units; ileg carries
38.4 uA plus the ramp, so the ramp's
share of the tail grows with the code} 20 990 0 0 0.2 0.2 {}
T {base, 0.35 mA, below
the ff_cold crossing} -110 960 0 0 0.2 0.2 {}
T {switch gates driven by the logic's cells:
static within a window, 20 fF at most} -90 650 0 0 0.2 0.2 {}
T {bit switches,
width with the leg} 310 795 0 0 0.2 0.2 {}
T {fine LSB, 1.92 uA, about 0.4 dB} 310 920 0 0 0.2 0.2 {}
T {coarse, 32 units} 2810 920 0 0 0.2 0.2 {}
T {matches XC1} 600 -70 0 0 0.2 0.2 {}
T {100 fF, couples about 75% of
the tank swing} 1320 -75 0 0 0.2 0.2 {}
T {about 110 kohm, gate bias
far below the RF pole} 1100 0 0 0 0.2 0.2 {}
T {matches XR2} 790 0 0 0 0.2 0.2 {}
T {matches XM66} 560 75 0 0 0.2 0.2 {}
T {deep subthreshold at 10 uA,
2.8 um2 for a 3 mV offset} 1360 85 0 0 0.2 0.2 {}
T {20 uA sink, fast enough
attack on a 1 ns peak} 1440 505 0 0 0.2 0.2 {}
T {hold switch, 0.15 ns
with the hold cap} 1540 -50 0 0 0.2 0.2 {}
T {half-size dummy takes
back the switch charge} 1760 -50 0 0 0.2 0.2 {}
T {dummy drive} 1675 380 0 0 0.2 0.2 {}
T {0.1 pF hold,
kT/C noise 0.2 mV} 1975 120 0 0 0.2 0.2 {}
T {replica of XM67} 720 282 0 0 0.2 0.2 {}
T {replica of XM66} 1155 370 0 0 0.2 0.2 {}
T {matches XM68} 1010 525 0 0 0.2 0.2 {}
T {0.94 pF, holds the reference
against OTA feedback current} 1255 360 0 0 0.2 0.2 {}
T {10 uA diode for the sinks} 635 550 0 0 0.2 0.2 {}
T {half copy, 5 uA} 380 560 0 0 0.2 0.2 {}
T {PMOS diode} 420 235 0 0 0.2 0.2 {}
T {5 uA into the gate-bias stack} 680 130 0 0 0.2 0.2 {}
T {one detector device at 5 uA,
so env sits at the stack's foot} 700 225 0 0 0.2 0.2 {}
T {60 kohm, 0.3 V foot keeps env
inside the OTA input range} 640 360 0 0 0.2 0.2 {}
N -160 -220 -80 -220 {}
N -80 -220 1300 -220 {}
N 1300 -220 1300 -140 {}
N -80 -220 -80 -100 {}
N -80 -100 -80 -60 {}
N -80 -60 -80 -30 {}
N -80 -60 20 -60 {}
N 20 -60 20 0 {}
N 20 0 40 0 {}
N 80 -30 80 -40 {}
N 80 -40 80 -100 {}
N 80 -100 80 -160 {}
N 80 -160 240 -160 {}
N 240 -160 700 -160 {}
N 700 -160 700 -140 {}
N 240 -160 240 -190 {}
N 80 -40 -20 -40 {}
N -20 -40 -20 0 {}
N -20 0 -40 0 {}
N -80 0 -160 0 {}
N 80 0 160 0 {}
N -80 30 -80 60 {}
N 80 30 80 60 {}
N -80 60 0 60 {}
N 0 60 40 60 {}
N 40 60 80 60 {}
N 0 60 0 120 {}
N 0 150 80 150 {}
N -100 150 -40 150 {}
N 200 150 160 150 {}
N 200 120 200 100 {}
N 240 150 320 150 {}
N 0 180 0 220 {}
N 200 180 200 220 {}
N 0 220 100 220 {}
N 100 220 200 220 {}
N 0 220 0 610 {}
N -240 870 -200 870 {}
N -200 870 -160 870 {}
N -280 840 -280 810 {}
N -280 810 -200 810 {}
N -200 810 -200 870 {}
N -360 810 -280 810 {}
N -280 870 -280 900 {}
N -280 900 -280 915 {}
N -120 870 -120 900 {}
N -120 900 -120 915 {}
N -120 840 -120 610 {}
N -120 610 0 610 {}
N 0 610 300 610 {}
N 300 610 800 610 {}
N 800 610 1300 610 {}
N 1300 610 1800 610 {}
N 1800 610 2300 610 {}
N 2300 610 2800 610 {}
N 2800 610 3300 610 {}
N 3300 610 3800 610 {}
N 3800 610 4300 610 {}
N 180 950 260 950 {}
N 100 840 100 810 {}
N 20 810 100 810 {}
N 100 810 180 810 {}
N 180 810 180 870 {}
N 140 870 180 870 {}
N 180 870 180 950 {}
N 100 870 100 900 {}
N 100 900 100 915 {}
N 260 950 760 950 {}
N 760 950 1260 950 {}
N 1260 950 1760 950 {}
N 1760 950 2260 950 {}
N 2260 950 2760 950 {}
N 2760 950 3260 950 {}
N 3260 950 3760 950 {}
N 3760 950 4260 950 {}
N 160 750 260 750 {}
N 300 720 300 610 {}
N 300 750 360 750 {}
N 300 780 300 840 {}
N 300 870 300 900 {}
N 300 900 300 915 {}
N 260 870 260 950 {}
N 660 750 760 750 {}
N 800 720 800 610 {}
N 800 750 860 750 {}
N 800 780 800 840 {}
N 800 870 800 900 {}
N 800 900 800 915 {}
N 760 870 760 950 {}
N 1160 750 1260 750 {}
N 1300 720 1300 610 {}
N 1300 750 1360 750 {}
N 1300 780 1300 840 {}
N 1300 870 1300 900 {}
N 1300 900 1300 915 {}
N 1260 870 1260 950 {}
N 1660 750 1760 750 {}
N 1800 720 1800 610 {}
N 1800 750 1860 750 {}
N 1800 780 1800 840 {}
N 1800 870 1800 900 {}
N 1800 900 1800 915 {}
N 1760 870 1760 950 {}
N 2160 750 2260 750 {}
N 2300 720 2300 610 {}
N 2300 750 2360 750 {}
N 2300 780 2300 840 {}
N 2300 870 2300 900 {}
N 2300 900 2300 915 {}
N 2260 870 2260 950 {}
N 2660 750 2760 750 {}
N 2800 720 2800 610 {}
N 2800 750 2860 750 {}
N 2800 780 2800 840 {}
N 2800 870 2800 900 {}
N 2800 900 2800 915 {}
N 2760 870 2760 950 {}
N 3160 750 3260 750 {}
N 3300 720 3300 610 {}
N 3300 750 3360 750 {}
N 3300 780 3300 840 {}
N 3300 870 3300 900 {}
N 3300 900 3300 915 {}
N 3260 870 3260 950 {}
N 3660 750 3760 750 {}
N 3800 720 3800 610 {}
N 3800 750 3860 750 {}
N 3800 780 3800 840 {}
N 3800 870 3800 900 {}
N 3800 900 3800 915 {}
N 3760 870 3760 950 {}
N 4160 750 4260 750 {}
N 4300 720 4300 610 {}
N 4300 750 4360 750 {}
N 4300 780 4300 840 {}
N 4300 870 4300 900 {}
N 4300 900 4300 915 {}
N 4260 870 4260 950 {}
N 700 -80 700 -40 {}
N 700 -40 740 -40 {}
N 740 -40 780 -40 {}
N 700 -40 700 40 {}
N 840 -40 1000 -40 {}
N 1300 -80 1300 -40 {}
N 1300 -40 1260 -40 {}
N 1260 -40 1220 -40 {}
N 1300 -40 1300 40 {}
N 1160 -40 1000 -40 {}
N 1000 -40 1000 200 {}
N 1000 200 1000 320 {}
N 900 320 1000 320 {}
N 1000 320 1100 320 {}
N 620 200 1000 200 {}
N 660 10 660 -10 {}
N 1340 10 1340 -10 {}
N 660 40 580 40 {}
N 1340 40 1400 40 {}
N 660 70 660 120 {}
N 1340 70 1340 120 {}
N 660 120 1340 120 {}
N 1340 120 1420 120 {}
N 1420 120 1480 120 {}
N 1480 120 1600 120 {}
N 1600 120 1600 90 {}
N 1420 120 1420 440 {}
N 860 290 860 270 {}
N 1140 290 1140 270 {}
N 860 320 780 320 {}
N 1140 320 1200 320 {}
N 860 350 860 400 {}
N 1140 350 1140 400 {}
N 860 400 1000 400 {}
N 1000 400 1140 400 {}
N 1140 400 1240 400 {}
N 1240 400 1240 410 {}
N 860 400 780 400 {}
N 1000 400 1000 440 {}
N 1000 470 1000 500 {}
N 1000 500 1000 520 {}
N 1240 470 1240 490 {}
N 1420 470 1420 500 {}
N 1420 500 1420 520 {}
N 520 500 550 500 {}
N 550 500 580 500 {}
N 620 470 620 440 {}
N 620 440 550 440 {}
N 550 440 550 500 {}
N 620 440 700 440 {}
N 550 500 550 580 {}
N 550 580 940 580 {}
N 940 580 940 470 {}
N 940 470 960 470 {}
N 940 580 1360 580 {}
N 1360 580 1360 470 {}
N 1360 470 1380 470 {}
N 480 500 480 530 {}
N 480 530 480 550 {}
N 620 500 620 530 {}
N 620 530 620 550 {}
N 520 160 550 160 {}
N 550 160 580 160 {}
N 480 190 480 220 {}
N 480 220 550 220 {}
N 550 220 550 160 {}
N 480 220 480 470 {}
N 480 160 480 130 {}
N 480 130 480 110 {}
N 620 160 620 130 {}
N 620 130 620 110 {}
N 620 190 620 200 {}
N 620 200 620 230 {}
N 620 230 620 250 {}
N 580 280 580 230 {}
N 580 230 620 230 {}
N 620 280 680 280 {}
N 620 310 620 340 {}
N 620 400 620 420 {}
N 1600 60 1660 60 {}
N 1600 30 1600 0 {}
N 1600 0 1800 0 {}
N 1800 0 1880 0 {}
N 1880 0 1960 0 {}
N 1960 0 2020 0 {}
N 1800 30 1800 0 {}
N 1800 90 1800 110 {}
N 1800 110 1880 110 {}
N 1880 110 1880 0 {}
N 1800 60 1830 60 {}
N 1960 0 1960 30 {}
N 1960 90 1960 110 {}
N 1660 200 1660 170 {}
N 1660 170 1660 150 {}
N 1660 320 1660 350 {}
N 1660 350 1660 370 {}
N 1620 200 1620 260 {}
N 1620 260 1620 320 {}
N 1660 230 1660 260 {}
N 1660 260 1660 290 {}
N 1660 260 1740 260 {}
N 1740 260 1740 60 {}
N 1740 60 1760 60 {}
N 1480 200 1520 200 {}
N 1520 60 1560 60 {}
N 1520 60 1520 200 {}
N 1520 200 1520 260 {}
N 1520 260 1620 260 {}
C {iopin.sym} -160 -220 0 1 {name=p1 lab=tp}
C {iopin.sym} 240 -190 0 0 {name=p2 lab=tn}
C {iopin.sym} -100 150 0 1 {name=p3 lab=qs}
C {iopin.sym} 320 150 0 0 {name=p4 lab=qsb}
C {iopin.sym} -360 810 0 1 {name=p5 lab=itail}
C {iopin.sym} 20 810 0 1 {name=p22 lab=ileg}
C {iopin.sym} -760 1000 0 1 {name=p7 lab=g0}
C {iopin.sym} -760 1040 0 1 {name=p8 lab=g1}
C {iopin.sym} -760 1080 0 1 {name=p9 lab=g2}
C {iopin.sym} -760 1120 0 1 {name=p10 lab=g3}
C {iopin.sym} -760 1160 0 1 {name=p11 lab=g4}
C {iopin.sym} -760 1200 0 1 {name=p12 lab=g5}
C {iopin.sym} -760 1240 0 1 {name=p13 lab=g6}
C {iopin.sym} -760 1280 0 1 {name=p14 lab=g7}
C {iopin.sym} -760 1320 0 1 {name=p15 lab=g8}
C {iopin.sym} 1480 200 0 1 {name=p16 lab=track}
C {iopin.sym} 700 440 0 0 {name=p17 lab=idet}
C {iopin.sym} 2020 0 0 0 {name=p18 lab=env}
C {iopin.sym} 780 400 0 1 {name=p19 lab=env_ref}
C {iopin.sym} -760 -300 0 1 {name=p20 lab=vdd}
C {iopin.sym} -760 -260 0 1 {name=p21 lab=vss}
C {lab_wire.sym} 40 60 0 0 {name=l1 lab=tail}
C {lab_wire.sym} 100 220 0 0 {name=l2 lab=dac}
C {lab_wire.sym} 1480 120 0 0 {name=l3 lab=ds}
C {lab_wire.sym} 1260 -40 0 0 {name=l4 lab=gp}
C {lab_wire.sym} 740 -40 0 0 {name=l5 lab=gn}
C {lab_pin.sym} 160 0 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 80 150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 160 150 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -160 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 200 100 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -280 915 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -120 915 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 100 915 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 160 750 0 0 {name=l27 lab=g0}
C {lab_pin.sym} 360 750 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 300 915 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 660 750 0 0 {name=l34 lab=g1}
C {lab_pin.sym} 860 750 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 800 915 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1160 750 0 0 {name=l41 lab=g2}
C {lab_pin.sym} 1360 750 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1300 915 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1660 750 0 0 {name=l48 lab=g3}
C {lab_pin.sym} 1860 750 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1800 915 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 2160 750 0 0 {name=l55 lab=g4}
C {lab_pin.sym} 2360 750 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2300 915 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2660 750 0 0 {name=l62 lab=g5}
C {lab_pin.sym} 2860 750 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2800 915 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 3160 750 0 0 {name=l69 lab=g6}
C {lab_pin.sym} 3360 750 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 3300 915 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 3660 750 0 0 {name=l76 lab=g7}
C {lab_pin.sym} 3860 750 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3800 915 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 4160 750 0 0 {name=l83 lab=g8}
C {lab_pin.sym} 4360 750 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 4300 915 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 660 -10 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1340 -10 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 580 40 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1400 40 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 860 270 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1140 270 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1200 320 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1000 520 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1240 490 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1420 520 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 480 550 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 550 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 480 110 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 620 110 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 680 280 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 620 420 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1660 60 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1830 60 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1960 110 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1660 150 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1660 370 0 0 {name=l109 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 0 0 1 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 150 0 0 {name=M3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 150 0 1 {name=M4 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 870 0 1 {name=M8 l=0.5u w=1u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 870 0 1 {name=M10 l=0.5u w=1u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 870 0 0 {name=M9 l=0.5u w=1u ng=1 m=180 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 870 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 870 0 0 {name=M13 l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 870 0 0 {name=M14 l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 870 0 0 {name=M15 l=0.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 870 0 0 {name=M16 l=0.5u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 870 0 0 {name=M17 l=0.5u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 870 0 0 {name=M18 l=0.5u w=1u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 870 0 0 {name=M19 l=0.5u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 870 0 0 {name=M20 l=0.5u w=1u ng=1 m=256 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 750 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 750 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 750 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 750 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 750 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 750 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 750 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 750 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 750 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -110 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -110 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1190 -40 1 1 {name=R2 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 810 -40 3 0 {name=R3 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 40 0 0 {name=M66 l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 40 0 1 {name=M67 l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 470 0 0 {name=M68 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 60 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 60 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 320 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 200 0 0 {name=M72 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 60 0 0 {name=C3 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 320 0 0 {name=M73 l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 320 0 1 {name=M74 l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 470 0 0 {name=M75 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 440 0 0 {name=C4 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M76 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 1 {name=M77 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 160 0 1 {name=M78 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=M79 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=M80 l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 620 370 0 1 {name=R4 w=0.5e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
