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
name = "model"
command = "python3 -m model"
cell = ["dultra_core", "dultra_bias", "dultra_sel"]

[[bench]]
name = "logic"
command = "make logic-bench"
no_corners = "an Icarus run"
