# ==============================================================================
# sizes_59d1a61.toml    Sizes of the conveyor core of commit 59d1a61
# ==============================================================================
# The sizes file of commit 59d1a61 without its records. That core drew MBE and
# MBF at the sizes of MAE, which the [excess_b] group here repeats, and tied
# every PMOS well outside the input array to VDD.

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
w          = 2.0
l          = 6.0

[mibd]
resistor_l = 2000.0
capacitor  = 14.0

[compensation]
capacitor  = 50.0
