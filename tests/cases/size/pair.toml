# ==============================================================================
# pair.toml    Made-up sizing case of one bulk-driven pair
# ==============================================================================
# Offset 3 sigma = 3 sqrt(2) A / sqrt(W L); bandwidth = gm / (2 pi (C_load + c W L))
# with gm = I / (n UT); drawn area (W + 0.5)(L + 0.5).

[range]
"input.w" = [2.0, 4.0, 8.0, 16.0]
"input.l" = [1.0, 2.0, 4.0, 8.0]

# Lengths that hold W L below the 50 um2 that a 3 mV offset needs
[short]
"input.l" = [0.5, 1.0, 2.0, 3.0]

[constants]
mismatch_mv_um     = 5.0
current_na         = 10.0
slope              = 1.5
thermal_voltage_mv = 25.85
load_pf            = 1.0
gate_pf_per_um2    = 0.05

[limits]
offset_mv    = 6.0        # max
bandwidth_hz = 20000.0    # min
