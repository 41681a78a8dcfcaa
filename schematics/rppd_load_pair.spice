* ------------------------------------------------------------------
* rppd_load_pair.spice  two 200 ohm rppd legs of four parallel segments
* ------------------------------------------------------------------
* Each segment is 2.4 x 7.115 um.  Two dummy segments are shorted to vss.
* The p+ ring encloses 39.00 x 17.375 um and is 0.60 um wide; the n+ ring
* encloses 41.88 x 20.255 um and is 1.00 um wide.

.subckt rppd_load_pair a1 a2 b1 b2 vss vdd
RA    a1  a2  sub  rppd w=2.4e-6 l=7.115e-6 b=0 m=4
RB    b1  b2  sub  rppd w=2.4e-6 l=7.115e-6 b=0 m=4
RD    vss vss sub  rppd w=2.4e-6 l=7.115e-6 b=0 m=2
Rsub  vss sub  ptap1 A=69.09p P=230.3u
Rwell vdd well ntap1 A=128.27p P=256.54u
.ends rppd_load_pair
