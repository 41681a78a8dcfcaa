mirror  hbt_bias_mirror output over reference current at mid-compliance
* ------------------------------------------------------------------
* mirror.sp     ratio of the 1:5 resistor-ratioed HBT mirror
* ------------------------------------------------------------------

.param iref = 200u
.param vout = 1.2

vdd   vdd   0     dc {vdd}
iin   vdd   ref   dc {iref}
vo    out   0     dc {vout}
xdut  ref   out   0     vdd   hbt_bias_mirror

.control
op
let ratio = -i(vo) / 200u
print ratio
.endc
.end
