* Behavioural stand-in comparator with an undecided band about its trip point
* The trip point, the band and the fault are chosen per end of the window. An input within
* stub_band_low or stub_band_high of that end's trip point leaves both outputs high. Fault 0 decides,
* 1 leaves both outputs high, 2 pulls both low, 3 decides the wrong way. A fault applies only while
* the input lies between stub_fault_from and stub_fault_to. The outputs fall at stub_fall_at.
.param stub_split = 0.572
.param stub_trip_low = 0
.param stub_trip_high = 0
.param stub_band_low = 0
.param stub_band_high = 0
.param stub_fault_low = 0
.param stub_fault_high = 0
.param stub_fault_from = -1
.param stub_fault_to = 1
.param stub_fall_at = 1n

.subckt comparator INP INN CLK CLKB OUTP OUTN VDD VSS
* End of the window and fault in force
Bhigh high VSS V = (v(inp) + v(inn)) / 2 > {stub_split} * v(vdd) ? 1 : 0
Bfault fault VSS V = (v(inp) - v(inn) >= {stub_fault_from} && v(inp) - v(inn) <= {stub_fault_to}) ? (v(high) > 0.5 ? {stub_fault_high} : {stub_fault_low}) : 0

* Decision and undecided band about the trip point of this end
* Compare in the expression itself, because a node carrying a trip of a few microvolts would sit
* below the solver's voltage tolerance.
Bpos pos VSS V = v(inp) - v(inn) > (v(high) > 0.5 ? {stub_trip_high} : {stub_trip_low}) ? 1 : 0
Bstall stall VSS V = abs(v(inp) - v(inn) - (v(high) > 0.5 ? {stub_trip_high} : {stub_trip_low})) < (v(high) > 0.5 ? {stub_band_high} : {stub_band_low}) ? 1 : 0

* Outputs that fall
Bfalln falln VSS V = v(fault) > 2.5 ? 1 - v(pos) : (v(fault) > 1.5 ? 1 : (v(fault) > 0.5 ? 0 : v(pos) * (1 - v(stall))))
Bfallp fallp VSS V = v(fault) > 2.5 ? v(pos) : (v(fault) > 1.5 ? 1 : (v(fault) > 0.5 ? 0 : (1 - v(pos)) * (1 - v(stall))))

* Ramps from VDD to 0 in 20 ps from stub_fall_at
Boutn OUTN VSS V = v(vdd) * (1 - v(falln) * min(max((time - {stub_fall_at}) / 20p, 0), 1))
Boutp OUTP VSS V = v(vdd) * (1 - v(fallp) * min(max((time - {stub_fall_at}) / 20p, 0), 1))
.ends
