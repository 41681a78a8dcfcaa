.subckt vga_driver inp inn outp outn vctrl iref vdd vss
X0 npn13g2
.ends
