gain_law  vga_driver gain law over vctrl in 50 mV steps
* ------------------------------------------------------------------
* gain_law.sp   gain at 100 MHz over vctrl and its slope
* ------------------------------------------------------------------

.param vin  = {vdd-1.2}
.param iref = 100u

vdd   vdd   0     dc {vdd}
iref  0     iref  dc {iref}
vc    vctrl 0     dc 0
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
* The middle of the 0 to 1.2 V control range.  The slope is read over one
* step either side of it.
let middle = 0.6
let pitch  = 0.05
let points = 25
let centre = floor(middle / pitch + 0.5)

* Vectors made before the first analysis outlive every plot that follows.
let law      = vector(points)
let steer    = vector(2)
let step     = 0
let level    = 0
let value    = 0

* ------------------------------------------------------------------
* Law at the corner's own supply
* ------------------------------------------------------------------
dc vc 0 1.2 0.05
let swing = (v(xdut.bl) - v(xdut.bd)) * 1000
let steer[0] = swing[centre]
let steer[1] = swing[points - 1]

while step < points
  let level = step * pitch
  alter vc dc = level
  ac lin 1 100e6 100e6
  let law[step] = db(abs(v(outp) - v(outn)))
  let value = law[step]
  echo law_point $&level $&value
  let step = step + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* a fall is counted only where the gain drops as vctrl rises
let fall_db = 0
let step = 0
while step < points - 1
  let drop = law[step] - law[step + 1]
  if drop > fall_db
    let fall_db = drop
  end
  let step = step + 1
end

let gain_mid_db = law[centre]
let gain_top_db = law[points - 1]
let slope_db_v = (law[centre + 1] - law[centre - 1]) / (2 * pitch)
let steer_mid_mv = steer[0]
let steer_top_mv = steer[1]

print gain_mid_db gain_top_db slope_db_v fall_db steer_mid_mv steer_top_mv
.endc
.end
