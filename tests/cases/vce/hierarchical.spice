* two-level netlist as the schematic is written
.subckt pairx c1 c2 b1 b2 e1 e2 vss vdd
QA1 c1 b1 e1 sub npn13G2 le=900e-9 we=70.0n Nx=1
QA2 c1 b1 e1 sub npn13G2 le=900e-9 we=70.0n
+ Nx=1
QB1 c2 b2 e2 sub npn13G2 le=900e-9 we=70.0n Nx=1
Rsub vss sub ptap1
.ends pairx

.subckt vga_driver inp inn outp outn vctrl iref vdd vss
xin c1p c1n inp inn e1p e1n vss vdd pairx
xq2 outp o1p e2p vss npn13G2 Nx=1
Rload outp outn vss rppd w=8e-6 l=2.8e-6 b=0
.ends vga_driver
