v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cw1 to Cw4 are estimated wire loads} -300 380 0 0 0.25 0.25 {}
N -540 120 -540 90 {}
N -540 90 -540 60 {}
N -540 240 -540 270 {}
N -540 270 -540 300 {}
N -580 120 -580 180 {}
N -580 180 -580 240 {}
N -700 180 -580 180 {}
N -540 150 -540 180 {}
N -540 180 -540 210 {}
N -540 180 -480 180 {}
N -480 180 -480 330 {}
N -480 330 -340 330 {}
N -340 330 1200 330 {}
N -320 200 -340 200 {}
N -340 200 -340 330 {}
N 1220 240 1200 240 {}
N 1200 240 1200 330 {}
N -280 200 -280 230 {}
N -280 230 -280 260 {}
N -280 170 -280 140 {}
N -400 140 -280 140 {}
N -280 140 -100 140 {}
N -100 200 -100 230 {}
N -100 230 -100 260 {}
N -100 170 -100 140 {}
N -100 140 -30 140 {}
N -30 140 -30 200 {}
N -60 200 -30 200 {}
N -30 200 0 200 {}
N 40 200 40 230 {}
N 40 230 40 260 {}
N 40 170 40 -100 {}
N 40 -100 40 -140 {}
N 40 -140 40 -200 {}
N 40 -200 40 -280 {}
N -20 -200 -20 -230 {}
N -20 -230 -20 -260 {}
N 20 -200 40 -200 {}
N -20 -170 -20 -140 {}
N -20 -140 40 -140 {}
N 140 -160 140 -190 {}
N 140 -190 140 -220 {}
N 140 -130 140 -100 {}
N 140 -100 40 -100 {}
N 180 -160 200 -160 {}
N 40 -280 840 -280 {}
N 840 -280 1340 -280 {}
N 840 -280 840 -120 {}
N 840 -120 860 -120 {}
N 1340 -280 1340 -120 {}
N 1340 -120 1360 -120 {}
N 900 -120 900 -150 {}
N 900 -150 900 -180 {}
N 900 -90 900 -60 {}
N 720 -60 900 -60 {}
N 900 -60 1080 -60 {}
N 720 -60 720 -30 {}
N 1080 -60 1080 -30 {}
N 900 -60 900 -30 {}
N 900 30 900 50 {}
N 720 0 800 0 {}
N 1080 0 1000 0 {}
N 1080 30 1080 80 {}
N 1080 80 1080 120 {}
N 1080 80 1160 80 {}
N 1160 80 1260 80 {}
N 1160 140 1160 160 {}
N 720 30 720 80 {}
N 720 80 720 120 {}
N 720 80 800 80 {}
N 800 80 800 150 {}
N 720 150 720 180 {}
N 720 180 720 210 {}
N 1080 150 1080 180 {}
N 1080 180 1080 210 {}
N 760 150 800 150 {}
N 800 150 1040 150 {}
N 1260 0 1260 80 {}
N 1260 80 1260 150 {}
N 1260 150 1260 210 {}
N 1260 150 1360 150 {}
N 1260 0 1300 0 {}
N 1400 150 1400 180 {}
N 1400 180 1400 210 {}
N 1260 240 1260 270 {}
N 1260 270 1260 290 {}
N 1400 -120 1400 -150 {}
N 1400 -150 1400 -180 {}
N 1400 -90 1400 0 {}
N 1400 0 1400 120 {}
N 1360 0 1400 0 {}
N 1400 0 1520 0 {}
N 1520 0 1640 0 {}
N 1520 60 1520 80 {}
N 180 -240 300 -240 {}
N 300 -240 520 -240 {}
N 300 -240 300 -210 {}
N 300 -150 300 0 {}
N 520 -240 520 -150 {}
N 520 -90 520 0 {}
N 300 0 520 0 {}
N 520 0 580 0 {}
N 580 0 620 0 {}
N 620 0 680 0 {}
N 580 0 580 30 {}
N 580 90 580 110 {}
N 300 0 300 170 {}
N 300 230 300 260 {}
N 520 0 520 170 {}
N 520 230 520 260 {}
N 180 260 300 260 {}
N 300 260 520 260 {}
C {iopin.sym} 1120 0 0 0 {name=p1 lab=env}
C {iopin.sym} 180 260 0 1 {name=p2 lab=env_ref}
C {iopin.sym} 180 -240 0 1 {name=p3 lab=fb_top}
C {iopin.sym} 1640 0 0 0 {name=p4 lab=out}
C {iopin.sym} -400 140 0 1 {name=p5 lab=ibias}
C {iopin.sym} -700 180 0 1 {name=p6 lab=en}
C {iopin.sym} -700 -300 0 1 {name=p7 lab=vdd}
C {iopin.sym} -700 -260 0 1 {name=p8 lab=vss}
C {lab_pin.sym} -540 60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -540 300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -280 260 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -100 260 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 40 260 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 140 -220 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 200 -160 0 1 {name=l8 lab=en}
C {lab_pin.sym} 900 -180 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 720 210 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1080 210 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1400 210 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1260 290 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1400 -180 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 900 50 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1160 160 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1520 80 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 580 110 0 0 {name=l20 lab=vss}
C {lab_wire.sym} 620 0 0 0 {name=l21 lab=fbn}
T {named, probed by the
loop testbench} 560 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 120 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 240 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter} -640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 200 0 1 {name=M3 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {diode for ibias, 20 uA} -170 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 200 0 0 {name=M4 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {20 uA into the PMOS diode} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 1 {name=M5 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS diode, unit 20 uA} -250 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 2 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds pb at vdd when en is low} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ibias at vss when en is low} -330 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -120 0 0 {name=M8 l=0.5u w=10u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {tail 100 uA, low Vdsat for 1.08 V} 990 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 1 {name=M9 l=0.2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm about 1 mS,
near weak inversion} 1090 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M10 l=0.2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm about 1 mS,
near weak inversion} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 150 0 1 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load, diode
on the feedback side} 780 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 150 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load} 1095 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 240 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the second stage
off when en is low} 1420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 150 0 0 {name=M14 l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
T {gm2 about 2 mS at 160 uA} 1480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -120 0 0 {name=M15 l=0.5u w=10u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {160 uA load} 1480 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1330 0 3 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
T {Miller cap,
GBW about 600 MHz} 1150 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -180 2 1 {name=R1 w=0.5e-6 l=265e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {720 kohm, gain of 10,
little current into env_ref} 150 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=R2 w=0.5e-6 l=29.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {80 kohm} 225 195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -120 2 1 {name=C2 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
T {20 fF, with XC3 sets the
divider above the R1 || R2 pole} 540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF plus the input
capacitance, nine times XC2} 540 265 0 0 0.2 0.2 {}
C {capa.sym} 1160 110 0 0 {name=Cw1 value=10f m=1}
C {capa.sym} 1520 30 0 0 {name=Cw2 value=20f m=1}
C {capa.sym} 580 60 0 0 {name=Cw3 value=5f m=1}
C {capa.sym} 900 0 0 0 {name=Cw4 value=10f m=1}
