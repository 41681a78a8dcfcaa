dc  vga_driver supply current at both ends of the gain range
* ------------------------------------------------------------------
* dc.sp         current from vdd plus the reference current
* ------------------------------------------------------------------

.param vin = {vdd-1.2}

vdd   vdd   0     dc {vdd}
iref  0     iref  dc 100u
vc    vctrl 0     dc 0
vcm   cm    0     dc {vin}
xdut  cm    cm    outp  outn  vctrl iref  vdd   0     vga_driver

* Start values near the operating point.  From zero the reference pin and
* the tails, fed by ideal or mirror current sources, throw the first Newton
* step so far out that self-heating in the npn13G2 model turns to NaN.
.nodeset v(iref)=1.1 v(xdut.t1)={vdd-1.97} v(xdut.e1p)={vdd-1.95} v(xdut.e1n)={vdd-1.95} v(xdut.c1p)={vdd-1.2} v(xdut.c1n)={vdd-1.2} v(xdut.mid)={vdd-1.2} v(xdut.ti)=0.9

.control
let supply = vector(2)
op
let supply[0] = -i(vdd) + 100u
alter vc dc = 1.2
op
let supply[1] = -i(vdd) + 100u
let idd_min_gain_ma = supply[0] * 1000
let idd_max_gain_ma = supply[1] * 1000
let idd_ma = vecmax(supply) * 1000
print idd_ma idd_min_gain_ma idd_max_gain_ma
.endc
.end
