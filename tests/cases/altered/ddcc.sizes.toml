# ==============================================================================
# ddcc.sizes.toml    Sizes and predictions for the altered-specification tests
# ==============================================================================
# The sizes of the committed core with a few predicted figures.

origin = "test fixture"

# Lengths and widths in um; w is the width of one finger, and a device's
# width is w times its fingers (nf, or the count named in the device list)
[input]
w          = 12.0
l          = 20.0
nf         = 2

[replica]
w          = 8.0
l          = 20.0
nf         = 2

[load]
w          = 20.0
l          = 20.0
nf         = 2

[xstage]
w          = 8.0
w_z        = 8.06
l          = 8.0
nf         = 3

[source]
w          = 8.0
w_z        = 8.06
l          = 4.0
nf         = 9

[nbias]
w          = 2.0
l          = 4.0

[sink]
w          = 2.0
l          = 20.0
nf         = 1

[sink_b]
w          = 1.0
l          = 20.0

[fixed]
w          = 4.0
l          = 4.0

[loop]
w          = 1.0
l          = 8.0

[excess]
w          = 2.0
l          = 6.0
nf         = 2

[excess_b]
w          = 1.0
l          = 12.0

[mibd]
resistor_l = 2000.0
capacitor  = 14.0

[compensation]
capacitor  = 50.0

# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

[predicted.tt]
bias_share               = 4.03751
supply_current           = 98.5
follower_bandwidth       = 1100.0
offset_low               = -2.0
offset_high              = 6.0
offset                   = 6.0
saturation_margin        = 1.0

[predicted.ss_cold]
supply_current           = 99.0
follower_bandwidth       = 1050.0
offset_low               = -2.5
offset_high              = 6.5
offset                   = 6.5
saturation_margin        = 0.5
