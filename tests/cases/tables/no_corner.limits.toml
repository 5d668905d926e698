# ==============================================================================
# no_corner.limits.toml    Limits with specification rows only
# ==============================================================================

kind = "analog"

[[spec]]
name   = "supply_current"
figure = "op.idd_na"
max    = 100
unit   = "nA"
