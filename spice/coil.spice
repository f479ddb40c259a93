* Tank coil: two coupled halves, 2 nH differential, Q 10 at 4.5 GHz, centre tap on vdd
.subckt coil tp tn ct
.param k=0.5 lhalf={1n/(1+k)} rhalf={2*3.14159265*4.5e9*1n/10}
L1 tp n1 {lhalf}
R1 n1 ct {rhalf}
* L2 runs from the tap outwards, so a differential current aids the coupling
L2 n2 tn {lhalf}
R2 ct n2 {rhalf}
K1 L1 L2 {k}
.ends coil
