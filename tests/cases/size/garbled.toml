# ==============================================================================
# garbled.toml    Design file whose ladder is not a list
# ==============================================================================

[search]
passes = 2
codes  = [16]
order  = ["input.w"]

[ladder]
"input.w" = 12.0 [

[targets]
