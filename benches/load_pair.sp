load_pair  rppd_load_pair leg resistance and leg difference
* ------------------------------------------------------------------
* load_pair.sp  legs of the rppd load pair at 1 mA each
* ------------------------------------------------------------------

vdd   vdd   0     dc {vdd}
ia    0     a     dc 1m
ib    0     b     dc 1m
xdut  a     0     b     0     0     vdd   rppd_load_pair

.control
op
let resistance_ohm = v(a) / 1m
let mismatch_pct = 200 * (v(a) - v(b)) / (v(a) + v(b))
print resistance_ohm mismatch_pct
.endc
.end
