# ==============================================================================
# unknown_process.limits.toml    A passive corner word as process
# ==============================================================================

[[corner]]
name    = "tt"
process = "typical"
vdd     = 0.5
temp    = 27
