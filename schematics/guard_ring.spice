* ------------------------------------------------------------------
* guard_ring.spice      p+ substrate ring inside an n-well ring
* ------------------------------------------------------------------
* The p+ ring encloses 10.00 x 10.00 um and is 0.60 um wide; the n+
* ring encloses 12.88 x 12.88 um and is 1.00 um wide.

.subckt guard_ring vss vdd
Rsub  vss sub  ptap1 A=25.44p P=84.8u
Rwell vdd well ntap1 A=55.52p P=111.04u
.ends guard_ring
