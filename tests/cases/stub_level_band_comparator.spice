* Behavioural stand-in comparator with a trip point per common-mode level and an undecided band
* stub_trip(fraction) gives the trip point at a common mode (a fraction of VDD), and an input within
* stub_band of it leaves both outputs high. Fault 0 decides, 1 leaves both outputs high, 2 pulls both
* low, 3 decides the wrong way. The fault applies only while the common mode lies between
* stub_fault_cm_from and stub_fault_cm_to and the input between stub_fault_from and stub_fault_to.
* The outputs fall at stub_fall_at.
.func stub_trip(fraction) {0}
.param stub_band = 0
.param stub_fault = 0
.param stub_fault_cm_from = 0
.param stub_fault_cm_to = 1
.param stub_fault_from = -1
.param stub_fault_to = 1
.param stub_fall_at = 1n

.subckt comparator INP INN CLK CLKB OUTP OUTN VDD VSS
* Common mode and fault in force
Bcm cm VSS V = (v(inp) + v(inn)) / 2 / v(vdd)
Bfault fault VSS V = (v(cm) >= {stub_fault_cm_from} && v(cm) <= {stub_fault_cm_to} && v(inp) - v(inn) >= {stub_fault_from} && v(inp) - v(inn) <= {stub_fault_to}) ? {stub_fault} : 0

* Decision and undecided band about the trip point of this common mode
* Compare in the expression itself, because a node carrying a trip of a few microvolts would sit
* below the solver's voltage tolerance.
Bpos pos VSS V = v(inp) - v(inn) > stub_trip(v(cm)) ? 1 : 0
Bstall stall VSS V = abs(v(inp) - v(inn) - stub_trip(v(cm))) < {stub_band} ? 1 : 0

* Outputs that fall
Bfalln falln VSS V = v(fault) > 2.5 ? 1 - v(pos) : (v(fault) > 1.5 ? 1 : (v(fault) > 0.5 ? 0 : v(pos) * (1 - v(stall))))
Bfallp fallp VSS V = v(fault) > 2.5 ? v(pos) : (v(fault) > 1.5 ? 1 : (v(fault) > 0.5 ? 0 : (1 - v(pos)) * (1 - v(stall))))

* Ramps from VDD to 0 in 20 ps from stub_fall_at
Boutn OUTN VSS V = v(vdd) * (1 - v(falln) * min(max((time - {stub_fall_at}) / 20p, 0), 1))
Boutp OUTP VSS V = v(vdd) * (1 - v(fallp) * min(max((time - {stub_fall_at}) / 20p, 0), 1))
.ends
