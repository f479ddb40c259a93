* Package: gate bond wire and coil Lg (Q 10), pad capacitance, source bond wire Ls (Q 30)
.subckt package rf_in pad src_pad vss lg=5.2n ls=0.8n
.param f0=4.5e9
Lg rf_in n1 {lg}
Rg n1 pad {2*3.14159265*f0*lg/10}
Cpad pad vss 100f
Ls src_pad n2 {ls}
Rs n2 vss {2*3.14159265*f0*ls/30}
.ends package
