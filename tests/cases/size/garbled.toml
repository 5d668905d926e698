# ==============================================================================
# garbled.toml    Design file that is not TOML: a range left open
# ==============================================================================

[search]
seed   = 1
sample = 2
budget = 2
starts = 1
codes  = [16]

[range]
"input.w" = [12.0

[targets]
