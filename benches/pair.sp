pair  hbt_pair_abba VBE difference of the two groups
* ------------------------------------------------------------------
* pair.sp       VBE difference of the two groups at equal current
* ------------------------------------------------------------------
* 20 uA per unit, the driver's input-pair current per unit, so each
* group of 8 units carries 160 uA.  Each group is diode-connected.

.param iunit = 20u
.param units = 8

vdd   vdd   0     dc {vdd}
i1    vdd   c1    dc {iunit*units}
i2    vdd   c2    dc {iunit*units}
v1    c1    b1    dc 0
v2    c2    b2    dc 0
xdut  c1    c2    b1    b2    0     0     0     vdd   hbt_pair_abba

.control
op
let dvbe_mv = (v(b1) - v(b2)) * 1000
let vbe_v = v(b1)
print dvbe_mv vbe_v
.endc
.end
