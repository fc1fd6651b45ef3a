# Rows for the crossing report's tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"

[[spec]]
name = "zt35"
figure = "ac.zt35_dbohm"
min = 59
max = 63
unit = "dBΩ"
about = "Transimpedance at 35 MHz"

[[spec]]
name = "bw"
figure = "ac.f3db_mhz"
min = 52.5
unit = "MHz"
about = "Upper -3 dB frequency"

[[spec]]
name = "wakeup"
figure = "wakeup.t_wake_ns"
max = 1000
unit = "ns"
about = "Wake-up from EN"

[[spec]]
name = "wakeup_stretch"
figure = "wakeup.t_wake_ns"
max = 200
unit = "ns"
about = "Wake-up, stretch"
stretch = true
