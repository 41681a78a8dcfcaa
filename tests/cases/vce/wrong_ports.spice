.subckt vga_driver inp inn outp outn vdd vss
X0 outp inp outn vss npn13g2 nx=1
.ends
