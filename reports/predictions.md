# Predictions against ngspice

This report compares 12 figures predicted by mikbody predict for `design/ddcc.sizes.toml` with ngspice on the schematic and on the extracted netlist.

Each row gives one figure at one corner and the error of the prediction against each netlist. An error is the prediction less the ngspice value, as a percentage of that value where the tolerance is relative.

| figure | corner | predicted | schematic | extracted | tolerance | error against schematic | error against extracted | status |
|---|---|---|---|---|---|---|---|---|
| supply_current | tt | 84.15 nA | 84.16 | 84.16 | 5 % | -0.00137 % | -0.00602 % | met |
| supply_current | ss_cold | 84.66 nA | 84.35 | 84.59 | 5 % | +0.37 % | +0.0918 % | met |
| supply_current | ff_hot | 81.99 nA | 82.23 | 81.97 | 5 % | -0.297 % | +0.0258 % | met |
| supply_current_top | tt code=31 | 99.21 nA | 99.21 | 99.22 | 5 % | -0.00336 % | -0.00726 % | met |
| supply_current_top | ss_cold code=31 | 99.73 nA | 99.42 | 99.68 | 5 % | +0.305 % | +0.0455 % | met |
| supply_current_top | ff_hot code=31 | 96.89 nA | 97.13 | 96.85 | 5 % | -0.252 % | +0.0445 % | met |
| voltage_gain_error | tt | 1.147 % | 1.151 | 1.153 | 30 % | -0.372 % | -0.502 % | met |
| voltage_gain_error | ss_cold | 1.12 % | 1.11 | 1.111 | 30 % | +0.904 % | +0.786 % | met |
| voltage_gain_error | ff_hot | 1.476 % | 1.492 | 1.498 | 30 % | -1.08 % | -1.47 % | met |
| current_gain_error | tt | 0.1119 % | 0.1194 | 0.1184 | 30 % | -6.3 % | -5.55 % | met |
| current_gain_error | ss_cold | 0.1148 % | 0.1347 | 0.1378 | 30 % | -14.7 % | -16.7 % | met |
| current_gain_error | ff_hot | 0.056 % | 0.05858 | 0.06514 | 30 % | -4.4 % | -14 % | met |
| follower_bandwidth | tt | 2147 Hz | 2133 | 2024 | 25 % | +0.673 % | +6.11 % | met |
| follower_bandwidth | ss_cold | 2020 Hz | 2006 | 1917 | 25 % | +0.713 % | +5.37 % | met |
| follower_bandwidth | ff_hot | 2145 Hz | 2123 | 1993 | 25 % | +1.01 % | +7.6 % | met |
| follower_peaking | tt | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| follower_peaking | ss_cold | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| follower_peaking | ff_hot | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| psrr | tt | 62.85 dB | 59.84 | 58.7 | 6 dB | +3.02 dB | +4.15 dB | met |
| psrr | ss_cold | 51.09 dB | 51.28 | 50.82 | 6 dB | -0.188 dB | +0.277 dB | met |
| psrr | ff_hot | 68.25 dB | 58.21 | 57.13 | 6 dB | +10 dB | +11.1 dB | miss on both |
| offset_low | tt | -11.02 mV | -9.025 | -9.687 | 35 % | -22.1 % | -13.8 % | met |
| offset_low | ss_cold | -10.95 mV | -8.947 | -9.676 | 35 % | -22.4 % | -13.2 % | met |
| offset_low | ff_hot | -11.09 mV | -9.135 | -9.685 | 35 % | -21.4 % | -14.5 % | met |
| offset_high | tt | 11.65 mV | 8.089 | 10.36 | 35 % | +44 % | +12.4 % | miss on schematic |
| offset_high | ss_cold | 11.88 mV | 8.252 | 10.64 | 35 % | +44 % | +11.7 % | miss on schematic |
| offset_high | ff_hot | 11.36 mV | 7.918 | 10 | 35 % | +43.5 % | +13.6 % | miss on schematic |
| saturation_margin | tt | 90.18 mV | 90.19 | 90.19 | 10 mV | -0.0129 mV | -0.0114 mV | met |
| saturation_margin | ss_cold | 12.55 mV | 12.99 | 12.31 | 10 mV | -0.431 mV | +0.241 mV | met |
| saturation_margin | ff_hot | 51.42 mV | 51.29 | 49.93 | 10 mV | +0.128 mV | +1.48 mV | met |
| bulk_shift_a | tt | 0.009137 mV | 0.009109 | 0.01538 | 50 % or 0.005 mV | +0.307 % (+2.8e-05 mV) | -40.6 % (-0.00625 mV) | met |
| bulk_shift_a | ss_cold | 0.008507 mV | 0.008602 | 0.01706 | 50 % or 0.005 mV | -1.11 % (-9.54e-05 mV) | -50.1 % (-0.00855 mV) | miss on extracted |
| bulk_shift_a | ff_hot | 0.1674 mV | 0.1667 | 0.1706 | 50 % or 0.005 mV | +0.368 % (+0.000614 mV) | -1.92 % (-0.00328 mV) | met |
| bulk_shift_b | tt | 0.009076 mV | 0.009027 | 0.01524 | 50 % or 0.005 mV | +0.545 % (+4.92e-05 mV) | -40.5 % (-0.00617 mV) | met |
| bulk_shift_b | ss_cold | 0.008425 mV | 0.008513 | 0.01688 | 50 % or 0.005 mV | -1.03 % (-8.8e-05 mV) | -50.1 % (-0.00845 mV) | miss on extracted |
| bulk_shift_b | ff_hot | 0.1672 mV | 0.1663 | 0.1702 | 50 % or 0.005 mV | +0.528 % (+0.000879 mV) | -1.78 % (-0.00303 mV) | met |

## Misses

These figures miss their tolerance on at least one netlist.

- `prediction:psrr` predicted 68.25 dB at ff_hot against 58.21 (schematic) and 57.13 (extracted), tolerance 6 dB.
- `prediction:offset_high` predicted 11.65 mV at tt against 8.089 (schematic) and 10.36 (extracted), tolerance 35 %; predicted 11.88 mV at ss_cold against 8.252 (schematic) and 10.64 (extracted), tolerance 35 %; predicted 11.36 mV at ff_hot against 7.918 (schematic) and 10 (extracted), tolerance 35 %.
- `prediction:bulk_shift_a` predicted 0.008507 mV at ss_cold against 0.008602 (schematic) and 0.01706 (extracted), tolerance 50 % or 0.005 mV.
- `prediction:bulk_shift_b` predicted 0.008425 mV at ss_cold against 0.008513 (schematic) and 0.01688 (extracted), tolerance 50 % or 0.005 mV.

## Error per figure

The table gives the median and the worst absolute relative error of each figure over its corners and both netlists.

| figure | median | worst | worst at |
|---|---|---|---|
| supply_current | 0.0588 % | 0.37 % | ss_cold, schematic |
| supply_current_top | 0.045 % | 0.305 % | ss_cold code=31, schematic |
| voltage_gain_error | 0.845 % | 1.47 % | ff_hot, extracted |
| current_gain_error | 10.2 % | 16.7 % | ss_cold, extracted |
| follower_bandwidth | 3.19 % | 7.6 % | ff_hot, extracted |
| follower_peaking | 0 % | 0 % | tt, schematic |
| psrr | 6.05 % | 19.5 % | ff_hot, extracted |
| offset_low | 17.9 % | 22.4 % | ss_cold, schematic |
| offset_high | 28.5 % | 44 % | tt, schematic |
| saturation_margin | 1.1 % | 3.32 % | ss_cold, schematic |
| bulk_shift_a | 1.52 % | 50.1 % | ss_cold, extracted |
| bulk_shift_b | 1.41 % | 50.1 % | ss_cold, extracted |
