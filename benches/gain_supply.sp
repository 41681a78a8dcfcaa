gain_supply  vga_driver gain at the middle and bottom of the law over supply
* ------------------------------------------------------------------
* gain_supply.sp   gain at vctrl = 0.6 V and 0 over 2.97 to 3.63 V
* ------------------------------------------------------------------

.param vin  = {vdd-1.2}
.param iref = 100u

vdd   vdd   0     dc {vdd}
iref  0     iref  dc {iref}
vc    vctrl 0     dc 0
vcm   cm    0     dc {vin}
vip   inp   cm    dc 0 ac 0.5
vin_  inn   cm    dc 0 ac -0.5
xdut  inp   inn   outp  outn  vctrl iref  vdd   0     vga_driver

* Start values near the operating point.  From zero the reference pin and
* the tails, fed by ideal or mirror current sources, throw the first Newton
* step so far out that self-heating in the npn13G2 model turns to NaN.
.nodeset v(iref)=1.1 v(xdut.t1)={vdd-1.97} v(xdut.e1p)={vdd-1.95} v(xdut.e1n)={vdd-1.95} v(xdut.c1p)={vdd-1.2} v(xdut.c1n)={vdd-1.2} v(xdut.mid)={vdd-1.2} v(xdut.ti)=0.9
+ v(xdut.o1p)={vdd-0.2} v(xdut.o1n)={vdd-0.2} v(outp)={vdd-0.36} v(outn)={vdd-0.36} v(xdut.e2p)={vdd-1.05} v(xdut.e2n)={vdd-1.05}

.control
let middle = 0.6

* Vectors made before the first analysis outlive every plot that follows.
let supplies = vector(3)
let held     = vector(6)
let step     = 0
let level    = 0
let supplies[0] = 2.97
let supplies[1] = 3.3
let supplies[2] = 3.63

* ------------------------------------------------------------------
* Middle and bottom of the law at 2.97, 3.3 and 3.63 V
* ------------------------------------------------------------------
* The supply is set as the parameter and the netlist reset, so that the input
* common mode ({vin}) and the start values follow it as from a vdd-referred
* stage; altering the source alone leaves start values above the new supply.
* One reset a supply; the bottom of the law follows from the middle's
* operating point, which costs far less than a second reset.
let step = 0
while step < 3
  let level = supplies[step]
  alterparam vdd = $&level
  reset
  alter vc dc = middle
  ac lin 1 100e6 100e6
  let held[step] = db(abs(v(outp) - v(outn)))
  alter vc dc = 0
  ac lin 1 100e6 100e6
  let held[step + 3] = db(abs(v(outp) - v(outn)))
  let step = step + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let gain_mid_low_db = held[0]
let gain_mid_nominal_db = held[1]
let gain_mid_high_db = held[2]
let mid = held[0, 2]
let bottom = held[3, 5]
let supply_shift_db = vecmax(abs(mid - held[1]))
let supply_span_db = vecmax(mid) - vecmin(mid)
let supply_span_bottom_db = vecmax(bottom) - vecmin(bottom)

print gain_mid_low_db gain_mid_nominal_db gain_mid_high_db supply_shift_db supply_span_db
print supply_span_bottom_db
.endc
.end
