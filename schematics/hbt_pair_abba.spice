* ------------------------------------------------------------------
* hbt_pair_abba.spice   npn13G2 pair, 8 units per side, 8 dummies
* ------------------------------------------------------------------
* Every unit is its own instance, because an npn13G2 written once with
* m = 8 would keep the mismatch of a single instance in simulation.
* Taps are given as the kit's LVS deck extracts them.  The p+ ring
* encloses 61.30 x 36.78 um and is 0.60 um wide; the n+ ring encloses
* 64.18 x 39.66 um and is 1.00 um wide.

.subckt hbt_pair_abba c1 c2 b1 b2 e1 e2 vss vdd
QA1   c1  b1  e1  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QA2   c1  b1  e1  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QA3   c1  b1  e1  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QA4   c1  b1  e1  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QA5   c1  b1  e1  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QA6   c1  b1  e1  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QA7   c1  b1  e1  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QA8   c1  b1  e1  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QB1   c2  b2  e2  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QB2   c2  b2  e2  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QB3   c2  b2  e2  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QB4   c2  b2  e2  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QB5   c2  b2  e2  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QB6   c2  b2  e2  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QB7   c2  b2  e2  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QB8   c2  b2  e2  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QD    vss vss vss sub  npn13G2 le=900e-9 we=70.0n Nx=2 m=8
Rsub  vss sub  ptap1 A=119.136p P=397.12u
Rwell vdd well ntap1 A=211.68p  P=423.36u
.ends hbt_pair_abba
