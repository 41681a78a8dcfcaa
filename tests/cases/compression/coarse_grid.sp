compression  vga_driver output 1 dB compression at 1 GHz
* ------------------------------------------------------------------
* coarse_grid.sp   compression bench before its grid was refined
* ------------------------------------------------------------------
* The compression bench as committed at d9918b5, before its grid was
* refined.  test_compression.py must find its 1 dB point off a known curve.

* Each amplitude is one transient of three periods; the fundamental of
* the last two periods is taken by integration against sine and cosine.
* The amplitude is per input, so the differential input is twice it.

.param vin = {vdd-1.2}
.param amp = 5m
.param iref = 100u

vdd   vdd   0     dc {vdd}
iref  0     iref  dc {iref}
vc    vctrl 0     dc 1.2
vcm   cm    0     dc {vin}
vip   inp   cm    dc 0 sin(0 {amp} 1g)
vin_  inn   cm    dc 0 sin(0 {-amp} 1g)
xdut  inp   inn   outp  outn  vctrl iref  vdd   0     vga_driver

* Start values near the operating point.  From zero the reference pin and
* the tails, fed by ideal or mirror current sources, throw the first Newton
* step so far out that self-heating in the npn13G2 model turns to NaN.
.nodeset v(iref)=1.1 v(xdut.t1)={vdd-1.97} v(xdut.e1p)={vdd-1.95} v(xdut.e1n)={vdd-1.95} v(xdut.c1p)={vdd-1.2} v(xdut.c1n)={vdd-1.2} v(xdut.mid)={vdd-1.2} v(xdut.ti)=0.9
+ v(xdut.o1p)={vdd-0.2} v(xdut.o1n)={vdd-0.2} v(outp)={vdd-0.36} v(outn)={vdd-0.36} v(xdut.e2p)={vdd-1.05} v(xdut.e2n)={vdd-1.05}

.control
let amps = vector(9)
let amps[0] = 0.005
let amps[1] = 0.02
let amps[2] = 0.04
let amps[3] = 0.06
let amps[4] = 0.08
let amps[5] = 0.1
let amps[6] = 0.12
let amps[7] = 0.15
let amps[8] = 0.2
let outputs = vector(9)
let gains = vector(9)
let step = 0
let steps = 9
while step < steps
  let level = amps[step]
  alterparam amp = $&level
  reset
  tran 10p 3n 0 10p
  let diff = v(outp) - v(outn)
  let sine = diff * sin(2 * pi * 1e9 * time)
  let cosine = diff * cos(2 * pi * 1e9 * time)
  meas tran sine_area integ sine from=1n to=3n
  meas tran cosine_area integ cosine from=1n to=3n
  let peak = sqrt(sine_area ^ 2 + cosine_area ^ 2) / 1n
  let outputs[step] = 2 * peak
  let gains[step] = db(peak / (2 * amps[step]))
  let step = step + 1
end
* first point where the gain is 1 dB below the small-signal gain, interpolated
let drop = gains - gains[0] + 1
let found = 0
let op1db_mvpp = 0
let step = 1
while step < steps
  if found = 0
    if drop[step] <= 0
      let fraction = drop[step - 1] / (drop[step - 1] - drop[step])
      let op1db_mvpp = 1000 * (outputs[step - 1] + fraction * (outputs[step] - outputs[step - 1]))
      let found = 1
    end
  end
  let step = step + 1
end
let small_signal_db = gains[0]
let largest_mvpp = 1000 * vecmax(outputs)
print small_signal_db largest_mvpp
* without a 1 dB drop inside the sweep nothing is printed, so the row is not measured
if found = 1
  print op1db_mvpp
end
.endc
.end
