gain_control  vga_driver gain at 100 MHz over the gain-control range
* ------------------------------------------------------------------
* gain_control.sp   gain at 0, 0.6 and 1.2 V of vctrl, steering voltage
* ------------------------------------------------------------------

.param vin = {vdd-1.2}

vdd   vdd   0     dc {vdd}
iref  0     iref  dc 100u
vc    vctrl 0     dc 1.2
vcm   cm    0     dc {vin}
vip   inp   cm    dc 0 ac 0.5
vin_  inn   cm    dc 0 ac -0.5
xdut  inp   inn   outp  outn  vctrl iref  vdd   0     vga_driver

* The reference pin starts near its diode voltage, because an ideal current
* source into an unbiased MOS diode throws the first Newton step out.
.nodeset v(iref)=1.1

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
