include = "signoff/therm.toml"

[[corner]]
name = "sf_cold_low"
process = "sf"
vdd = 1.08
temp = -40

[[corner]]
name = "fs_hot_low"
process = "fs"
vdd = 1.08
temp = 150
res = "bcs"
cap = "bcs"
hbt = "bcs"
