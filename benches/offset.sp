offset  vga_driver input offset at maximum gain
* ------------------------------------------------------------------
* offset.sp     input difference that nulls the differential output
* ------------------------------------------------------------------
* The input spans +-60 mV, past the 18 mV of a halved input device, in
* 2 mV steps, and the null is interpolated between two points (1 mV steps
* moved it by about 1e-5 mV).  One sweep runs from zero down to -60 mV,
* back up to zero and on to +60 mV, so only the point at zero is solved
* from the start values and every later point from its neighbour.  A
* sweep that starts at -60 mV, with both stages switched far from the
* start values, lost its first operating point in one of 300 samples at
* slow_hot.

.param vin = {vdd-1.2}
.param iref = 100u

vdd   vdd   0     dc {vdd}
iref  0     iref  dc {iref}
vc    vctrl 0     dc 1.2
vcm   cm    0     dc {vin}
vx    x     0     dc 0
bdp   dp    0     v = v(x) <= 0.061 ? -v(x) : v(x) - 0.12
edp   inp   cm    dp 0  0.5
edn   inn   cm    dp 0 -0.5
xdut  inp   inn   outp  outn  vctrl iref  vdd   0     vga_driver

* Start values near the operating point.  From zero the reference pin and
* the tails, fed by ideal or mirror current sources, throw the first Newton
* step so far out that self-heating in the npn13G2 model turns to NaN.
.nodeset v(iref)=1.1 v(xdut.t1)={vdd-1.97} v(xdut.e1p)={vdd-1.95} v(xdut.e1n)={vdd-1.95} v(xdut.c1p)={vdd-1.2} v(xdut.c1n)={vdd-1.2} v(xdut.mid)={vdd-1.2} v(xdut.ti)=0.9
+ v(xdut.o1p)={vdd-0.2} v(xdut.o1n)={vdd-0.2} v(outp)={vdd-0.36} v(outn)={vdd-0.36} v(xdut.e2p)={vdd-1.05} v(xdut.e2n)={vdd-1.05}

.control
* x runs 0 to 180 mV: the input is -x up to 60 mV and x - 120 mV after,
* so the points at x = 0 to 60 and 120 to 180 mV hold both halves
let half = 30
let xs = vector(2 * half + 1)
let ys = vector(2 * half + 1)
dc vx 0 180m 2m
let swing = v(outp) - v(outn)
let k = 0
while k le half
  let xs[half - k] = -k * 2m
  let ys[half - k] = swing[k]
  let xs[half + k] = k * 2m
  let ys[half + k] = swing[2 * half + k]
  let k = k + 1
end
* first crossing from the negative end, interpolated as meas does
let found = 0
let null = 0
let k = 0
while k lt 2 * half
  if found = 0
    if ys[k] * ys[k + 1] le 0
      if ys[k + 1] ne ys[k]
        let null = xs[k] - ys[k] * (xs[k + 1] - xs[k]) / (ys[k + 1] - ys[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 0
  echo no null within the sweep
  quit 1
end
let vos_mv = -null * 1000
print vos_mv
.endc
.end
