* ------------------------------------------------------------------
* cmim_array.spice      two groups of eight 9 x 9 um cap_cmim units
* ------------------------------------------------------------------
* The twenty units of the dummy ring have their top plates on the shared
* bottom plate.  The p+ ring encloses 79.80 x 74.00 um and is 0.60 um wide;
* the n+ ring encloses 82.68 x 76.88 um and is 1.00 um wide.

.subckt cmim_array t1 t2 bot vss vdd
C1    t1  bot  cap_cmim w=9e-6 l=9e-6 m=8
C2    t2  bot  cap_cmim w=9e-6 l=9e-6 m=8
CD    bot bot  cap_cmim w=9e-6 l=9e-6 m=20
Rsub  vss sub  ptap1 A=186.0p P=620.0u
Rwell vdd well ntap1 A=323.12p P=646.24u
.ends cmim_array
