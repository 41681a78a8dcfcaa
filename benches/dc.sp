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

* The reference pin starts near its diode voltage, because an ideal current
* source into an unbiased MOS diode throws the first Newton step out.
.nodeset v(iref)=1.1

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
