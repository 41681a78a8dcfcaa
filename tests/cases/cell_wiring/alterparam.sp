alterparam  a deck that changes iref in its control block
.param iref = 100u
vdd   vdd   0     dc {vdd}
iref  0     iref  dc {iref}
xdut  vdd   vdd   outp  outn  0     iref  vdd   0     vga_driver
.control
alterparam iref = 90u
reset
op
.endc
.end
