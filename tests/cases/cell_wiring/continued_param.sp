continued  a .param line whose continuation sets iref
.param vin = {vdd-1.2}
+ iref = 100u
vdd   vdd   0     dc {vdd}
iref  0     iref  dc {iref}
vcm   cm    0     dc {vin}
xdut  cm    cm    outp  outn  0     iref  vdd   0     vga_driver
.control
op
.endc
.end
