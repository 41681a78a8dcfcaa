cap_array  cmim_array group capacitance and group ratio at 1 MHz
* ------------------------------------------------------------------
* cap_array.sp  both groups driven against the shared bottom plate
* ------------------------------------------------------------------

vdd   vdd   0     dc {vdd}
va    a     0     dc 0 ac 1
vb    b     0     dc 0 ac 1
xdut  a     b     0     0     vdd   cmim_array

.control
ac lin 1 1meg 1meg
let group_pf = -imag(i(va)) / (2 * pi * 1meg) * 1e12
let ratio_pct = 100 * (imag(i(va)) / imag(i(vb)) - 1)
print group_pf ratio_pct
.endc
.end
