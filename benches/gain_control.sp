gain_control  vga_driver gain at 100 MHz over the gain-control range
* ------------------------------------------------------------------
* gain_control.sp   gain at 0, 0.6 and 1.2 V of vctrl, steering voltage
* ------------------------------------------------------------------

.param vin = {vdd-1.2}
.param iref = 100u

vdd   vdd   0     dc {vdd}
iref  0     iref  dc {iref}
vc    vctrl 0     dc 1.2
vcm   cm    0     dc {vin}
vip   inp   cm    dc 0 ac 0.5
vin_  inn   cm    dc 0 ac -0.5
xdut  inp   inn   outp  outn  vctrl iref  vdd   0     vga_driver

* Start values near the operating point.  From zero the reference pin and
* the tails, fed by ideal or mirror current sources, throw the first Newton
* step so far out that self-heating in the npn13G2 model turns to NaN.
.nodeset v(iref)=1.1 v(xdut.t1)={vdd-1.97} v(xdut.e1p)={vdd-1.95} v(xdut.e1n)={vdd-1.95} v(xdut.c1p)={vdd-1.2} v(xdut.c1n)={vdd-1.2} v(xdut.mid)={vdd-1.2} v(xdut.ti)=0.9
+ v(xdut.o1p)={vdd-0.2} v(xdut.o1n)={vdd-0.2} v(outp)={vdd-0.36} v(outn)={vdd-0.36} v(xdut.e2p)={vdd-1.05} v(xdut.e2n)={vdd-1.05}

.control
let gains = vector(3)
let steer = vector(3)
let step = 0
dc vc 0 1.2 0.6
let swing = (v(xdut.bl) - v(xdut.bd)) * 1000
let steer[0] = swing[0]
let steer[2] = swing[2]
while step < 3
  let level = step * 0.6
  alter vc dc = level
  ac lin 1 100e6 100e6
  let gains[step] = db(abs(v(outp) - v(outn)))
  let step = step + 1
end
let gain_max_db = vecmax(gains)
let gain_min_db = vecmin(gains)
let range_db = gain_max_db - gain_min_db
let gain_top_db = gains[2]
let gain_bottom_db = gains[0]
let steer_max_mv = steer[2]
let steer_min_mv = steer[0]
print range_db gain_min_db gain_max_db gain_top_db gain_bottom_db steer_max_mv steer_min_mv
.endc
.end
