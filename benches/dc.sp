dc  vga_driver supply current at both ends of the gain range
* ------------------------------------------------------------------
* dc.sp         current from vdd plus the reference current
* ------------------------------------------------------------------

.param vin = {vdd-1.2}
.param iref = 100u

vdd   vdd   0     dc {vdd}
iref  0     iref  dc {iref}
vc    vctrl 0     dc 0
vcm   cm    0     dc {vin}
xdut  cm    cm    outp  outn  vctrl iref  vdd   0     vga_driver

* Start values near the operating point.  From zero the reference pin and
* the tails, fed by ideal or mirror current sources, throw the first Newton
* step so far out that self-heating in the npn13G2 model turns to NaN.
.nodeset v(iref)=1.1 v(xdut.t1)={vdd-1.97} v(xdut.e1p)={vdd-1.95} v(xdut.e1n)={vdd-1.95} v(xdut.c1p)={vdd-1.2} v(xdut.c1n)={vdd-1.2} v(xdut.mid)={vdd-1.2} v(xdut.ti)=0.9
+ v(xdut.o1p)={vdd-0.2} v(xdut.o1n)={vdd-0.2} v(outp)={vdd-0.36} v(outn)={vdd-0.36} v(xdut.e2p)={vdd-1.05} v(xdut.e2n)={vdd-1.05}

.control
let supply = vector(2)
let control = vector(2)
op
let supply[0] = -i(vdd) + @iref[dc]
let control[0] = abs(i(vc))
alter vc dc = 1.2
op
let supply[1] = -i(vdd) + @iref[dc]
let control[1] = abs(i(vc))
let idd_min_gain_ma = supply[0] * 1000
let idd_max_gain_ma = supply[1] * 1000
let idd_ma = vecmax(supply) * 1000
* the vctrl pin takes the divider's current, largest at vctrl = 0
let ictrl_ua = vecmax(control) * 1e6
print idd_ma idd_min_gain_ma idd_max_gain_ma ictrl_ua
.endc
.end
