# ==============================================================================
# unknown_passives.limits.toml    The kit's file word as passives
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.5
temp    = 27
res     = "typical"
