* Three capacitors of known values for the array capacitance bench
.subckt small TOPP TOPN B1 VSS
C1 TOPP B1 1p
C2 TOPP VSS 250f
C3 TOPN B1 40f
.ends small
