cg_pair  hvnmos_cg_pair drain currents and their difference
* ------------------------------------------------------------------
* cg_pair.sp    common-gate pair, 10 kohm from each source to ground
* ------------------------------------------------------------------

vdd   vdd   0     dc {vdd}
vg    g     0     dc {vdd/2} ac 1
vda   da    0     dc {vdd-0.4}
vdb   db    0     dc {vdd-0.4}
ra    sa    0     10k
rb    sb    0     10k
xdut  da    db    sa    sb    g     g     0     vdd   hvnmos_cg_pair

.control
op
let ia_ua = -i(vda) * 1e6
let ib_ua = -i(vdb) * 1e6
let diff_ua = ia_ua - ib_ua
print ia_ua ib_ua diff_ua
ac lin 1 1k 1k
let gm_us = abs(i(vda)) * 1e6
print gm_us
.endc
.end
