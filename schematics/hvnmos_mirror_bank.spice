* ------------------------------------------------------------------
* hvnmos_mirror_bank.spice   1:40, 1:60 and 1:2 from one reference
* ------------------------------------------------------------------
* The p+ taps are the ring, which encloses 78.20 x 78.20 um and is 0.60 um
* wide, and seven 76.20 x 0.60 um rails; the n+ ring encloses 81.08 x 81.08 um
* and is 1.00 um wide.

.subckt hvnmos_mirror_bank ref out1 out2 out3 vss vdd
MR    ref  ref vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=1
MO1   out1 ref vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=40
MO2   out2 ref vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=60
MO3   out3 ref vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=2
MD    vss  vss vss sub  sg13_hv_nmos w=10u l=1u ng=2 m=16
Rsub  vss  sub ptap1 A=509.16p P=1705.6u
Rwell vdd  well ntap1 A=328.32p P=656.64u
.ends hvnmos_mirror_bank
