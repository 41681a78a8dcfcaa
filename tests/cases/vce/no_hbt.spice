.subckt vga_driver inp inn outp outn vctrl iref vdd vss
R1 inp inn 100
.ends
