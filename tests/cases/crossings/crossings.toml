include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "cold"
process = "sf"
vdd = 1.62
temp = 0
res = "low"
cap = "low"
