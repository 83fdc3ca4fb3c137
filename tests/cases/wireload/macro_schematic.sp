* the schematic of the flat macro above
.subckt top VDD VSS IN OUT
xone IN ibias VDD VSS one
xtwo ibias a a OUT VSS two
.ends top
