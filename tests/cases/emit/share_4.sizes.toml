# ==============================================================================
# share_4.sizes.toml    Sizes with a bias share of 4
# ==============================================================================
# The core's sizes, halves of 24/20 on the inputs and 16/20 on the replica:
# (4 x 24/20 + 2 x 16/20)/(2 x 16/20) = 4.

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
w          = 12.0
l          = 12.0
nf         = 6

[xstage]
w          = 8.0
w_z        = 8.06
l          = 8.0
nf         = 8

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
capacitor  = 4.0

[compensation]
capacitor  = 57.0

# the sizing's figure that the bias bench reads
[predicted.tt]
bias_share = 4.0
