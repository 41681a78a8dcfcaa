psrr  vga_driver supply rejection at 100 MHz and maximum gain
* ------------------------------------------------------------------
* psrr.sp       differential gain over the gain from vdd to the output
* ------------------------------------------------------------------
* A symmetric netlist gives no differential output from vdd, so the
* figure means something only over mismatch samples.

.param vin = {vdd-1.2}
.param iref = 100u

vdd   vdd   0     dc {vdd} ac 0
iref  0     iref  dc {iref}
vc    vctrl 0     dc 1.2
vcm   cm    0     dc {vin}
vid   dp    0     dc 0 ac 1
edp   inp   cm    dp 0  0.5
edn   inn   cm    dp 0 -0.5
xdut  inp   inn   outp  outn  vctrl iref  vdd   0     vga_driver

* Start values near the operating point.  From zero the reference pin and
* the tails, fed by ideal or mirror current sources, throw the first Newton
* step so far out that self-heating in the npn13G2 model turns to NaN.
.nodeset v(iref)=1.1 v(xdut.t1)={vdd-1.97} v(xdut.e1p)={vdd-1.95} v(xdut.e1n)={vdd-1.95} v(xdut.c1p)={vdd-1.2} v(xdut.c1n)={vdd-1.2} v(xdut.mid)={vdd-1.2} v(xdut.ti)=0.9
+ v(xdut.o1p)={vdd-0.2} v(xdut.o1n)={vdd-0.2} v(outp)={vdd-0.36} v(outn)={vdd-0.36} v(xdut.e2p)={vdd-1.05} v(xdut.e2n)={vdd-1.05}

.control
let gains = vector(3)
ac lin 1 100e6 100e6
let gains[0] = abs(v(outp) - v(outn))
alter vid acmag = 0
alter vdd acmag = 1
ac lin 1 100e6 100e6
let gains[1] = abs(v(outp) - v(outn))
let gains[2] = abs((v(outp) + v(outn)) / 2)
let psrr_db = db(gains[0] / gains[1])
let supply_differential_db = db(gains[1])
let supply_common_db = db(gains[2])
print psrr_db supply_differential_db supply_common_db
.endc
.end
