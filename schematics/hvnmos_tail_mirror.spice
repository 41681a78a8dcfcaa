* ------------------------------------------------------------------
* hvnmos_tail_mirror.spice   1:30 sg13_hv_nmos tail mirror, 8 dummies
* ------------------------------------------------------------------
* The p+ taps are the ring, which encloses 59.20 x 28.80 um and is 0.60 um
* wide, and three 57.20 x 0.60 um rails; the n+ ring encloses 62.08 x 31.68 um
* and is 1.00 um wide.

.subckt hvnmos_tail_mirror ref out vss vdd
MR    ref ref vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=1
MO    out ref vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=30
MD    vss vss vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=8
Rsub  vss sub  ptap1 A=210.0p P=703.6u
Rwell vdd well ntap1 A=191.52p P=383.04u
.ends hvnmos_tail_mirror
