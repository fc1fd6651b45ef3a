kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "core_zt35"
figure = "core.zt35_dbohm"
min = 59
max = 63
unit = "dBΩ"
about = "Transimpedance of the core alone"
