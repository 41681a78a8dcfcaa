unread  a .param line that names iref but does not read as assignments
.param iref 100u
vdd   vdd   0     dc {vdd}
iref  0     iref  dc {iref}
xdut  vdd   vdd   outp  outn  0     iref  vdd   0     vga_driver
.control
op
.endc
.end
