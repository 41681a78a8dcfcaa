* vga_driver, extracted by Magic
.subckt vga_driver inp inn outp outn vctrl iref vdd vss
X0 c1p inp e1p vss npn13g2 nx=1
X1 c1n inn e1n vss npn13g2 nx=1
X2 vss vss vss vss npn13g2 nx=1
Cw0 c1p vss 1.2e-15
.ends
