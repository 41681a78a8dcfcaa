.subckt child a b c
X0 a b c 0 npn13g2 nx=1
.ends
.subckt vga_driver inp inn outp outn vctrl iref vdd vss
x1 inp inn child
.ends
