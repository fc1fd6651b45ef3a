# Small limits file for the datasheet tests
kind = "models"
kit = "sky130"

[models]
no_liberty = "test"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "zt35"
figure = "ac.zt35_dbohm"
min = 59
max = 63
unit = "dBΩ"
about = "Transimpedance at 35 MHz"

[[spec]]
name = "zt35_mismatch"
figure = "ac.zt35_dbohm"
min = 59
max = 63
unit = "dBΩ"
about = "Transimpedance at 35 MHz under mismatch"
samples = 3

[[spec]]
name = "function"
figure = "function.echo_zt_dbohm"
min = 59
max = 63
unit = "dBΩ"
about = "Echo transimpedance as READY rises"

[[spec]]
name = "wakeup_stretch"
figure = "wakeup.t_wake_ns"
max = 200
unit = "ns"
about = "Wake-up, stretch"
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.zt35_error_db"
max = 0.5
unit = "dB"
about = "Model against transistors at 35 MHz"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "failures"
about = "Sequencer bench"
corners = ["tt"]
reason = "the logic bench has no corners"
