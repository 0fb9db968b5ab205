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
foreach end 0 1
  alterparam upper = $end
  let low = -64m
  let high = 64m
  let low_moved = 0
  let high_moved = 0
  let probe = 0
  while probe < 13
    let vin = (low + high) / 2
    let run = 1
    if probe = 11
      let vin = low
      let run = 1 - low_moved
    end
    if probe = 12
      let vin = high
      let run = 1 - high_moved
    end
    if run = 1
      alterparam vid = $&vin
      reset
      tran 10p 8n
      meas tran vp find v(outp) at = 7.9n
      meas tran vn find v(outn) at = 7.9n
      let half = v(vdd)[0] / 2
      let decision = 0

      * Check both outputs are still in reset at the clock edge
      meas tran vresetp find v(outp) at = 0.5n
      meas tran vresetn find v(outn) at = 0.5n
      if vresetp < half
        echo "offset: an output fell before the clock edge at upper end $end, input $&vin V"
        let valid = 0
      else
        if vresetn < half
          echo "offset: an output fell before the clock edge at upper end $end, input $&vin V"
          let valid = 0
        end
      end
      if vn < half
        if vp > half
          let decision = 1
        else
          echo "offset: both outputs fell at upper end $end, input $&vin V"
        end
      end
      if vp > half
        if vn > half
          echo "offset: no decision at upper end $end, input $&vin V"
        end
      end
      if vp < half
        if vn > half
          let decision = -1
        end
      end
      if decision = 0
        let valid = 0
      end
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
