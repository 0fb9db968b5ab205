* Small extracted netlist for the wiring-capacitance reader
.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 A B 1.5e-15
Cw1 A VSS 2f
Cw2 B VSS 0.25e-15
.ends
