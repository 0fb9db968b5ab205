* Trip point of the comparator along the worst conversion path
.include ../cells/comparator.spice
.include cm_window.spice

.param vdd = 1.8
.param level = 1
.param vcm = {cm_level(level) * vdd}
.param vid = 0
.csparam levels = {cm_levels}
.csparam fraction = {cm_level(level)}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 0.5n 20p 20p 8n 16n)
Vclkb clkb 0 pulse({vdd} 0 0.5n 20p 20p 8n 16n)
Vinp inp 0 {vcm + vid / 2}
Vinn inn 0 {vcm - vid / 2}
Xdut inp inn clk clkb outp outn vdd vss comparator

* Load of a logic gate and its wire on each output
Cloadp outp vss 10f
Cloadn outn vss 10f

.control
let valid = 1

* Check the level count is a whole number
if levels < 1
  echo "dynoffset: cm_levels is $&levels, no level to search"
  let valid = 0
end
if floor(levels) <> levels
  echo "dynoffset: cm_levels is $&levels, not a whole number"
  let valid = 0
end

* Create the vectors that outlive a transient before the first one, because a let after an
* analysis writes to that analysis's plot and the next transient starts a new one.
let k = 1
let first_low = 0
let largest = 0
let smallest = 0
let settled = 0
let attempt = 0
let attempts = 1
let vrun = 0
let decision = 0
let above = 0
let below = 0
let taken = 0

* Bisect the first level over +-64 mV in 11 one-cycle transients (0.0625 mV), as the offset
* bench does. Every later level is bisected over +-4 mV about the lower end of the first level's
* last step, in 7 transients on the same 0.0625 mV grid, so equal trip points read equal. A
* trip point outside that bracket fails the straddle check and voids the figure, which the
* 1 mV row would fail in any case.
while k <= levels
  alterparam level = $&k
  if k = 1
    let low = -64m
    let high = 64m
    let halvings = 11
  else
    let low = first_low - 4m
    let high = first_low + 4m
    let halvings = 7
  end
  let bottom = low
  let top = high
  let low_moved = 0
  let high_moved = 0
  let settled = 0
  let probe = 0
  while probe < halvings + 2
    let vin = (low + high) / 2
    let run = 1 - settled
    if probe = halvings
      let vin = bottom
      let run = 1 - low_moved
    end
    if probe = halvings + 1
      let vin = top
      let run = 1 - high_moved
    end
    if run = 1
      * Run the probe, and again 2 uV above and below it when it is undecided
      let attempt = 0
      let attempts = 1
      while attempt < attempts
        let vrun = vin
        if attempt = 1
          let vrun = vin + 2u
        end
        if attempt = 2
          let vrun = vin - 2u
        end
        alterparam vid = $&vrun
        reset
        tran 10p 8n
        meas tran vp find v(outp) at = 7.9n
        meas tran vn find v(outn) at = 7.9n
        let half = v(vdd)[0] / 2
        let reading = 0

        * Check both outputs are still in reset at the clock edge
        meas tran vresetp find v(outp) at = 0.5n
        meas tran vresetn find v(outn) at = 0.5n
        if vresetp < half
          echo "dynoffset: an output fell before the clock edge at level $&k, input $&vrun V"
          let valid = 0
        else
          if vresetn < half
            echo "dynoffset: an output fell before the clock edge at level $&k, input $&vrun V"
            let valid = 0
          end
        end

        * Read the decision
        if vn < half
          if vp > half
            let reading = 1
          else
            echo "dynoffset: both outputs fell at level $&k, input $&vrun V"
          end
        end
        if vp > half
          if vn > half
            if attempt = 0
              echo "dynoffset: no decision at level $&k, input $&vrun V"
              if probe < halvings
                let attempts = 3
              end
            else
              echo "dynoffset: no decision on re-probe at level $&k, input $&vrun V"
            end
          end
        end
        if vp < half
          if vn > half
            let reading = -1
          end
        end

        * Keep the reading of each input
        if attempt = 0
          let decision = reading
        end
        if attempt = 1
          let above = reading
        end
        if attempt = 2
          let below = reading
        end
        let attempt = attempt + 1
      end

      * Take the probe as the trip point when its re-probes decide apart. At ss_cold a probe within
      * about a microvolt of the trip point is still undecided at the read time, while a latch that
      * stalls over a wider band leaves a re-probe undecided too and gives no figure.
      let taken = 0
      if attempts = 3
        if above > 0
          if below < 0
            let taken = 1
          end
        end
        if taken = 1
          echo "dynoffset: re-probes decide apart at level $&k, trip point taken at input $&vin V"
          let low = vin
          let high = vin
          let settled = 1
        else
          echo "dynoffset: re-probes do not decide apart at level $&k, input $&vin V"
        end
      end
      if decision = 0
        if taken = 0
          let valid = 0
        end
      end

      * Narrow the bracket, or check an unmoved bound decides on its own side
      if probe < halvings
        if decision > 0
          let high = vin
          let high_moved = 1
        end
        if decision < 0
          let low = vin
          let low_moved = 1
        end
      end
      if probe = halvings
        if decision > 0
          echo "dynoffset: trip point below $&bottom V at level $&k"
          let valid = 0
        end
      end
      if probe = halvings + 1
        if decision < 0
          echo "dynoffset: trip point above $&top V at level $&k"
          let valid = 0
        end
      end
    end
    let probe = probe + 1
  end

  * Keep the extremes
  let trip = (low + high) / 2
  echo "dynoffset: level $&k (fraction $&fraction), trip point $&trip V"
  if k = 1
    let first_low = low
    let largest = trip
    let smallest = trip
  end
  if trip > largest
    let largest = trip
  end
  if trip < smallest
    let smallest = trip
  end
  let k = k + 1
end

* Report the spread of the trip points
if valid = 1
  let shift_mv = (largest - smallest) * 1000
  print shift_mv
end
.endc
.end
