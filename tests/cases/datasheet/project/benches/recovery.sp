recovery bench
.include netlist/dultra_afe.spice
Xafe elem_a elem_b ibias out vdd 0 dultra_afe
.end
