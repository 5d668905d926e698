# ==============================================================================
# reach.toml    Design file of the reach cases, the x stage length free
# ==============================================================================

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

[conditions]
input_v      = 0.25      # V, Y1, Y2 and Y3
z_v          = 0.25      # V, Z held by its source
load_pf      = 10        # pF on X
iref_na      = 8         # nA into IREF
code         = 16        # code of the binding rows
lowest_code  = 1
highest_code = 31
dac_offset   = 16        # IB = (dac_offset + code) x IREF / dac_steps
dac_steps    = 32

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# A sample of two holds both lengths, so the budget stops the run there
[search]
seed   = 1
sample = 2
budget = 2
starts = 1
codes  = [16]

[range]
"xstage.l" = [4.0, 8.0]

# ------------------------------------------------------------------------------
# Choices
# ------------------------------------------------------------------------------

[choice.input]
w      = 12.0
l      = 20.0
nf     = 2
reason = "held for the reach case"

[choice.replica]
w      = 8.0
l      = 20.0
nf     = 2
reason = "held for the reach case"

[choice.load]
w      = 20.0
l      = 20.0
nf     = 2
reason = "held for the reach case"

[choice.xstage]
w      = 8.0
nf     = 3
reason = "held for the reach case"

[choice.source]
w      = 8.0
l      = 4.0
nf     = 9
reason = "held for the reach case"

[choice.nbias]
w      = 2.0
l      = 4.0
reason = "held for the reach case"

[choice.sink]
w      = 2.0
l      = 20.0
nf     = 1
reason = "held for the reach case"

[choice.sink_b]
w      = 1.0
l      = 20.0
reason = "held for the reach case"

[choice.fixed]
w      = 4.0
l      = 4.0
reason = "held for the reach case"

[choice.loop]
w      = 1.0
l      = 8.0
reason = "held for the reach case"

[choice.excess]
w      = 2.0
l      = 6.0
nf     = 2
reason = "held for the reach case"

[choice.excess_b]
w      = 1.0
l      = 12.0
reason = "held for the reach case"

[choice.mibd]
resistor_l = 2000.0
capacitor  = 22.0
reason     = "held for the reach case"

[choice.compensation]
capacitor = 50.0
reason    = "held for the reach case"

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

[targets]
voltage_gain_error = {absolute = 0.01}     # %
