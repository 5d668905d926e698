# ==============================================================================
# missing_temp.limits.toml    A corner without its temperature
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.5
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 0.5
res     = "high"
cap     = "high"
