# ==============================================================================
# reach.toml    Design file of the reach cases, the x stage length free
# ==============================================================================

[search]
passes = 2
codes  = [16]
order  = ["xstage.l"]

[ladder]
"xstage.l" = [4.0, 8.0]

[fixed]
input        = {w = 12.0, l = 20.0, nf = 2}
replica      = {w = 8.0, l = 20.0, nf = 2}
load         = {w = 20.0, l = 20.0, nf = 2}
xstage       = {w = 8.0, nf = 3}
source       = {w = 8.0, l = 4.0, nf = 9}
nbias        = {w = 2.0, l = 4.0}
sink         = {w = 2.0, l = 20.0, nf = 1}
sink_b       = {w = 1.0, l = 20.0}
fixed        = {w = 4.0, l = 4.0}
loop         = {w = 1.0, l = 8.0}
excess       = {w = 2.0, l = 6.0, nf = 2}
mibd         = {resistor_l = 2000.0, capacitor = 22.0}
compensation = {capacitor = 50.0}

[targets]
voltage_gain_error = 1.0
