# Predictions against ngspice

This report compares 12 figures predicted by mikbody predict for `design/ddcc.sizes.toml` with ngspice on the schematic and on the extracted netlist.

Each row gives one figure at one corner and the error of the prediction against each netlist. An error is the prediction less the ngspice value, as a percentage of that value where the tolerance is relative.

| figure | corner | predicted | schematic | extracted | tolerance | error against schematic | error against extracted | status |
|---|---|---|---|---|---|---|---|---|
| supply_current | tt | 92.85 nA | 92.81 | 92.82 | 5 % | +0.0367 % | +0.031 % | met |
| supply_current | ss_cold | 94.94 nA | 94.99 | 95.18 | 5 % | -0.056 % | -0.247 % | met |
| supply_current | ff_hot | 94.25 nA | 94.14 | 94.02 | 5 % | +0.117 % | +0.247 % | met |
| supply_current_top | tt code=31 | 115.2 nA | 115.1 | 115.1 | 5 % | +0.0246 % | +0.0203 % | met |
| supply_current_top | ss_cold code=31 | 117.3 nA | 117.3 | 117.5 | 5 % | -0.0557 % | -0.214 % | met |
| supply_current_top | ff_hot code=31 | 112.8 nA | 112.9 | 112.7 | 5 % | -0.0128 % | +0.107 % | met |
| voltage_gain_error | tt | 0.966 % | 0.9689 | 0.9704 | 30 % | -0.303 % | -0.457 % | met |
| voltage_gain_error | ss_cold | 0.9361 % | 0.9256 | 0.9286 | 30 % | +1.13 % | +0.807 % | met |
| voltage_gain_error | ff_hot | 1.261 % | 1.284 | 1.287 | 30 % | -1.78 % | -2.01 % | met |
| current_gain_error | tt | 0.5653 % | 0.5791 | 0.5801 | 30 % | -2.38 % | -2.55 % | met |
| current_gain_error | ss_cold | 0.5637 % | 0.5767 | 0.5801 | 30 % | -2.25 % | -2.82 % | met |
| current_gain_error | ff_hot | 0.7173 % | 0.727 | 0.7278 | 30 % | -1.33 % | -1.44 % | met |
| follower_bandwidth | tt | 1760 Hz | 1752 | 1665 | 25 % | +0.474 % | +5.71 % | met |
| follower_bandwidth | ss_cold | 1675 Hz | 1675 | 1594 | 25 % | +0.0315 % | +5.12 % | met |
| follower_bandwidth | ff_hot | 1993 Hz | 1985 | 1880 | 25 % | +0.39 % | +6.05 % | met |
| follower_peaking | tt | 0.02063 dB | 0.04154 | 0.06986 | 0.5 dB | -0.0209 dB | -0.0492 dB | met |
| follower_peaking | ss_cold | 0.07879 dB | 0.1045 | 0.1448 | 0.5 dB | -0.0257 dB | -0.066 dB | met |
| follower_peaking | ff_hot | 0.1029 dB | 0.1416 | 0.1758 | 0.5 dB | -0.0387 dB | -0.0728 dB | met |
| psrr | tt | 62.24 dB | 59.31 | 58.73 | 6 dB | +2.93 dB | +3.51 dB | met |
| psrr | ss_cold | 51.4 dB | 52.64 | 51.66 | 6 dB | -1.24 dB | -0.253 dB | met |
| psrr | ff_hot | 41.76 dB | 41.55 | 41.37 | 6 dB | +0.206 dB | +0.387 dB | met |
| offset_low | tt | -8.478 mV | -6.951 | -9.722 | 35 % | -22 % | +12.8 % | met |
| offset_low | ss_cold | -8.33 mV | -6.846 | -9.565 | 35 % | -21.7 % | +12.9 % | met |
| offset_low | ff_hot | -8.999 mV | -7.398 | -10.26 | 35 % | -21.7 % | +12.3 % | met |
| offset_high | tt | 9.411 mV | 6.249 | 9.267 | 35 % | +50.6 % | +1.55 % | miss on schematic |
| offset_high | ss_cold | 9.781 mV | 6.53 | 9.604 | 35 % | +49.8 % | +1.85 % | miss on schematic |
| offset_high | ff_hot | 8.679 mV | 5.582 | 8.596 | 35 % | +55.5 % | +0.968 % | miss on schematic |
| saturation_margin | tt | 74.8 mV | 74.82 | 74.82 | 10 mV | -0.0147 mV | -0.0157 mV | met |
| saturation_margin | ss_cold | 6.089 mV | 6.395 | 5.3 | 10 mV | -0.306 mV | +0.789 mV | met |
| saturation_margin | ff_hot | 71.11 mV | 70.92 | 69.84 | 10 mV | +0.192 mV | +1.27 mV | met |
| bulk_shift_a | tt | 0.01127 mV | 0.01125 | 0.01775 | 50 % or 0.005 mV | +0.193 % (+2.17e-05 mV) | -36.5 % (-0.00648 mV) | met |
| bulk_shift_a | ss_cold | 0.008979 mV | 0.009062 | 0.01784 | 50 % or 0.005 mV | -0.92 % (-8.34e-05 mV) | -49.7 % (-0.00886 mV) | met |
| bulk_shift_a | ff_hot | 0.2683 mV | 0.2656 | 0.2695 | 50 % or 0.005 mV | +1.01 % (+0.00268 mV) | -0.455 % (-0.00123 mV) | met |
| bulk_shift_b | tt | 0.01116 mV | 0.01109 | 0.0175 | 50 % or 0.005 mV | +0.568 % (+6.3e-05 mV) | -36.3 % (-0.00634 mV) | met |
| bulk_shift_b | ss_cold | 0.008846 mV | 0.008913 | 0.01752 | 50 % or 0.005 mV | -0.752 % (-6.71e-05 mV) | -49.5 % (-0.00868 mV) | met |
| bulk_shift_b | ff_hot | 0.2686 mV | 0.2662 | 0.2704 | 50 % or 0.005 mV | +0.913 % (+0.00243 mV) | -0.635 % (-0.00172 mV) | met |

## Misses

These figures miss their tolerance on at least one netlist.

- `prediction:offset_high` predicted 9.411 mV at tt against 6.249 (schematic) and 9.267 (extracted), tolerance 35 %; predicted 9.781 mV at ss_cold against 6.53 (schematic) and 9.604 (extracted), tolerance 35 %; predicted 8.679 mV at ff_hot against 5.582 (schematic) and 8.596 (extracted), tolerance 35 %.

## Error per figure

The table gives the median and the worst absolute relative error of each figure over its corners and both netlists.

| figure | median | worst | worst at |
|---|---|---|---|
| supply_current | 0.0864 % | 0.247 % | ss_cold, extracted |
| supply_current_top | 0.0401 % | 0.214 % | ss_cold code=31, extracted |
| voltage_gain_error | 0.97 % | 2.01 % | ff_hot, extracted |
| current_gain_error | 2.32 % | 2.82 % | ss_cold, extracted |
| follower_bandwidth | 2.8 % | 6.05 % | ff_hot, extracted |
| follower_peaking | 43.5 % | 70.5 % | tt, extracted |
| psrr | 1.65 % | 5.98 % | tt, extracted |
| offset_low | 17.3 % | 22 % | tt, schematic |
| offset_high | 25.8 % | 55.5 % | ff_hot, schematic |
| saturation_margin | 1.05 % | 14.9 % | ss_cold, extracted |
| bulk_shift_a | 0.965 % | 49.7 % | ss_cold, extracted |
| bulk_shift_b | 0.833 % | 49.5 % | ss_cold, extracted |
