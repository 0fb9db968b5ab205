* Offset of the comparator and its shift across the common-mode window
.include ../cells/comparator.spice
.include cm_window.spice

.param vdd = 1.8
.param upper = 0
.param vcm = {(upper > 0.5 ? cm_high : cm_low) * vdd}
.param vid = 0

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
* Bisect the trip point over +-64 mV in 11 one-cycle transients (0.0625 mV) at each end of the
* window. The range covers the half-width input device's systematic offset, which lies beyond
* 32 mV. A bound that no probe moved is simulated once more, so a trip point outside the range
* fails instead of reading as the bound.
let valid = 1
let trip_low = 0
let trip_high = 0

* Create the vectors that outlive a transient before the first one, because a let after an
* analysis writes to that analysis's plot and the next transient starts a new one.
let settled = 0
let attempt = 0
let attempts = 1
let vrun = 0
let decision = 0
let above = 0
let below = 0
let taken = 0
foreach end 0 1
  alterparam upper = $end
  let low = -64m
  let high = 64m
  let low_moved = 0
  let high_moved = 0
  let settled = 0
  let probe = 0
  while probe < 13
    let vin = (low + high) / 2
    let run = 1 - settled
    if probe = 11
      let vin = -64m
      let run = 1 - low_moved
    end
    if probe = 12
      let vin = 64m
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
          echo "offset: an output fell before the clock edge at upper end $end, input $&vrun V"
          let valid = 0
        else
          if vresetn < half
            echo "offset: an output fell before the clock edge at upper end $end, input $&vrun V"
            let valid = 0
          end
        end

        * Read the decision
        if vn < half
          if vp > half
            let reading = 1
          else
            echo "offset: both outputs fell at upper end $end, input $&vrun V"
          end
        end
        if vp > half
          if vn > half
            if attempt = 0
              echo "offset: no decision at upper end $end, input $&vrun V"
              if probe < 11
                let attempts = 3
              end
            else
              echo "offset: no decision on re-probe at upper end $end, input $&vrun V"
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
          echo "offset: re-probes decide apart at upper end $end, trip point taken at input $&vin V"
          let low = vin
          let high = vin
          let settled = 1
        else
          echo "offset: re-probes do not decide apart at upper end $end, input $&vin V"
        end
      end
      if decision = 0
        if taken = 0
          let valid = 0
        end
      end

      * Narrow the bracket, or check an unmoved bound decides on its own side
      if probe < 11
        if decision > 0
          let high = vin
          let high_moved = 1
        end
        if decision < 0
          let low = vin
          let low_moved = 1
        end
      end
      if probe = 11
        if decision > 0
          echo "offset: trip point below -64 mV at upper end $end"
          let valid = 0
        end
      end
      if probe = 12
        if decision < 0
          echo "offset: trip point above +64 mV at upper end $end"
          let valid = 0
        end
      end
    end
    let probe = probe + 1
  end
  let trip = (low + high) / 2
  echo "offset: upper end $end, trip point $&trip V"
  if $end = 0
    let trip_low = trip
  else
    let trip_high = trip
  end
end
if valid = 1
  let vos_mv = trip_low * 1000
  let cm_shift_mv = abs(trip_high - trip_low) * 1000
  print vos_mv
  print cm_shift_mv
end
.endc
.end
