* ------------------------------------------------------------------
* hvnmos_cg_pair.spice   common-gate sg13_hv_nmos pair, 2 dummies
* ------------------------------------------------------------------
* The p+ taps are the ring, which encloses 34.20 x 11.30 um and is 0.60 um
* wide, and one 32.20 x 0.60 um rail; the n+ ring encloses 37.08 x 14.18 um
* and is 1.00 um wide.

.subckt hvnmos_cg_pair da db sa sb g vss vdd
MA    da  g   sa  sub  sg13_hv_nmos w=10u l=1u ng=2 m=2
MB    db  g   sb  sub  sg13_hv_nmos w=10u l=1u ng=2 m=2
MD    vss vss vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=2
Rsub  vss sub  ptap1 A=75.36p P=252.4u
Rwell vdd well ntap1 A=106.52p P=213.04u
.ends hvnmos_cg_pair
