# ==============================================================================
# scalar_corner.limits.toml    A number where corners belong
# ==============================================================================

corner = 3
