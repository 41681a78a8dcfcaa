tail_mirror_60  hvnmos_tail_mirror_60 output ratio against drain voltage
* ------------------------------------------------------------------
* tail_mirror_60.sp   ratio error of the 1:60 tail mirror, 0.8 to 2.7 V
* ------------------------------------------------------------------

.param iref = 100u

vdd   vdd   0     dc {vdd}
iin   vdd   ref   dc {iref}
vd    out   0     dc 1.6
xdut  ref   out   0     vdd   hvnmos_tail_mirror_60

.control
dc vd 0.8 2.7 0.05
let deviation = (-i(vd) / (100u * 60) - 1) * 100
let error_pct = vecmax(abs(deviation))
meas dc deviation_pct find deviation at=1.6
meas dc low_pct find deviation at=0.9
meas dc high_pct find deviation at=2.4
print error_pct
.endc
.end
