* Energy per decision of the comparator at 1 mV, supply and clocks, both ends of the common-mode window
.include ../cells/comparator.spice
.include cm_window.spice

.param vdd = 1.8
.param upper = 0
.param vcm = {(upper > 0.5 ? cm_high : cm_low) * vdd}
.param vid = 1m

* Clock timing, also read by the integration windows
.param t_rise = 0.5n
.param t_edge = 20p
.param t_high = 8n
.param period = 16n
.csparam t_rise = t_rise
.csparam t_edge = t_edge
.csparam t_high = t_high
.csparam period = period

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {t_rise} {t_edge} {t_edge} {t_high} {period})
Vclkb clkb 0 pulse({vdd} 0 {t_rise} {t_edge} {t_edge} {t_high} {period})
Vinp inp 0 {vcm + vid / 2}
Vinn inn 0 {vcm - vid / 2}
Xdut inp inn clk clkb outp outn vdd vss comparator

* Load of a logic gate and its wire on each output
Cloadp outp vss 10f
Cloadn outn vss 10f

.control
* Split the phases at the start of each edge, not at its midpoint, so that every edge and the
* clock charge it moves fall wholly in one phase. Together the phases span exactly one period.
let t_fall = t_rise + t_edge + t_high
let t_next = t_rise + period
let t_stop = t_next + 0.1n

let valid = 1
let e_low = 0
let e_high = 0
let e_supply_low = 0
let e_supply_high = 0
let e_decide_low = 0
let e_reset_low = 0
let e_clk_low = 0
let e_clkb_low = 0
let e_decide_high = 0
let e_reset_high = 0
let e_clk_high = 0
let e_clkb_high = 0
foreach end 0 1
  alterparam upper = $end
  reset

  * The cycle starts from the operating point, where the first-stage tail sits higher than after a
  * reset of 8 ns. It draws about 2 % more than the cycles that follow, so the figure errs high.
  tran 5p $&t_stop
  let supply = v(vdd)[0]
  let half = supply / 2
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
    echo "energy: an output fell before the clock edge, upper end $end"
    let valid = 0
  end

  * Check that OUTN fell and OUTP stayed high
  meas tran vfell find v(outn) at = 7.9n
  meas tran vkept find v(outp) at = 7.9n
  if vfell > half
    echo "energy: the expected output did not fall, upper end $end"
    let valid = 0
  end
  if vkept < half
    echo "energy: OUTP is low at the decision, upper end $end"
    let valid = 0
  end

  * Check both outputs are back high before the next cycle
  meas tran vbackp find v(outp) at = $&t_next
  meas tran vbackn find v(outn) at = $&t_next
  if vbackp < half
    echo "energy: OUTP not reset at the next clock edge, upper end $end"
    let valid = 0
  end
  if vbackn < half
    echo "energy: OUTN not reset at the next clock edge, upper end $end"
    let valid = 0
  end

  * Integrate the charge drawn in each phase
  * ngspice gives a source's current as flowing into its positive node, so a source that delivers
  * charge reads negative. The currents are negated so that charge drawn comes out positive.
  let idraw = -i(vdd)
  let iclk = -i(vclk)
  let iclkb = -i(vclkb)
  meas tran q_decide integ idraw from = $&t_rise to = $&t_fall
  meas tran q_reset integ idraw from = $&t_fall to = $&t_next

  * Count the clock charge only while each clock is driven high, because a clock buffer draws it
  * from VDD then and returns it to ground on the falling edge. The clock driver delivers it for
  * every decision, so e_fj counts it with the supply's.
  meas tran q_clk integ iclk from = $&t_rise to = $&t_fall
  meas tran q_clkb integ iclkb from = $&t_fall to = $&t_next

  let e_decide = q_decide * supply * 1e15
  let e_reset = q_reset * supply * 1e15
  let e_clk = q_clk * supply * 1e15
  let e_clkb = q_clkb * supply * 1e15
  let e_supply = e_decide + e_reset
  let e_cycle = e_supply + e_clk + e_clkb
  echo "energy: upper end $end, decision $&e_decide fJ, reset $&e_reset fJ, supply $&e_supply fJ, CLK $&e_clk fJ, CLKB $&e_clkb fJ, cycle $&e_cycle fJ"
  if $end = 0
    let e_supply_low = e_supply
    let e_low = e_cycle
    let e_decide_low = e_decide
    let e_reset_low = e_reset
    let e_clk_low = e_clk
    let e_clkb_low = e_clkb
  else
    let e_supply_high = e_supply
    let e_high = e_cycle
    let e_decide_high = e_decide
    let e_reset_high = e_reset
    let e_clk_high = e_clk
    let e_clkb_high = e_clkb
  end
end
if valid = 1
  let e_decide_low_fj = e_decide_low
  let e_reset_low_fj = e_reset_low
  let e_decide_high_fj = e_decide_high
  let e_reset_high_fj = e_reset_high
  let e_clk_low_fj = e_clk_low
  let e_clkb_low_fj = e_clkb_low
  let e_clk_high_fj = e_clk_high
  let e_clkb_high_fj = e_clkb_high
  let e_supply_low_fj = e_supply_low
  let e_supply_high_fj = e_supply_high
  let e_fj = e_low
  if e_high > e_low
    let e_fj = e_high
  end
  print e_decide_low_fj e_reset_low_fj e_decide_high_fj e_reset_high_fj
  print e_clk_low_fj e_clkb_low_fj e_clk_high_fj e_clkb_high_fj
  print e_supply_low_fj e_supply_high_fj
  print e_fj
end
.endc
.end
