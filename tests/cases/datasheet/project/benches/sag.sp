sag bench
.include netlist/dultra.spice
Xdut elem_a elem_b ibias clk en sel out ready vdd 0 dultra
.end
