* ------------------------------------------------------------------
* hbt_bias_mirror.spice   1:5 resistor-ratioed npn13G2 mirror
* ------------------------------------------------------------------
* Every unit has its own 5R emitter resistor, so the five output units
* together see R.  Dummy units and resistors are shorted to vss.  The
* p+ ring encloses 49.75 x 31.33 um and is 0.60 um wide; the n+ ring
* encloses 52.63 x 34.21 um and is 1.00 um wide.

.subckt hbt_bias_mirror ref out vss vdd
QR    ref ref eR  sub npn13G2 le=900e-9 we=70.0n Nx=2
RR    eR  vss sub rppd w=1.0e-6 l=5.5e-6 b=0
QQ1   out ref eQ1 sub npn13G2 le=900e-9 we=70.0n Nx=2
RQ1   eQ1 vss sub rppd w=1.0e-6 l=5.5e-6 b=0
QQ2   out ref eQ2 sub npn13G2 le=900e-9 we=70.0n Nx=2
RQ2   eQ2 vss sub rppd w=1.0e-6 l=5.5e-6 b=0
QQ3   out ref eQ3 sub npn13G2 le=900e-9 we=70.0n Nx=2
RQ3   eQ3 vss sub rppd w=1.0e-6 l=5.5e-6 b=0
QQ4   out ref eQ4 sub npn13G2 le=900e-9 we=70.0n Nx=2
RQ4   eQ4 vss sub rppd w=1.0e-6 l=5.5e-6 b=0
QQ5   out ref eQ5 sub npn13G2 le=900e-9 we=70.0n Nx=2
RQ5   eQ5 vss sub rppd w=1.0e-6 l=5.5e-6 b=0
QD    vss vss vss sub npn13G2 le=900e-9 we=70.0n Nx=2 m=9
RD    vss vss sub rppd w=1.0e-6 l=5.5e-6 b=0 m=9
Rsub  vss sub  ptap1 A=98.736p P=329.12u
Rwell vdd well ntap1 A=177.68p P=355.36u
.ends hbt_bias_mirror
