include = "signoff/dultra_core.limits.toml"

[library]
cells = ["dultra_core"]
schematic = "netlist/{cell}.spice"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "core"
deck = "benches/core.sp"
