# ==============================================================================
# garbled.limits.toml    A corner table left unclosed
# ==============================================================================

[[corner]
name    = "tt"
process =
