* Decision time of the comparator at 1 mV, both ends of the common-mode window
.include ../cells/comparator.spice
.include cm_window.spice

.param vdd = 1.8
.param upper = 0
.param vcm = {(upper > 0.5 ? cm_high : cm_low) * vdd}
.param vid = 1m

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
let worst = 0
let valid = 1
foreach end 0 1
  foreach sign 1 -1
    alterparam upper = $end
    alterparam vid = {$sign}m
    reset
    tran 5p 8n
    let half = v(vdd)[0] / 2
    meas tran tclk when v(clk) = $&half rise = 1

    * Check both outputs are still in reset at the clock edge
    meas tran vresetp find v(outp) at = $&tclk
    meas tran vresetn find v(outn) at = $&tclk
    let reset_held = 1
    if vresetp < half
      let reset_held = 0
    end
    if vresetn < half
      let reset_held = 0
    end
    if reset_held = 0
      echo "tdec: an output fell before the clock edge, upper end $end, input sign $sign"
      let valid = 0
    end

    * A positive input pulls OUTN low and a negative one OUTP; the other output must stay high.
    if $sign > 0
      meas tran vfell find v(outn) at = 7.9n
      meas tran vkept find v(outp) at = 7.9n
    else
      meas tran vfell find v(outp) at = 7.9n
      meas tran vkept find v(outn) at = 7.9n
    end
    if reset_held = 1
      if vfell < half
        if vkept > half
          * Time the fall from the clock edge, so an earlier crossing is never taken
          if $sign > 0
            meas tran tout when v(outn) = $&half fall = 1 from = $&tclk
          else
            meas tran tout when v(outp) = $&half fall = 1 from = $&tclk
          end
          let delay = (tout - tclk) * 1e9
          echo "tdec: upper end $end, input sign $sign, $&delay ns"
          if delay > worst
            let worst = delay
          end
          if delay <= 0
            echo "tdec: no delay after the clock edge, upper end $end, input sign $sign"
            let valid = 0
          end
        else
          echo "tdec: both outputs fell, upper end $end, input sign $sign"
          let valid = 0
        end
      else
        echo "tdec: the expected output did not fall, upper end $end, input sign $sign"
        let valid = 0
      end
    end
  end
end
if valid = 1
  let tdec_ns = worst
  print tdec_ns
end
.endc
.end
