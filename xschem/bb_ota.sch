v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=env}
C {iopin.sym} -400 30 0 0 {name=p2 lab=env_ref}
C {iopin.sym} -400 60 0 0 {name=p3 lab=fb_top}
C {iopin.sym} -400 90 0 0 {name=p4 lab=out}
C {iopin.sym} -400 120 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 150 0 0 {name=p6 lab=en}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {diode for ibias, 20 uA} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M4 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 1540 0 0 1 {name=l14 lab=ibias}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {20 uA into the PMOS diode} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M5 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l17 lab=pb}
C {lab_pin.sym} -20 220 0 1 {name=l18 lab=pb}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
T {PMOS diode, unit 20 uA} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 500 220 0 1 {name=l22 lab=en}
C {lab_pin.sym} 540 190 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 540 220 0 0 {name=l24 lab=vdd}
T {holds pb at vdd when en is low} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 1020 220 0 1 {name=l26 lab=enb}
C {lab_pin.sym} 1060 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l28 lab=vss}
T {ibias at vss when en is low} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=M8 l=0.5u w=10u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1540 220 0 1 {name=l30 lab=pb}
C {lab_pin.sym} 1580 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 220 0 0 {name=l32 lab=vdd}
T {tail 100 uA, low Vdsat for 1.08 V} 1620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M9 l=0.2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=x}
C {lab_pin.sym} -20 440 0 1 {name=l34 lab=env}
C {lab_pin.sym} 20 410 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vdd}
T {gm about 1 mS, near weak inversion} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M10 l=0.2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l37 lab=y}
C {lab_pin.sym} 500 440 0 1 {name=l38 lab=fbn}
C {lab_pin.sym} 540 410 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 540 440 0 0 {name=l40 lab=vdd}
T {gm about 1 mS, near weak inversion} 580 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l41 lab=y}
C {lab_pin.sym} 1020 440 0 1 {name=l42 lab=y}
C {lab_pin.sym} 1060 470 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 440 0 0 {name=l44 lab=vss}
T {mirror load, diode on the feedback side} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 0 {name=l45 lab=x}
C {lab_pin.sym} 1540 440 0 1 {name=l46 lab=y}
C {lab_pin.sym} 1580 470 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1580 440 0 0 {name=l48 lab=vss}
T {mirror load} 1620 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=x}
C {lab_pin.sym} -20 660 0 1 {name=l50 lab=enb}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=vss}
T {holds the second stage off when en is low} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M14 l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l53 lab=out}
C {lab_pin.sym} 500 660 0 1 {name=l54 lab=x}
C {lab_pin.sym} 540 690 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 660 0 0 {name=l56 lab=vss}
T {gm2 about 2 mS at 160 uA} 580 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=M15 l=0.5u w=10u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1020 660 0 1 {name=l58 lab=pb}
C {lab_pin.sym} 1060 630 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 660 0 0 {name=l60 lab=vdd}
T {160 uA load} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 660 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 630 0 0 {name=l61 lab=x}
C {lab_pin.sym} 1560 690 0 0 {name=l62 lab=out}
T {Miller cap, GBW about 600 MHz} 1620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 880 0 0 {name=R1 w=0.5e-6 l=265e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l63 lab=fbn}
C {lab_pin.sym} 0 910 0 0 {name=l64 lab=fb_top}
T {720 kohm, gain of 10, little current into env_ref} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 880 0 0 {name=R2 w=0.5e-6 l=29.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 850 0 0 {name=l65 lab=fbn}
C {lab_pin.sym} 520 910 0 0 {name=l66 lab=env_ref}
T {80 kohm} 580 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 880 0 0 {name=C2 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 850 0 0 {name=l67 lab=fbn}
C {lab_pin.sym} 1040 910 0 0 {name=l68 lab=fb_top}
T {20 fF, with XC3 sets the divider above the R1 || R2 pole} 1100 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 880 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 850 0 0 {name=l69 lab=fbn}
C {lab_pin.sym} 1560 910 0 0 {name=l70 lab=env_ref}
T {150 fF plus the input capacitance, nine times XC2} 1620 920 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=Cw1 value=10f m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l71 lab=x}
C {lab_pin.sym} 0 1130 0 0 {name=l72 lab=vss}
T {wire estimate} 60 1140 0 0 0.2 0.2 {}
C {capa.sym} 520 1100 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 520 1070 0 0 {name=l73 lab=out}
C {lab_pin.sym} 520 1130 0 0 {name=l74 lab=vss}
T {wire estimate} 580 1140 0 0 0.2 0.2 {}
C {capa.sym} 1040 1100 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 1040 1070 0 0 {name=l75 lab=fbn}
C {lab_pin.sym} 1040 1130 0 0 {name=l76 lab=vss}
T {wire estimate} 1100 1140 0 0 0.2 0.2 {}
C {capa.sym} 1560 1100 0 0 {name=Cw4 value=10f m=1}
C {lab_pin.sym} 1560 1070 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 1560 1130 0 0 {name=l78 lab=vss}
T {wire estimate} 1620 1140 0 0 0.2 0.2 {}
