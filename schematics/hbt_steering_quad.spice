* ------------------------------------------------------------------
* hbt_steering_quad.spice   L+ D+ L- D- npn13G2 steering quad
* ------------------------------------------------------------------
* Every steering device is its own instance, so each draws its own area
* spread.  Taps are given as the kit's LVS deck extracts them.  The p+
* ring encloses 56.80 x 8.84 um and is 0.60 um wide; the n+ ring
* encloses 59.68 x 11.72 um and is 1.00 um wide.

.subckt hbt_steering_quad cp cn dump bl bd ep en vss vdd
QLP   cp   bl  ep  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QDP   dump bd  ep  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QLN   cn   bl  en  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QDN   dump bd  en  sub  npn13G2 le=900e-9 we=70.0n Nx=2
QD    vss  vss vss sub  npn13G2 le=900e-9 we=70.0n Nx=2 m=2
Rsub  vss  sub  ptap1 A=80.208p P=267.36u
Rwell vdd  well ntap1 A=146.8p  P=293.6u
.ends hbt_steering_quad
