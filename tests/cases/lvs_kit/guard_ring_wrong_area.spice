* ------------------------------------------------------------------
* guard_ring_wrong_area.spice   ring with a p+ tap area 10 % too small
* ------------------------------------------------------------------
.subckt guard_ring vss vdd
Rsub  vss sub  ptap1 A=22.9p  P=84.8u
Rwell vdd well ntap1 A=55.52p P=111.04u
.ends guard_ring
