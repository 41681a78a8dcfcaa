offset  vga_driver input offset at maximum gain
* ------------------------------------------------------------------
* offset.sp     input difference that nulls the differential output
* ------------------------------------------------------------------
* The sweep spans +-60 mV, past the 18 mV of a halved input device,
* in 0.25 mV steps; the null is interpolated between two points.

.param vin = {vdd-1.2}

vdd   vdd   0     dc {vdd}
iref  0     iref  dc 100u
vc    vctrl 0     dc 1.2
vcm   cm    0     dc {vin}
vid   dp    0     dc 0
edp   inp   cm    dp 0  0.5
edn   inn   cm    dp 0 -0.5
xdut  inp   inn   outp  outn  vctrl iref  vdd   0     vga_driver

* The reference pin starts near its diode voltage, because an ideal current
* source into an unbiased MOS diode throws the first Newton step out.
.nodeset v(iref)=1.1

.control
dc vid -60m 60m 0.25m
let output = v(outp) - v(outn)
meas dc null when output = 0 cross = 1
let vos_mv = -null * 1000
print vos_mv
.endc
.end
