ft_sweep  npn13G2 unit in common emitter, collector AC-shorted
* ------------------------------------------------------------------
* ft_sweep.sp   operating point and |h21| of one npn13G2 unit
* ------------------------------------------------------------------

* The kit's model lines and .temp go in after the title line, and the
* .param and .csparam values below are set by aloft_cells.analysis.ft for
* each run.

.param   nx  = 1
.param   vce = 1.2
.param   ib  = 4u

* device and sources
vc    c   0   dc {vce}
iin   0   b   dc {ib} ac 1
xq    c   b   0   0   npn13G2 Nx={nx}

* collector AC current as a voltage, so vdb(h21) is 20 log |ic/ib|
hsense h21 0 vc 1

.control
op
let gm    = @q.xq.qnpn13g2[gm]
let cbe   = @q.xq.qnpn13g2[cbe]
let cbex  = @q.xq.qnpn13g2[cbex]
let cbc   = @q.xq.qnpn13g2[cbc]
let cbcx  = @q.xq.qnpn13g2[cbcx]
let cbep  = @q.xq.qnpn13g2[cbep]
let cbcp  = @q.xq.qnpn13g2[cbcp]
let ic    = @q.xq.qnpn13g2[ic]
let ibase = @q.xq.qnpn13g2[ib]
let vbe   = @q.xq.qnpn13g2[vbe]
let csub  = @c.xq.csub[capacitance]
* the thermal node carries the self-heating rise in kelvin
let rise  = v(xq.t)
print gm cbe cbex cbc cbcx cbep cbcp ic ibase vbe csub rise
showmod q.xq.qnpn13g2

ac dec 100 1g 3t
meas ac ft when vdb(h21)=0

* |h21| at fx and half an octave either side, for the slope at fx
let flow  = fx / sqrt(2)
let fhigh = fx * sqrt(2)
print fx
print flow
print fhigh
meas ac h21_low  find vdb(h21) at=$&flow
meas ac h21_at   find vdb(h21) at=$&fx
meas ac h21_high find vdb(h21) at=$&fhigh
.endc

.end
