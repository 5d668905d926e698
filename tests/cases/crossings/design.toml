# ==============================================================================
# design.toml    Crossings for the crossing-study tests
# ==============================================================================

[[crossing]]
name    = "a_cold"
process = "sf"
temp    = 0
vdd     = 0.5

[[crossing]]
name    = "b_hot"
process = "fs"
temp    = 75
vdd     = 0.5

[[crossing]]
name    = "c_low"
process = "ss"
temp    = 0
vdd     = 0.475
res     = "high"
cap     = "high"
