v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cw1 to Cw3 are estimated wire loads} 260 300 0 0 0.25 0.25 {}
N 40 -130 180 -130 {}
N 180 -130 240 -130 {}
N 240 -130 330 -130 {}
N 330 -130 330 -10 {}
N 180 -130 180 -90 {}
N 240 -130 240 -60 {}
N 220 -60 240 -60 {}
N 180 -30 180 0 {}
N 180 -60 180 -30 {}
N 40 100 210 100 {}
N 270 100 330 100 {}
N 330 100 400 100 {}
N 400 100 460 100 {}
N 330 50 330 100 {}
N 400 100 400 130 {}
N 400 190 400 260 {}
N 500 -30 500 0 {}
N 500 0 500 70 {}
N 500 0 620 0 {}
N 620 60 620 260 {}
N 500 100 560 100 {}
N 500 130 500 200 {}
N 500 200 600 200 {}
N 430 -60 460 -60 {}
N 500 -60 560 -60 {}
N 500 -200 500 -90 {}
N 500 -200 1000 -200 {}
N 820 -160 820 -90 {}
N 820 -160 1000 -160 {}
N 860 -60 890 -60 {}
N 760 -60 820 -60 {}
N 820 -30 820 0 {}
N 820 0 820 70 {}
N 820 0 1000 0 {}
N 1000 60 1000 260 {}
N 820 100 820 130 {}
N 820 130 820 260 {}
N 860 100 880 100 {}
N 880 100 880 260 {}
N 40 260 400 260 {}
N 400 260 620 260 {}
N 620 260 820 260 {}
N 820 260 880 260 {}
N 880 260 1000 260 {}
C {iopin.sym} 40 100 0 1 {name=p1 lab=in}
C {iopin.sym} 600 200 0 0 {name=p2 lab=src}
C {iopin.sym} 1000 -200 0 0 {name=p3 lab=tp}
C {iopin.sym} 1000 -160 0 0 {name=p4 lab=tn}
C {iopin.sym} 40 -130 0 1 {name=p5 lab=ilna}
C {iopin.sym} 40 -200 0 1 {name=p6 lab=vdd}
C {iopin.sym} 40 260 0 1 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 100 3 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF coupling, part of the input match} 120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 330 20 0 0 {name=R1 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {40 kohm gate feed, far above
the source impedance} 260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 1 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=vss}
T {bias diode, 1/125 of XM2
for 2.5 mA from 20 uA} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=M2 l=0.13u w=100u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 100 0 1 {name=l3 lab=vss}
T {Gm about 30 mS at 2.5 mA,
Cgs sized for the match} 520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -60 0 0 {name=M3 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 560 -60 0 1 {name=l5 lab=vss}
T {cascode isolates the
tank from the input} 520 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 1 {name=M4 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 890 -60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 760 -60 0 0 {name=l7 lab=vss}
T {same drain load on tn
as XM3 on tp} 850 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 1 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the dummy
cascode off} 895 140 0 0 0.2 0.2 {}
C {capa.sym} 400 160 0 0 {name=Cw1 value=20f m=1}
C {capa.sym} 620 30 0 0 {name=Cw2 value=10f m=1}
C {capa.sym} 1000 30 0 0 {name=Cw3 value=5f m=1}
