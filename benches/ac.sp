ac  vga_driver gain, bandwidth and peaking at maximum gain
* ------------------------------------------------------------------
* ac.sp         small-signal response at maximum gain, two sources
* ------------------------------------------------------------------
* xdut is driven by an ideal differential source; xsrc by the same
* source through 50 ohm on each side (100 ohm differential).  The
* input capacitance of one side is read from xdut at 1 GHz.

.param vin = {vdd-1.2}
.param iref = 100u

vdd   vdd   0     dc {vdd}
iref  0     iref  dc {iref}
iref2 0     iref2 dc {iref}
vc    vctrl 0     dc 1.2
vcm   cm    0     dc {vin}

vip   inp   cm    dc 0 ac 0.5
vin_  inn   cm    dc 0 ac -0.5
xdut  inp   inn   outp  outn  vctrl iref  vdd   0     vga_driver

vsp   sp    cm    dc 0 ac 0.5
vsn   sn    cm    dc 0 ac -0.5
rsp   sp    inp2  50
rsn   sn    inn2  50
xsrc  inp2  inn2  outp2 outn2 vctrl iref2 vdd   0     vga_driver

* Start values near the operating point.  From zero the reference pin and
* the tails, fed by ideal or mirror current sources, throw the first Newton
* step so far out that self-heating in the npn13G2 model turns to NaN.
.nodeset v(iref)=1.1 v(xdut.t1)={vdd-1.97} v(xdut.e1p)={vdd-1.95} v(xdut.e1n)={vdd-1.95} v(xdut.c1p)={vdd-1.2} v(xdut.c1n)={vdd-1.2} v(xdut.mid)={vdd-1.2} v(xdut.ti)=0.9
+ v(xdut.o1p)={vdd-0.2} v(xdut.o1n)={vdd-0.2} v(outp)={vdd-0.36} v(outn)={vdd-0.36} v(xdut.e2p)={vdd-1.05} v(xdut.e2n)={vdd-1.05}
.nodeset v(iref2)=1.1 v(xsrc.t1)={vdd-1.97} v(xsrc.e1p)={vdd-1.95} v(xsrc.e1n)={vdd-1.95} v(xsrc.c1p)={vdd-1.2} v(xsrc.c1n)={vdd-1.2} v(xsrc.mid)={vdd-1.2} v(xsrc.ti)=0.9 v(iref2)=1.1

.control
ac dec 50 100e6 100e9
let gain = db(abs(v(outp) - v(outn)))
let gain_src = db(abs(v(outp2) - v(outn2)))
let gain_db = gain[0]
let peaking_db = vecmax(gain) - gain[0]
let below = gain - gain[0] + 3
let below_src = gain_src - gain_src[0] + 3
meas ac bw when below = 0 fall = 1
meas ac bw_src when below_src = 0 fall = 1
let bw_ghz = bw / 1e9
let bw_src_ghz = bw_src / 1e9
let cin = -imag(i(vip)) / (2 * pi * frequency * 0.5)
meas ac cin_at find cin at = 1e9
let cin_ff = cin_at * 1e15
let src_db = gain_src[0]
print gain_db bw_ghz peaking_db bw_src_ghz cin_ff src_db
.endc
.end
