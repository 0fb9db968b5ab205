* Behavioural stand-in comparator that draws a set charge
.param stub_split = 0.572
.param stub_decide_low = 0
.param stub_reset_low = 0
.param stub_decide_high = 0
.param stub_reset_high = 0
.param stub_decide_from = 2n
.param stub_decide_to = 4n
.param stub_reset_from = 10n
.param stub_reset_to = 12n
.param stub_clock_cap = 0
.param stub_fault_low = 0
.param stub_fault_high = 0
.param stub_fall_at = 1.5n
.param stub_back_at = 9n

.subckt comparator INP INN CLK CLKB OUTP OUTN VDD VSS
* Sign and end of the window
Bpos pos VSS V = v(inp) > v(inn) ? 1 : 0
Bhigh high VSS V = (v(inp) + v(inn)) / 2 > {stub_split} * v(vdd) ? 1 : 0

* Draw current from VDD in each phase
* Each end has its own current in each phase. The draws ramp over 20 ps at both ends, so the charge
* is the current times the interval between the ramp starts. A source of its own shapes each draw,
* so that its corners are breakpoints and the bench's integral is exact.
Vdecide decide VSS pwl(0 0 {stub_decide_from} 0 {stub_decide_from + 20p} 1 {stub_decide_to} 1 {stub_decide_to + 20p} 0)
Vreset reset VSS pwl(0 0 {stub_reset_from} 0 {stub_reset_from + 20p} 1 {stub_reset_to} 1 {stub_reset_to + 20p} 0)
Bdraw VDD VSS I = v(decide) * (v(high) > 0.5 ? {stub_decide_high} : {stub_decide_low}) + v(reset) * (v(high) > 0.5 ? {stub_reset_high} : {stub_reset_low})

* Load the clocks
Cclk CLK VSS {stub_clock_cap}
Cclkb CLKB VSS {stub_clock_cap}

* Pick the fault of this end
* Fault 0 pulls the right output low, 1 the wrong one, 2 both and 3 neither. Fault 4 pulls the
* right output low at 0.2 ns, before the clock edge, and fault 5 keeps it low through the reset.
Bfault fault VSS V = v(high) > 0.5 ? {stub_fault_high} : {stub_fault_low}

* Choose the outputs that fall
Bfalln falln VSS V = v(fault) > 2.5 && v(fault) < 3.5 ? 0 : (v(fault) > 1.5 && v(fault) < 2.5 ? 1 : (v(fault) > 0.5 && v(fault) < 1.5 ? 1 - v(pos) : v(pos)))
Bfallp fallp VSS V = v(fault) > 2.5 && v(fault) < 3.5 ? 0 : (v(fault) > 1.5 && v(fault) < 2.5 ? 1 : (v(fault) > 0.5 && v(fault) < 1.5 ? v(pos) : 1 - v(pos)))

* Hold them low from the fall to the reset, with 20 ps ramps
Blow low VSS V = v(fault) > 3.5 && v(fault) < 4.5 ? min(max((time - 0.2n) / 20p, 0), 1) - min(max((time - {stub_back_at}) / 20p, 0), 1) : (v(fault) > 4.5 ? min(max((time - {stub_fall_at}) / 20p, 0), 1) : min(max((time - {stub_fall_at}) / 20p, 0), 1) - min(max((time - {stub_back_at}) / 20p, 0), 1))
Boutn OUTN VSS V = v(vdd) * (1 - v(falln) * v(low))
Boutp OUTP VSS V = v(vdd) * (1 - v(fallp) * v(low))
.ends
