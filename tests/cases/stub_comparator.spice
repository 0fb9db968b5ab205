* Behavioural stand-in for the comparator
* Each case (low or high end of the window, sign of the input) has its own ramp start and fault.
* Fault 0 pulls the right output low, 1 the wrong one, 2 both.
.param stub_split = 0.572
.param stub_ton_low_pos = 1.5n
.param stub_ton_low_neg = 1.5n
.param stub_ton_high_pos = 1.5n
.param stub_ton_high_neg = 1.5n
.param stub_fault_low_pos = 0
.param stub_fault_low_neg = 0
.param stub_fault_high_pos = 0
.param stub_fault_high_neg = 0

.subckt comparator INP INN CLK CLKB OUTP OUTN VDD VSS
* Sign and end of the window
Bpos pos VSS V = v(inp) > v(inn) ? 1 : 0
Bhigh high VSS V = (v(inp) + v(inn)) / 2 > {stub_split} * v(vdd) ? 1 : 0

* Ramp start and fault of this case
* Carry the start in ns, so the node sits near 1 V and not below the solver's voltage tolerance.
Bton ton VSS V = 1e9 * (v(high) > 0.5 ? (v(pos) > 0.5 ? {stub_ton_high_pos} : {stub_ton_high_neg}) : (v(pos) > 0.5 ? {stub_ton_low_pos} : {stub_ton_low_neg}))
Bfault fault VSS V = v(high) > 0.5 ? (v(pos) > 0.5 ? {stub_fault_high_pos} : {stub_fault_high_neg}) : (v(pos) > 0.5 ? {stub_fault_low_pos} : {stub_fault_low_neg})

* Outputs that fall
Bfalln falln VSS V = v(fault) > 1.5 ? 1 : (v(fault) > 0.5 ? 1 - v(pos) : v(pos))
Bfallp fallp VSS V = v(fault) > 1.5 ? 1 : (v(fault) > 0.5 ? v(pos) : 1 - v(pos))

* Ramps from VDD to 0 in 20 ps
Boutn OUTN VSS V = v(vdd) * (1 - v(falln) * min(max((time - v(ton) * 1n) / 20p, 0), 1))
Boutp OUTP VSS V = v(vdd) * (1 - v(fallp) * min(max((time - v(ton) * 1n) / 20p, 0), 1))
.ends
