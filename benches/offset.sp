offset  vga_driver input offset at maximum gain
* ------------------------------------------------------------------
* offset.sp     input difference that nulls the differential output
* ------------------------------------------------------------------
* The sweep spans +-60 mV, past the 18 mV of a halved input device,
* in 1 mV steps; the null is interpolated between two points.

.param vin = {vdd-1.2}
.param iref = 100u

vdd   vdd   0     dc {vdd}
iref  0     iref  dc {iref}
vc    vctrl 0     dc 1.2
vcm   cm    0     dc {vin}
vid   dp    0     dc 0
edp   inp   cm    dp 0  0.5
edn   inn   cm    dp 0 -0.5
xdut  inp   inn   outp  outn  vctrl iref  vdd   0     vga_driver

* Start values near the operating point.  From zero the reference pin and
* the tails, fed by ideal or mirror current sources, throw the first Newton
* step so far out that self-heating in the npn13G2 model turns to NaN.
.nodeset v(iref)=1.1 v(xdut.t1)={vdd-1.97} v(xdut.e1p)={vdd-1.95} v(xdut.e1n)={vdd-1.95} v(xdut.c1p)={vdd-1.2} v(xdut.c1n)={vdd-1.2} v(xdut.mid)={vdd-1.2} v(xdut.ti)=0.9
+ v(xdut.o1p)={vdd-0.2} v(xdut.o1n)={vdd-0.2} v(outp)={vdd-0.36} v(outn)={vdd-0.36} v(xdut.e2p)={vdd-1.05} v(xdut.e2n)={vdd-1.05}

.control
dc vid -60m 60m 1m
let output = v(outp) - v(outn)
meas dc null when output = 0 cross = 1
let vos_mv = -null * 1000
print vos_mv
.endc
.end
