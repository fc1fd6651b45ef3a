include = "signoff/dultra.toml"

[[bench]]
name = "recovery"
deck = "benches/recovery.sp"

[[bench]]
name = "cin"
deck = "benches/cin.sp"
