v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 4600 -360 0 1 {name=p1 lab=inp}
C {iopin.sym} 200 -150 0 1 {name=p2 lab=ref}
C {iopin.sym} -500 -180 0 1 {name=p3 lab=ith}
C {iopin.sym} 3960 240 0 1 {name=p4 lab=clk}
C {iopin.sym} 580 -160 0 1 {name=p5 lab=o0}
C {iopin.sym} 1020 -160 0 1 {name=p6 lab=o1}
C {iopin.sym} 1460 -160 0 1 {name=p7 lab=o2}
C {iopin.sym} 1900 -160 0 1 {name=p8 lab=o3}
C {iopin.sym} 2340 -160 0 1 {name=p9 lab=o4}
C {iopin.sym} 2780 -160 0 1 {name=p10 lab=o5}
C {iopin.sym} 3220 -160 0 1 {name=p11 lab=o6}
C {iopin.sym} 3660 -160 0 1 {name=p12 lab=o7}
C {iopin.sym} 6260 0 0 0 {name=p13 lab=q}
C {iopin.sym} -600 -640 0 1 {name=p14 lab=vdd}
C {iopin.sym} -600 -600 0 1 {name=p15 lab=vss}
T {OFFSET DAC BIAS} -560 -700 0 0 0.4 0.4 {}
T {OFFSET DAC, ONE SLICE A BIT} 560 -700 0 0 0.4 0.4 {}
T {STRONGARM LATCH} 4560 -700 0 0 0.4 0.4 {}
T {SR LATCH AND OUTPUT} 5260 -700 0 0 0.4 0.4 {}
T {CLOCK} 3980 380 0 0 0.4 0.4 {}
T {vth = ref + (offset - 128) x 1.5 mV. Every bit steers its current to vth or to ref,
and the sinks take 128 units from vth and 127 from ref, so ref carries no code current.} 560 -660 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -520 -80 0 0 {name=M7 l=4u w=0.3u ng=1 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 -50 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -500 -80 0 1 {name=l2 lab=vss}
T {ith diode, 100 units; every mirror device
is short enough to settle in the 0.5 us hold-off} -640 -20 0 0 0.2 0.2 {}
N -500 -110 -500 -130 {lab=ith}
N -540 -80 -540 -130 {lab=ith}
N -540 -130 -500 -130 {lab=ith}
N -500 -130 -440 -130 {lab=ith}
N -500 -130 -500 -180 {lab=ith}
N -440 -130 -440 -80 {lab=ith}
N -440 -80 -420 -80 {lab=ith}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -80 0 0 {name=M8 l=4u w=0.3u ng=1 m=116 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -50 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -380 -80 0 1 {name=l4 lab=vss}
T {116 units, sets the LSB} -420 -20 0 0 0.2 0.2 {}
N -380 -110 -380 -390 {lab=pth}
N -380 -390 -380 -410 {lab=pth}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -440 0 0 {name=M9 l=2u w=0.5u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -470 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -380 -440 0 1 {name=l6 lab=vdd}
T {PMOS diode, 20 units} -420 -560 0 0 0.2 0.2 {}
N -420 -440 -440 -440 {lab=pth}
N -440 -440 -440 -390 {lab=pth}
N -440 -390 -380 -390 {lab=pth}
N -440 -440 -440 -500 {lab=pth}
N -440 -500 -220 -500 {lab=pth}
N -220 -500 -220 -440 {lab=pth}
N -220 -500 680 -500 {lab=pth}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -440 0 0 {name=M39 l=2u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -470 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -180 -440 0 1 {name=l8 lab=vdd}
T {32 units into the sink diode} -220 -560 0 0 0.2 0.2 {}
N -180 -410 -180 -130 {lab=nh}
N -180 -130 -180 -110 {lab=nh}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 0 {name=M40 l=4u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -50 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -180 -80 0 1 {name=l10 lab=vss}
T {sink diode, 32 units} -240 -20 0 0 0.2 0.2 {}
N -220 -80 -220 -130 {lab=nh}
N -220 -130 -180 -130 {lab=nh}
N -180 -130 -60 -130 {lab=nh}
N -60 -130 -60 -80 {lab=nh}
N -60 -80 -20 -80 {lab=nh}
N -60 -80 -60 -20 {lab=nh}
N -60 -20 140 -20 {lab=nh}
N 140 -20 140 -80 {lab=nh}
N 140 -80 160 -80 {lab=nh}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M10 l=4u w=0.3u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l12 lab=vss}
T {128 units from vth} -20 20 0 0 0.2 0.2 {}
N 20 -110 20 -200 {lab=vth}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -80 0 0 {name=M11 l=4u w=0.3u ng=1 m=127 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -50 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 200 -80 0 1 {name=l14 lab=vss}
T {127 units from ref} 160 20 0 0 0.2 0.2 {}
N 200 -110 200 -150 {lab=ref}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=R1 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -120 0 1 {name=l15 lab=ref}
T {5 kohm, 1.5 mV a unit} 260 -100 0 0 0.2 0.2 {}
N 300 -180 300 -200 {lab=vth}
C {sg13g2_pr/cap_cmim.sym} 380 -150 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 1 {name=l16 lab=ref}
T {0.1 pF, absorbs kickback} 360 -70 0 0 0.2 0.2 {}
N 380 -180 380 -200 {lab=vth}
C {capa.sym} 460 -150 0 0 {name=Cw4 value=6f m=1}
C {lab_pin.sym} 460 -120 0 1 {name=l17 lab=vss}
T {wire estimate} 440 -40 0 0 0.2 0.2 {}
N 460 -180 460 -200 {lab=vth}
N 20 -200 300 -200 {lab=vth}
N 300 -200 380 -200 {lab=vth}
N 380 -200 460 -200 {lab=vth}
N 460 -200 720 -200 {lab=vth}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -440 0 0 {name=M41 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 720 -440 0 1 {name=l19 lab=vdd}
T {1 unit} 720 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -320 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -320 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -320 0 1 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -320 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 920 -290 0 0 {name=l22 lab=ref}
T {to vth     to ref} 760 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -360 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -390 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -360 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -250 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 620 -280 0 1 {name=l26 lab=vss}
N 680 -500 680 -440 {lab=pth}
N 720 -410 720 -380 {lab=s0}
N 720 -380 720 -350 {lab=s0}
N 720 -380 920 -380 {lab=s0}
N 920 -380 920 -350 {lab=s0}
N 720 -290 720 -200 {lab=vth}
N 620 -330 620 -320 {lab=ob0}
N 620 -320 620 -310 {lab=ob0}
N 620 -320 680 -320 {lab=ob0}
N 580 -360 580 -280 {lab=o0}
N 580 -280 580 -230 {lab=o0}
N 580 -230 580 -160 {lab=o0}
N 580 -230 980 -230 {lab=o0}
N 980 -230 980 -320 {lab=o0}
N 980 -320 960 -320 {lab=o0}
N 680 -500 1120 -500 {lab=pth}
N 720 -200 1160 -200 {lab=vth}

C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -440 0 0 {name=M46 l=2u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -470 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 -440 0 1 {name=l28 lab=vdd}
T {2 units} 1160 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -320 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -320 0 1 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -320 0 1 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -320 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1360 -290 0 0 {name=l31 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -360 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -390 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1060 -360 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -280 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -250 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1060 -280 0 1 {name=l35 lab=vss}
N 1120 -500 1120 -440 {lab=pth}
N 1160 -410 1160 -380 {lab=s1}
N 1160 -380 1160 -350 {lab=s1}
N 1160 -380 1360 -380 {lab=s1}
N 1360 -380 1360 -350 {lab=s1}
N 1160 -290 1160 -200 {lab=vth}
N 1060 -330 1060 -320 {lab=ob1}
N 1060 -320 1060 -310 {lab=ob1}
N 1060 -320 1120 -320 {lab=ob1}
N 1020 -360 1020 -280 {lab=o1}
N 1020 -280 1020 -230 {lab=o1}
N 1020 -230 1020 -160 {lab=o1}
N 1020 -230 1420 -230 {lab=o1}
N 1420 -230 1420 -320 {lab=o1}
N 1420 -320 1400 -320 {lab=o1}
N 1120 -500 1560 -500 {lab=pth}
N 1160 -200 1600 -200 {lab=vth}

C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -440 0 0 {name=M51 l=2u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -470 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1600 -440 0 1 {name=l37 lab=vdd}
T {4 units} 1600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -320 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -320 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -320 0 1 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -320 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1800 -290 0 0 {name=l40 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -360 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -390 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1500 -360 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -280 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1500 -280 0 1 {name=l44 lab=vss}
N 1560 -500 1560 -440 {lab=pth}
N 1600 -410 1600 -380 {lab=s2}
N 1600 -380 1600 -350 {lab=s2}
N 1600 -380 1800 -380 {lab=s2}
N 1800 -380 1800 -350 {lab=s2}
N 1600 -290 1600 -200 {lab=vth}
N 1500 -330 1500 -320 {lab=ob2}
N 1500 -320 1500 -310 {lab=ob2}
N 1500 -320 1560 -320 {lab=ob2}
N 1460 -360 1460 -280 {lab=o2}
N 1460 -280 1460 -230 {lab=o2}
N 1460 -230 1460 -160 {lab=o2}
N 1460 -230 1860 -230 {lab=o2}
N 1860 -230 1860 -320 {lab=o2}
N 1860 -320 1840 -320 {lab=o2}
N 1560 -500 2000 -500 {lab=pth}
N 1600 -200 2040 -200 {lab=vth}

C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -440 0 0 {name=M56 l=2u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2040 -440 0 1 {name=l46 lab=vdd}
T {8 units} 2040 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -320 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -320 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -320 0 1 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -320 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 2240 -290 0 0 {name=l49 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -360 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -390 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1940 -360 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -280 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -250 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1940 -280 0 1 {name=l53 lab=vss}
N 2000 -500 2000 -440 {lab=pth}
N 2040 -410 2040 -380 {lab=s3}
N 2040 -380 2040 -350 {lab=s3}
N 2040 -380 2240 -380 {lab=s3}
N 2240 -380 2240 -350 {lab=s3}
N 2040 -290 2040 -200 {lab=vth}
N 1940 -330 1940 -320 {lab=ob3}
N 1940 -320 1940 -310 {lab=ob3}
N 1940 -320 2000 -320 {lab=ob3}
N 1900 -360 1900 -280 {lab=o3}
N 1900 -280 1900 -230 {lab=o3}
N 1900 -230 1900 -160 {lab=o3}
N 1900 -230 2300 -230 {lab=o3}
N 2300 -230 2300 -320 {lab=o3}
N 2300 -320 2280 -320 {lab=o3}
N 2000 -500 2440 -500 {lab=pth}
N 2040 -200 2480 -200 {lab=vth}

C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -440 0 0 {name=M61 l=2u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -470 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2480 -440 0 1 {name=l55 lab=vdd}
T {16 units} 2480 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -320 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -320 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -320 0 1 {name=M63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -320 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2680 -290 0 0 {name=l58 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -360 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -390 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2380 -360 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -280 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -250 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2380 -280 0 1 {name=l62 lab=vss}
N 2440 -500 2440 -440 {lab=pth}
N 2480 -410 2480 -380 {lab=s4}
N 2480 -380 2480 -350 {lab=s4}
N 2480 -380 2680 -380 {lab=s4}
N 2680 -380 2680 -350 {lab=s4}
N 2480 -290 2480 -200 {lab=vth}
N 2380 -330 2380 -320 {lab=ob4}
N 2380 -320 2380 -310 {lab=ob4}
N 2380 -320 2440 -320 {lab=ob4}
N 2340 -360 2340 -280 {lab=o4}
N 2340 -280 2340 -230 {lab=o4}
N 2340 -230 2340 -160 {lab=o4}
N 2340 -230 2740 -230 {lab=o4}
N 2740 -230 2740 -320 {lab=o4}
N 2740 -320 2720 -320 {lab=o4}
N 2440 -500 2880 -500 {lab=pth}
N 2480 -200 2920 -200 {lab=vth}

C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -440 0 0 {name=M66 l=2u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -470 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2920 -440 0 1 {name=l64 lab=vdd}
T {32 units} 2920 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -320 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -320 0 1 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -320 0 1 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -320 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 3120 -290 0 0 {name=l67 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -360 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -390 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2820 -360 0 1 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -280 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -250 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2820 -280 0 1 {name=l71 lab=vss}
N 2880 -500 2880 -440 {lab=pth}
N 2920 -410 2920 -380 {lab=s5}
N 2920 -380 2920 -350 {lab=s5}
N 2920 -380 3120 -380 {lab=s5}
N 3120 -380 3120 -350 {lab=s5}
N 2920 -290 2920 -200 {lab=vth}
N 2820 -330 2820 -320 {lab=ob5}
N 2820 -320 2820 -310 {lab=ob5}
N 2820 -320 2880 -320 {lab=ob5}
N 2780 -360 2780 -280 {lab=o5}
N 2780 -280 2780 -230 {lab=o5}
N 2780 -230 2780 -160 {lab=o5}
N 2780 -230 3180 -230 {lab=o5}
N 3180 -230 3180 -320 {lab=o5}
N 3180 -320 3160 -320 {lab=o5}
N 2880 -500 3320 -500 {lab=pth}
N 2920 -200 3360 -200 {lab=vth}

C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -440 0 0 {name=M71 l=2u w=0.5u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -470 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 3360 -440 0 1 {name=l73 lab=vdd}
T {64 units} 3360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -320 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -320 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -320 0 1 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 -320 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 3560 -290 0 0 {name=l76 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -360 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 -390 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3260 -360 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -280 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -250 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3260 -280 0 1 {name=l80 lab=vss}
N 3320 -500 3320 -440 {lab=pth}
N 3360 -410 3360 -380 {lab=s6}
N 3360 -380 3360 -350 {lab=s6}
N 3360 -380 3560 -380 {lab=s6}
N 3560 -380 3560 -350 {lab=s6}
N 3360 -290 3360 -200 {lab=vth}
N 3260 -330 3260 -320 {lab=ob6}
N 3260 -320 3260 -310 {lab=ob6}
N 3260 -320 3320 -320 {lab=ob6}
N 3220 -360 3220 -280 {lab=o6}
N 3220 -280 3220 -230 {lab=o6}
N 3220 -230 3220 -160 {lab=o6}
N 3220 -230 3620 -230 {lab=o6}
N 3620 -230 3620 -320 {lab=o6}
N 3620 -320 3600 -320 {lab=o6}
N 3320 -500 3760 -500 {lab=pth}
N 3360 -200 3800 -200 {lab=vth}

C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -440 0 0 {name=M76 l=2u w=0.5u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 -470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3800 -440 0 1 {name=l82 lab=vdd}
T {128 units} 3800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -320 0 0 {name=M77 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 -320 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 -320 0 1 {name=M78 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4000 -320 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 4000 -290 0 0 {name=l85 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -360 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3700 -390 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 3700 -360 0 1 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 -280 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 -250 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 3700 -280 0 1 {name=l89 lab=vss}
N 3760 -500 3760 -440 {lab=pth}
N 3800 -410 3800 -380 {lab=s7}
N 3800 -380 3800 -350 {lab=s7}
N 3800 -380 4000 -380 {lab=s7}
N 4000 -380 4000 -350 {lab=s7}
N 3800 -290 3800 -200 {lab=vth}
N 3700 -330 3700 -320 {lab=ob7}
N 3700 -320 3700 -310 {lab=ob7}
N 3700 -320 3760 -320 {lab=ob7}
N 3660 -360 3660 -280 {lab=o7}
N 3660 -280 3660 -230 {lab=o7}
N 3660 -230 3660 -160 {lab=o7}
N 3660 -230 4060 -230 {lab=o7}
N 4060 -230 4060 -320 {lab=o7}
N 4060 -320 4040 -320 {lab=o7}
N 3800 -200 4400 -200 {lab=vth}
N 4400 -200 4400 -560 {lab=vth}
N 4400 -560 5200 -560 {lab=vth}
N 5200 -560 5200 -360 {lab=vth}
N 5200 -360 5000 -360 {lab=vth}

C {sg13g2_pr/sg13_lv_pmos.sym} 4020 200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4040 170 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 4040 200 0 1 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 280 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4040 310 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 4040 280 0 1 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4200 170 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 4200 200 0 1 {name=l95 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 280 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 310 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 4200 280 0 1 {name=l97 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 200 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 170 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 4360 200 0 1 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 280 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 310 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 4360 280 0 1 {name=l101 lab=vss}
T {drives the tail and the resets} 4180 340 0 0 0.2 0.2 {}
N 3960 240 4000 240 {lab=clk}
N 4000 200 4000 240 {lab=clk}
N 4000 240 4000 280 {lab=clk}
N 4040 230 4040 240 {lab=ck1}
N 4040 240 4040 250 {lab=ck1}
N 4040 240 4160 240 {lab=ck1}
N 4160 200 4160 240 {lab=ck1}
N 4160 240 4160 280 {lab=ck1}
N 4200 230 4200 240 {lab=ck2}
N 4200 240 4200 250 {lab=ck2}
N 4200 240 4320 240 {lab=ck2}
N 4320 200 4320 240 {lab=ck2}
N 4320 240 4320 280 {lab=ck2}
N 4360 230 4360 240 {lab=ckb}
N 4360 240 4360 250 {lab=ckb}
N 4360 240 4460 240 {lab=ckb}
C {capa.sym} 4420 80 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 4420 110 0 1 {name=l102 lab=vss}
N 4420 50 4420 20 {lab=ckb}
N 4420 20 4460 20 {lab=ckb}

C {sg13g2_pr/sg13_lv_pmos.sym} 4820 -460 0 0 {name=M12 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4840 -490 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 4840 -460 0 1 {name=l104 lab=vdd}
T {clocked tail} 4860 -520 0 0 0.2 0.2 {}
N 4460 -460 4800 -460 {lab=ckb}
N 4840 -430 4840 -410 {lab=tail}
N 4720 -410 4840 -410 {lab=tail}
N 4840 -410 4960 -410 {lab=tail}
N 4720 -390 4720 -410 {lab=tail}
N 4960 -410 4960 -390 {lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -360 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 -360 0 1 {name=l105 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 -360 0 1 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4960 -360 0 0 {name=l106 lab=vdd}
T {input pair} 4790 -330 0 0 0.2 0.2 {}
N 4600 -360 4680 -360 {lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -260 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 -260 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 -260 0 1 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4960 -260 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -140 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -110 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 4720 -140 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 -140 0 1 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4960 -110 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 4960 -140 0 0 {name=l112 lab=vss}
T {cross-coupled pairs} 4770 -40 0 0 0.2 0.2 {}
N 4720 -330 4720 -310 {lab=pa}
N 4720 -310 4720 -290 {lab=pa}
N 4600 -310 4720 -310 {lab=pa}
N 4960 -330 4960 -310 {lab=pb}
N 4960 -310 4960 -290 {lab=pb}
N 4960 -310 5060 -310 {lab=pb}
N 4720 -230 4720 -200 {lab=outa}
N 4720 -200 4720 -170 {lab=outa}
N 4720 -200 5020 -200 {lab=outa}
N 4960 -230 4960 -190 {lab=outb}
N 4960 -190 4960 -170 {lab=outb}
N 4960 -190 4660 -190 {lab=outb}
N 4680 -260 4660 -260 {lab=outb}
N 4660 -260 4660 -190 {lab=outb}
N 4660 -190 4660 -140 {lab=outb}
N 4680 -140 4660 -140 {lab=outb}
N 4660 -140 4660 -110 {lab=outb}
N 4520 -110 4660 -110 {lab=outb}
N 4660 -110 4660 100 {lab=outb}
N 4660 100 5180 100 {lab=outb}
N 5180 100 5280 100 {lab=outb}
N 5180 100 5180 130 {lab=outb}
N 5000 -260 5020 -260 {lab=outa}
N 5020 -260 5020 -200 {lab=outa}
N 5020 -200 5020 -140 {lab=outa}
N 5000 -140 5020 -140 {lab=outa}
N 5020 -140 5020 -120 {lab=outa}
N 5020 -120 5020 -110 {lab=outa}
N 5060 -110 5020 -110 {lab=outa}
N 5020 -120 5180 -120 {lab=outa}
N 5180 -120 5280 -120 {lab=outa}
N 5180 -120 5180 -90 {lab=outa}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 -280 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4600 -250 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 4600 -280 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 -280 0 1 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 -250 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 5060 -280 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -80 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -50 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 4520 -80 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 -80 0 1 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 -50 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 5060 -80 0 0 {name=l120 lab=vss}
T {resets} 4480 -20 0 0 0.2 0.2 {}
N 4460 -460 4460 -280 {lab=ckb}
N 4460 -280 4460 -80 {lab=ckb}
N 4460 -80 4460 20 {lab=ckb}
N 4460 20 4460 240 {lab=ckb}
N 4460 -280 4560 -280 {lab=ckb}
N 4460 -80 4480 -80 {lab=ckb}
N 5100 -280 5120 -280 {lab=ckb}
N 5120 -280 5120 -80 {lab=ckb}
N 5100 -80 5120 -80 {lab=ckb}
N 5120 -80 5120 20 {lab=ckb}
N 5120 20 4460 20 {lab=ckb}
C {capa.sym} 5180 -60 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 5180 -30 0 1 {name=l121 lab=vss}
C {capa.sym} 5180 160 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 5180 190 0 1 {name=l122 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -160 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -190 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 5320 -160 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 -80 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -50 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 5320 -80 0 1 {name=l126 lab=vss}
T {low trip point} 5240 -260 0 0 0.2 0.2 {}
N 5280 -160 5280 -120 {lab=outa}
N 5280 -120 5280 -80 {lab=outa}
N 5320 -130 5320 -120 {lab=sa}
N 5320 -120 5320 -110 {lab=sa}
N 5320 -120 5460 -120 {lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 60 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 30 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 5320 60 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 140 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 170 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 5320 140 0 1 {name=l130 lab=vss}
N 5280 60 5280 100 {lab=outb}
N 5280 100 5280 140 {lab=outb}
N 5320 90 5320 100 {lab=sb}
N 5320 100 5320 110 {lab=sb}
N 5320 100 5460 100 {lab=sb}

C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -200 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -230 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 5520 -200 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 -200 0 1 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 -230 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 5740 -200 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 -80 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 -80 0 1 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 0 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 30 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 5520 0 0 1 {name=l137 lab=vss}
T {NAND, qbi} 5620 -120 0 0 0.2 0.2 {}
N 5460 -200 5460 -120 {lab=sa}
N 5460 -120 5460 -80 {lab=sa}
N 5460 -200 5480 -200 {lab=sa}
N 5460 -80 5480 -80 {lab=sa}
N 5520 -170 5520 -150 {lab=qbi}
N 5520 -150 5520 -110 {lab=qbi}
N 5520 -150 5740 -150 {lab=qbi}
N 5740 -150 5740 -170 {lab=qbi}
N 5740 -150 5860 -150 {lab=qbi}
N 5520 -50 5520 -30 {lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 100 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 70 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 5520 100 0 1 {name=l139 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 100 0 1 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 70 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 5740 100 0 0 {name=l141 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 220 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 220 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 300 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 330 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 5520 300 0 1 {name=l144 lab=vss}
T {NAND, qi} 5620 200 0 0 0.2 0.2 {}
N 5460 100 5460 220 {lab=sb}
N 5460 100 5480 100 {lab=sb}
N 5460 220 5480 220 {lab=sb}
N 5520 130 5520 150 {lab=qi}
N 5520 150 5520 190 {lab=qi}
N 5520 150 5740 150 {lab=qi}
N 5740 150 5740 130 {lab=qi}
N 5740 150 5820 150 {lab=qi}
N 5520 250 5520 270 {lab=n1}
N 5820 150 5820 40 {lab=qi}
N 5820 40 5820 0 {lab=qi}
N 5820 0 5820 -200 {lab=qi}
N 5820 -200 5780 -200 {lab=qi}
N 5820 40 5440 40 {lab=qi}
N 5440 40 5440 0 {lab=qi}
N 5440 0 5480 0 {lab=qi}
N 5860 -150 5860 100 {lab=qbi}
N 5860 100 5860 360 {lab=qbi}
N 5860 100 5780 100 {lab=qbi}
N 5860 360 5440 360 {lab=qbi}
N 5440 360 5440 300 {lab=qbi}
N 5440 300 5480 300 {lab=qbi}

C {sg13g2_pr/sg13_lv_pmos.sym} 5960 -40 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 -70 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 5980 -40 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5960 40 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 70 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 5980 40 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6120 -40 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6140 -70 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 6140 -40 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 40 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6140 70 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 6140 40 0 1 {name=l152 lab=vss}
T {output buffer} 6000 120 0 0 0.2 0.2 {}
N 5820 0 5940 0 {lab=qi}
N 5940 -40 5940 0 {lab=qi}
N 5940 0 5940 40 {lab=qi}
N 5980 -10 5980 0 {lab=qd}
N 5980 0 5980 10 {lab=qd}
N 5980 0 6100 0 {lab=qd}
N 6100 -40 6100 0 {lab=qd}
N 6100 0 6100 40 {lab=qd}
N 6140 -10 6140 0 {lab=q}
N 6140 0 6140 10 {lab=q}
N 6140 0 6220 0 {lab=q}
N 6220 0 6260 0 {lab=q}
N 6220 0 6220 30 {lab=q}
C {capa.sym} 6220 60 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 6220 90 0 1 {name=l153 lab=vss}
C {lab_wire.sym} 300 -190 0 0 {name=l_vth sig_type=std_logic lab=vth}
