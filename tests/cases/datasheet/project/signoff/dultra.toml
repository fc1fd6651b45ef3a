include = "signoff/dultra.limits.toml"

[library]
cells = ["dultra_sel", "dultra_core", "dultra_bias"]
schematic = "netlist/{cell}.spice"

[[cell]]
name = "dultra_core"
layout = "build/gds/{cell}.gds"
parasitics = "c"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "sag"
deck = "benches/sag.sp"

[[bench]]
name = "model"
command = "python3 -m model"
cell = ["dultra_core", "dultra_bias", "dultra_sel"]

[[bench]]
name = "logic"
command = "make logic-bench"
no_corners = "an Icarus run"

[[spec]]
name = "psrr"
figure = "psrr.psrr_worst_db"
max = -15
unit = "dB"
about = "Gain from VDD to OUT, worst over 17.5 to 52.5 MHz"

[[spec]]
name = "psrr_stretch"
figure = "psrr.psrr_worst_db"
max = -25
unit = "dB"
about = "Gain from VDD to OUT over the band, stretch"
stretch = true

[[spec]]
name = "sag"
figure = "sag.ron_ready_max_ohm"
max = 10
unit = "Ω"
about = "Supply sag while awake: series switch resistance while READY is high"
corners = ["ss_cold", "ff_hot"]
reason = "the least overdrive and the deepest sag"

[[spec]]
name = "sag_ready_after_settle"
figure = "sag.ready_margin_ns"
min = 0
unit = "ns"
about = "Supply sag while awake: READY rises again only after settling"
corners = ["ss_cold", "ff_hot"]
reason = "as the row sag"

[[spec]]
name = "sag_oe"
figure = "sag.oe_low_ns"
max = 0
unit = "ns"
about = "Supply sag while awake: time with OE low after READY first rose"
corners = ["ss_cold", "ff_hot"]
reason = "as the row sag"

[[spec]]
name = "thd_ibias"
figure = "thd.thd_dbc"
max = -40
unit = "dBc"
about = "THD at 0.4 Vpp and 35 MHz with IBIAS at each end of its range"
at = {ibias_current = ["40u", "60u"]}
corners = ["ss_cold", "ff_hot"]
reason = "the least THD margin and the least headroom"
