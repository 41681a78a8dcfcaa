* ------------------------------------------------------------------
* hvnmos_tail_mirror_60.spice   1:60 sg13_hv_nmos tail mirror, 14 dummies
* ------------------------------------------------------------------
* The p+ taps are the ring, which encloses 67.20 x 47.20 um and is 0.60 um
* wide, and five 65.20 x 0.60 um rails; the n+ ring encloses 70.08 x 50.08 um
* and is 1.00 um wide.

.subckt hvnmos_tail_mirror_60 ref out vss vdd
MR    ref ref vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=1
MO    out ref vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=60
MD    vss vss vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=14
Rsub  vss sub  ptap1 A=334.32p P=1120.4u
Rwell vdd well ntap1 A=244.32p P=488.64u
.ends hvnmos_tail_mirror_60
