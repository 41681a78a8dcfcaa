* ------------------------------------------------------------------
* hvnmos_cg_pair.spice   common-gate sg13_hv_nmos pair, 2 dummies
* ------------------------------------------------------------------
* The p+ taps are the ring, which encloses 34.20 x 12.20 um and is 0.60 um
* wide, and one 32.20 x 0.60 um rail; the n+ ring encloses 37.08 x 15.08 um
* and is 1.00 um wide.

.subckt hvnmos_cg_pair da db sa sb ga gb vss vdd
MA    da  ga  sa  sub  sg13_hv_nmos w=10u l=1u ng=2 m=2
MB    db  gb  sb  sub  sg13_hv_nmos w=10u l=1u ng=2 m=2
MD    vss vss vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=2
Rsub  vss sub  ptap1 A=76.44p P=256.0u
Rwell vdd well ntap1 A=108.32p P=216.64u
.ends hvnmos_cg_pair
