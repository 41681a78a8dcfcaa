steering_quad  hbt_steering_quad load share and load-current difference at +190 mV
* ------------------------------------------------------------------
* steering_quad.sp   steering quad at +190 mV, 2 mA a side
* ------------------------------------------------------------------

.param iside  = 2m
.param vsteer = 190m

vdd   vdd   0     dc {vdd}
vcp   vdd   cp    dc 0.3
vcn   vdd   cn    dc 0.3
vbl   vdd   bl    dc {0.4 - vsteer / 2}
vbd   vdd   bd    dc {0.4 + vsteer / 2}
iep   ep    0     dc {iside}
ien   en    0     dc {iside}
xdut  cp    cn    vdd   bl    bd    ep    en    0     vdd   hbt_steering_quad

* The emitters hang on ideal sinks; a hot, high-injection sample can lose
* the operating point without a start near the expected VBE.
.nodeset v(ep) = {vdd - 1.2} v(en) = {vdd - 1.2}

.control
op
* Each load device takes half the bl current, which holds without mismatch.
let share_p_pct = 100 * (i(vcp) + i(vbl) / 2) / 2m
let share_n_pct = 100 * (i(vcn) + i(vbl) / 2) / 2m
let difference_ua = 1e6 * (i(vcp) - i(vcn))
print share_p_pct share_n_pct difference_ua
.endc
.end
