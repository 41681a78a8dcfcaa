mirror_bank  hvnmos_mirror_bank output ratios against drain voltage
* ------------------------------------------------------------------
* mirror_bank.sp   ratio of every group of the mirror bank, 0.5 to 2.7 V
* ------------------------------------------------------------------

.param iref = 100u

vdd   vdd    0      dc {vdd}
iin   vdd    ref    dc {iref}
vd    drain  0      dc 1.6
vm1   drain  out1   dc 0
vm2   drain  out2   dc 0
vm3   drain  out3   dc 0
xdut  ref    out1   out2   out3   0   vdd   hvnmos_mirror_bank

.control
dc vd 0.5 2.7 0.05

* departure of each group from its nominal ratio, in percent
let tail1 = (i(vm1) / (100u * 40) - 1) * 100
let tail2 = (i(vm2) / (100u * 60) - 1) * 100
let bias  = (i(vm3) / (100u * 2) - 1) * 100
let size1 = abs(tail1)
let size2 = abs(tail2)
let size3 = abs(bias)

* Every window reaches 1 mV past its ends, because the summed sweep steps
* land a few ulp beside the nominal voltages and would drop an end point.

* whole output range
meas dc error1_pct max size1 from=0.799 to=2.701
meas dc error2_pct max size2 from=0.799 to=2.701
meas dc error3_pct max size3 from=0.799 to=2.701

* drain voltages seen in the driver
meas dc tail1_high_pct max tail1 from=0.999 to=1.701
meas dc tail1_low_pct  min tail1 from=0.999 to=1.701
meas dc tail2_high_pct max tail2 from=1.699 to=2.701
meas dc tail2_low_pct  min tail2 from=1.699 to=2.701
meas dc bias_high_pct  max bias  from=0.499 to=1.001
meas dc bias_low_pct   min bias  from=0.499 to=1.001

* typical operating points
meas dc tail1_pct find tail1 at=1.3
meas dc tail2_pct find tail2 at=2.2
meas dc bias_pct  find bias  at=0.75
.endc
.end
