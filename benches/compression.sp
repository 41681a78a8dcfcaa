compression  vga_driver output 1 dB compression at 1 GHz
* ------------------------------------------------------------------
* compression.sp   fundamental output over rising input at 1 GHz
* ------------------------------------------------------------------
* Each amplitude is one transient of three periods; the fundamental of
* the last two periods is taken by integration against sine and cosine.
* The amplitude is per input, so the differential input is twice it.
* The coarse steps find the first one past 1 dB of compression, and four
* halvings of the interval before it leave a sixteenth of it (0.625 mV
* per input up to 30 mV) between the two points that the 1 dB point is
* interpolated from.  The first step, 1 mV, is the small-signal gain: at
* 5 mV the high-gain corners are already compressed by a tenth of a dB.

.param vin = {vdd-1.2}
.param amp = 1m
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
* coarse steps per input; the first is the small-signal reference
let coarse = vector(7)
let coarse[0] = 0.001
let coarse[1] = 0.01
let coarse[2] = 0.02
let coarse[3] = 0.03
let coarse[4] = 0.05
let coarse[5] = 0.1
let coarse[6] = 0.2
let steps = 7
let halvings = 4
let levels = vector(steps + halvings)
let outputs = vector(steps + halvings)
let drops = vector(steps + halvings)
let reference_db = 0
let found = 0
let low = 0
let high = 0
let step = 0
while step < steps + halvings
  if step < steps
    let level = coarse[step]
  else
    if found = 0
      break
    end
    let level = (levels[low] + levels[high]) / 2
  end
  alterparam amp = $&level
  reset
  tran 10p 3n 0 10p
  let diff = v(outp) - v(outn)
  let sine = diff * sin(2 * pi * 1e9 * time)
  let cosine = diff * cos(2 * pi * 1e9 * time)
  meas tran sine_area integ sine from=1n to=3n
  meas tran cosine_area integ cosine from=1n to=3n
  let peak = sqrt(sine_area ^ 2 + cosine_area ^ 2) / 1n
  let gain = db(peak / (2 * level))
  if step = 0
    let reference_db = gain
  end
  let levels[step] = level
  let outputs[step] = 2 * peak
  let drops[step] = gain - reference_db + 1
* the first coarse step past 1 dB closes the bracket, and each halving keeps
* the half in which the gain crosses 1 dB below the reference
  if step < steps
    if found = 0
      if drops[step] <= 0
        let found = 1
        let low = step - 1
        let high = step
      end
    end
  else
    if drops[step] <= 0
      let high = step
    else
      let low = step
    end
  end
  let step = step + 1
end
let small_signal_db = reference_db
let largest_mvpp = 1000 * vecmax(outputs)
print small_signal_db largest_mvpp
* without a 1 dB drop inside the sweep nothing is printed, so the row is not measured
if found = 1
  let fraction = drops[low] / (drops[low] - drops[high])
  let op1db_mvpp = 1000 * (outputs[low] + fraction * (outputs[high] - outputs[low]))
  let bracket_mv = 1000 * (levels[high] - levels[low])
  print op1db_mvpp bracket_mv
end
.endc
.end
