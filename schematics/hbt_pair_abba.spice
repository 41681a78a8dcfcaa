* ------------------------------------------------------------------
* hbt_pair_abba.spice   npn13G2 pair, 8 units per side, 8 dummies
* ------------------------------------------------------------------
* Taps are given as the kit's LVS deck extracts them.  The p+ ring
* encloses 61.30 x 29.44 um and is 0.60 um wide; the n+ ring encloses
* 64.18 x 32.32 um and is 1.00 um wide.

.subckt hbt_pair_abba c1 c2 b1 b2 e1 e2 vss vdd
QA    c1  b1  e1  sub  npn13G2 le=900e-9 we=70.0n Nx=2 m=8
QB    c2  b2  e2  sub  npn13G2 le=900e-9 we=70.0n Nx=2 m=8
QD    vss vss vss sub  npn13G2 le=900e-9 we=70.0n Nx=2 m=8
Rsub  vss sub  ptap1 A=110.328p P=367.76u
Rwell vdd well ntap1 A=197.0p   P=394.0u
.ends hbt_pair_abba
