.subckt vga_driver inp inn outp outn vctrl iref vdd vss
X0 outp inp outn vss npn13g2 nx=1
