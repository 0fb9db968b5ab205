* Input-referred noise of the comparator, first stage and latch
.include ../cells/comparator.spice
.include cm_window.spice

* Upper end of the window only, where the pair has the least gain and the shortest integration
.param vdd = 1.8
.param vcm = {cm_high * vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0

* Clocks, each with a held level in series for the static cases
Vclk clk clk_held pulse(0 {vdd} 0.5n 20p 20p 8n 16n)
Vclk_held clk_held 0 0
Vclkb clkb clkb_held pulse({vdd} 0 0.5n 20p 20p 8n 16n)
Vclkb_held clkb_held 0 0

* Inputs at the common mode, INP = INN + Vdiff
Vcm cm 0 {vcm}
Vinn inn cm 0
Vdiff inp inn dc 0 ac 1
Xdut inp inn clk clkb outp outn vdd vss comparator

* Load of a logic gate and its wire on each output
Cloadp outp vss 10f
Cloadn outn vss 10f

* Mid-stage gate drive of the latch case
* The resistors leave fp and fn free until the latch case drops them to 1 milliohm. They are
* noiseless, so the drive adds no noise of its own, and it takes up the first stage's.
Vgate gate 0 {vdd / 2}
Vlatch gate_p gate dc 0 ac 1
Rdrivep xdut.fp gate_p 1e12 noisy=0
Rdriven xdut.fn gate 1e12 noisy=0

* Start the latch nodes at their symmetric point
* At ss_hot the latch case also has two latched solutions, and without this guess the operating
* point lands on one of them.
.nodeset v(xdut.latn) = {vdd / 2} v(xdut.latp) = {vdd / 2}

.control
* Keep the bench's vectors in the const plot, because a vector made while an analysis plot is
* current goes with that plot. Each analysis is read back through its plot's name in result.
let valid = 1

* Run one decision at +1 mV
alter vinn dc = -0.5m
alter vdiff dc = 1m
tran 5p 6n
let half = v(vdd)[0] / 2
let common = (v(xdut.fp) + v(xdut.fn)) / 2
let split = v(xdut.fn) - v(xdut.fp)
meas tran tclk when v(clk) = $&half rise = 1
meas tran common_edge find common at = $&tclk
meas tran common_end find common at = 6n

* Time the integration from the clock edge to fp and fn at VDD/2
* Their common mode at VDD/2 is also the static case's bias. The latch regenerates a little later,
* so the band errs wide.
let tint = 0
let gain = 0
if common_edge < half
  echo "noise: integration nodes below VDD/2 at the clock edge"
else
  if common_end > half
    echo "noise: integration nodes never fall to VDD/2"
  else
    meas tran tmid when common = $&half fall = 1 from = $&tclk
    meas tran split_mid find split at = $&tmid
    let tint = tmid - tclk
    let gain = split_mid / 1m
  end
end
set result = $curplot
setplot const
let supply = {$result}.v(vdd)[0]
let half = supply / 2
let tint = {$result}.tint
let first_gain = {$result}.gain
let tint_ns = tint * 1e9
echo "noise: integration time $&tint_ns ns, first-stage gain $&first_gain"
if tint <= 0
  let valid = 0
end
if first_gain <= 0
  echo "noise: no positive first-stage gain at the end of integration"
  let valid = 0
end

* Set the band from 1 kHz to 1/(2 T_int)
* Flicker noise below 1 kHz drifts too slowly to change within a conversion, so it adds to the
* offset and is left out. A failed run keeps a 1 GHz band, so that the static cases still run and
* report their own faults.
let flow = 1e3
let fstop = 1e9
if tint > 0
  let fstop = 1 / (2 * tint)
end
if fstop <= flow
  echo "noise: integration band ends below 1 kHz"
  let valid = 0
  let fstop = 1e9
end

alter vinn dc = 0
alter vdiff dc = 0

* Bisect the CLK level that holds fp and fn at VDD/2, latch tail off
* The precharge devices then load fp and fn and add noise that a decision does not see, so the
* first stage's figure errs high.
alter vclkb_held dc = 0
let low = 0
let high = supply
let step = 0
while step < 30
  let level = (low + high) / 2
  alter vclk_held dc = $&level
  op
  set result = $curplot
  setplot const
  let common_static = ({$result}.v(xdut.fp) + {$result}.v(xdut.fn)) / 2
  if common_static > half
    let low = level
  else
    let high = level
  end
  destroy {$result}
  let step = step + 1
end
let level = (low + high) / 2
alter vclk_held dc = $&level
op
set result = $curplot
setplot const
let common_static = ({$result}.v(xdut.fp) + {$result}.v(xdut.fn)) / 2
echo "noise: CLK at $&level V holds the integration nodes at $&common_static V"
if abs(common_static - half) > 1m
  echo "noise: no CLK level holds the integration nodes at VDD/2"
  let valid = 0
end

* Integrate the first stage's input-referred noise
* ngspice's own input-noise total takes the gain of each interval at its upper end, which reads
* about 1 % high here, so the density is summed by trapezoids instead. The last point of a dec
* sweep lies below fstop, and its density is held up to fstop.
noise v(xdut.fp, xdut.fn) vdiff dec 50 $&flow $&fstop
setplot previous
let density = inoise_spectrum^2
let points = length(frequency)
let width = frequency[1, points - 1] - frequency[0, points - 2]
let area = mean(width * (density[1, points - 1] + density[0, points - 2]) / 2) * (points - 1)
let rms = sqrt(area + density[points - 1] * (fstop - frequency[points - 1]))
set result = $curplot
setplot const
let first = {$result}.rms

* Bias the latch at the start of regeneration
* With CLK high the pair pulls fp and fn to 0 V and turns the mid stage off, which leaves the
* latch no input to refer its noise to. The drive holds the mid-stage gates at VDD/2, their level
* at the end of T_int, and takes up the first stage's noise.
alter vclk_held dc = $&supply
let clkb_low = -supply
alter vclkb_held dc = $&clkb_low
alter vgate dc = $&half
alter rdrivep = 1m
alter rdriven = 1m
op
set result = $curplot
setplot const
let latn = {$result}.v(xdut.latn)
let latp = {$result}.v(xdut.latp)
echo "noise: latch nodes at $&latn V and $&latp V"
if abs(latn - latp) > 1m
  echo "noise: latch not balanced"
  let valid = 0
end

* Integrate the latch's noise at the mid-stage gates
noise v(xdut.latn, xdut.latp) vlatch dec 50 $&flow $&fstop
setplot previous
let density = inoise_spectrum^2
let points = length(frequency)
let width = frequency[1, points - 1] - frequency[0, points - 2]
let area = mean(width * (density[1, points - 1] + density[0, points - 2]) / 2) * (points - 1)
let rms = sqrt(area + density[points - 1] * (fstop - frequency[points - 1]))
set result = $curplot
setplot const
let latch_gate = {$result}.rms

* Refer the latch through the first stage's gain and add in rms
if valid = 1
  let vn_first_mv = first * 1000
  let vn_latch_mv = latch_gate / first_gain * 1000
  let vn_mv = sqrt(vn_first_mv^2 + vn_latch_mv^2)
  print tint_ns first_gain
  print vn_first_mv vn_latch_mv vn_mv
end
.endc
.end
