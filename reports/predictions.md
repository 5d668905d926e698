# Predictions against ngspice

This report compares 12 figures predicted by mikbody predict for `design/ddcc.sizes.toml` with ngspice on the schematic and on the extracted netlist.

Each row gives one figure at one corner and the error of the prediction against each netlist. An error is the prediction less the ngspice value, as a percentage of that value where the tolerance is relative.

| figure | corner | predicted | schematic | extracted | tolerance | error against schematic | error against extracted | status |
|---|---|---|---|---|---|---|---|---|
| supply_current | tt | 84.02 nA | 84.02 | 84.02 | 5 % | +1.37e-05 % | -0.00467 % | met |
| supply_current | ss_cold | 84.53 nA | 84.22 | 84.45 | 5 % | +0.373 % | +0.0984 % | met |
| supply_current | ff_hot | 81.86 nA | 82.11 | 81.84 | 5 % | -0.299 % | +0.0213 % | met |
| supply_current_top | tt code=31 | 99.08 nA | 99.08 | 99.09 | 5 % | -0.00222 % | -0.00615 % | met |
| supply_current_top | ss_cold code=31 | 99.6 nA | 99.29 | 99.55 | 5 % | +0.307 % | +0.0512 % | met |
| supply_current_top | ff_hot code=31 | 96.76 nA | 97.01 | 96.72 | 5 % | -0.253 % | +0.0415 % | met |
| voltage_gain_error | tt | 1.118 % | 1.119 | 1.121 | 30 % | -0.109 % | -0.243 % | met |
| voltage_gain_error | ss_cold | 1.07 % | 1.058 | 1.061 | 30 % | +1.08 % | +0.822 % | met |
| voltage_gain_error | ff_hot | 1.478 % | 1.503 | 1.51 | 30 % | -1.65 % | -2.11 % | met |
| current_gain_error | tt | 0.626 % | 0.6143 | 0.6152 | 30 % | +1.92 % | +1.76 % | met |
| current_gain_error | ss_cold | 0.6124 % | 0.5987 | 0.6016 | 30 % | +2.29 % | +1.79 % | met |
| current_gain_error | ff_hot | 0.8096 % | 0.8016 | 0.8045 | 30 % | +0.994 % | +0.631 % | met |
| follower_bandwidth | tt | 2028 Hz | 2008 | 1907 | 25 % | +0.972 % | +6.3 % | met |
| follower_bandwidth | ss_cold | 1883 Hz | 1865 | 1784 | 25 % | +0.961 % | +5.55 % | met |
| follower_bandwidth | ff_hot | 2068 Hz | 2034 | 1911 | 25 % | +1.67 % | +8.22 % | met |
| follower_peaking | tt | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| follower_peaking | ss_cold | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| follower_peaking | ff_hot | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| psrr | tt | 56.79 dB | 51.52 | 51.2 | 6 dB | +5.27 dB | +5.59 dB | met |
| psrr | ss_cold | 56.9 dB | 51.25 | 51.52 | 6 dB | +5.65 dB | +5.38 dB | met |
| psrr | ff_hot | 57.04 dB | 51.52 | 50.99 | 6 dB | +5.52 dB | +6.05 dB | miss on extracted |
| offset_low | tt | -11.91 mV | -9.908 | -12.88 | 35 % | -20.2 % | +7.48 % | met |
| offset_low | ss_cold | -11.73 mV | -9.732 | -12.7 | 35 % | -20.6 % | +7.63 % | met |
| offset_low | ff_hot | -12.28 mV | -10.31 | -13.19 | 35 % | -19.1 % | +6.87 % | met |
| offset_high | tt | 10.76 mV | 7.2 | 12.77 | 35 % | +49.4 % | -15.7 % | miss on schematic |
| offset_high | ss_cold | 11.1 mV | 7.455 | 13.18 | 35 % | +48.9 % | -15.8 % | miss on schematic |
| offset_high | ff_hot | 10.16 mV | 6.741 | 12.04 | 35 % | +50.8 % | -15.6 % | miss on schematic |
| saturation_margin | tt | 90.18 mV | 90.19 | 90.19 | 10 mV | -0.0132 mV | -0.0117 mV | met |
| saturation_margin | ss_cold | 12.55 mV | 12.99 | 12.31 | 10 mV | -0.431 mV | +0.241 mV | met |
| saturation_margin | ff_hot | 51.42 mV | 51.29 | 49.93 | 10 mV | +0.128 mV | +1.48 mV | met |
| bulk_shift_a | tt | 0.008962 mV | 0.008934 | 0.01506 | 50 % or 0.005 mV | +0.315 % (+2.82e-05 mV) | -40.5 % (-0.0061 mV) | met |
| bulk_shift_a | ss_cold | 0.008372 mV | 0.008468 | 0.0168 | 50 % or 0.005 mV | -1.14 % (-9.63e-05 mV) | -50.2 % (-0.00843 mV) | miss on extracted |
| bulk_shift_a | ff_hot | 0.1659 mV | 0.1658 | 0.1695 | 50 % or 0.005 mV | +0.0968 % (+0.00016 mV) | -2.09 % (-0.00354 mV) | met |
| bulk_shift_b | tt | 0.009076 mV | 0.009083 | 0.01532 | 50 % or 0.005 mV | -0.0819 % (-7.44e-06 mV) | -40.8 % (-0.00624 mV) | met |
| bulk_shift_b | ss_cold | 0.008425 mV | 0.008536 | 0.01692 | 50 % or 0.005 mV | -1.3 % (-0.000111 mV) | -50.2 % (-0.00849 mV) | miss on extracted |
| bulk_shift_b | ff_hot | 0.1672 mV | 0.1688 | 0.1728 | 50 % or 0.005 mV | -0.957 % (-0.00162 mV) | -3.25 % (-0.00561 mV) | met |

## Misses

These figures miss their tolerance on at least one netlist.

- `prediction:psrr` predicted 57.04 dB at ff_hot against 51.52 (schematic) and 50.99 (extracted), tolerance 6 dB.
- `prediction:offset_high` predicted 10.76 mV at tt against 7.2 (schematic) and 12.77 (extracted), tolerance 35 %; predicted 11.1 mV at ss_cold against 7.455 (schematic) and 13.18 (extracted), tolerance 35 %; predicted 10.16 mV at ff_hot against 6.741 (schematic) and 12.04 (extracted), tolerance 35 %.
- `prediction:bulk_shift_a` predicted 0.008372 mV at ss_cold against 0.008468 (schematic) and 0.0168 (extracted), tolerance 50 % or 0.005 mV.
- `prediction:bulk_shift_b` predicted 0.008425 mV at ss_cold against 0.008536 (schematic) and 0.01692 (extracted), tolerance 50 % or 0.005 mV.

## Error per figure

The table gives the median and the worst absolute relative error of each figure over its corners and both netlists.

| figure | median | worst | worst at |
|---|---|---|---|
| supply_current | 0.0598 % | 0.373 % | ss_cold, schematic |
| supply_current_top | 0.0464 % | 0.307 % | ss_cold code=31, schematic |
| voltage_gain_error | 0.95 % | 2.11 % | ff_hot, extracted |
| current_gain_error | 1.77 % | 2.29 % | ss_cold, schematic |
| follower_bandwidth | 3.61 % | 8.22 % | ff_hot, extracted |
| follower_peaking | 0 % | 0 % | tt, schematic |
| psrr | 10.8 % | 11.9 % | ff_hot, extracted |
| offset_low | 13.4 % | 20.6 % | ss_cold, schematic |
| offset_high | 32.3 % | 50.8 % | ff_hot, schematic |
| saturation_margin | 1.1 % | 3.32 % | ss_cold, schematic |
| bulk_shift_a | 1.61 % | 50.2 % | ss_cold, extracted |
| bulk_shift_b | 2.27 % | 50.2 % | ss_cold, extracted |
