# Predictions against ngspice

This report compares 12 figures predicted by mikbody predict for `design/ddcc.sizes.toml` with ngspice on the schematic and on the extracted netlist.

Each row gives one figure at one corner and the error of the prediction against each netlist. An error is the prediction less the ngspice value, as a percentage of that value where the tolerance is relative.

| figure | corner | predicted | schematic | extracted | tolerance | error against schematic | error against extracted | status |
|---|---|---|---|---|---|---|---|---|
| supply_current | tt | 84.25 nA | 84.25 | 84.25 | 5 % | +0.00431 % | -0.000333 % | met |
| supply_current | ss_cold | 84.8 nA | 84.47 | 84.71 | 5 % | +0.386 % | +0.108 % | met |
| supply_current | ff_hot | 82.06 nA | 82.3 | 82.04 | 5 % | -0.295 % | +0.0272 % | met |
| supply_current_top | tt code=31 | 99.34 nA | 99.34 | 99.35 | 5 % | +0.000436 % | -0.00346 % | met |
| supply_current_top | ss_cold code=31 | 99.92 nA | 99.61 | 99.86 | 5 % | +0.32 % | +0.0612 % | met |
| supply_current_top | ff_hot code=31 | 96.99 nA | 97.23 | 96.95 | 5 % | -0.25 % | +0.0462 % | met |
| voltage_gain_error | tt | 1.064 % | 1.078 | 1.08 | 30 % | -1.3 % | -1.53 % | met |
| voltage_gain_error | ss_cold | 0.9452 % | 0.957 | 0.9586 | 30 % | -1.24 % | -1.4 % | met |
| voltage_gain_error | ff_hot | 1.599 % | 1.589 | 1.599 | 30 % | +0.571 % | -0.0266 % | met |
| current_gain_error | tt | 0.1579 % | 0.1577 | 0.1561 | 30 % | +0.128 % | +1.16 % | met |
| current_gain_error | ss_cold | 0.2135 % | 0.2187 | 0.2234 | 30 % | -2.36 % | -4.44 % | met |
| current_gain_error | ff_hot | 0.1231 % | 0.1156 | 0.1256 | 30 % | +6.47 % | -2.03 % | met |
| follower_bandwidth | tt | 1624 Hz | 1628 | 1549 | 25 % | -0.3 % | +4.81 % | met |
| follower_bandwidth | ss_cold | 1551 Hz | 1552 | 1486 | 25 % | -0.0511 % | +4.34 % | met |
| follower_bandwidth | ff_hot | 1591 Hz | 1594 | 1501 | 25 % | -0.139 % | +6.03 % | met |
| follower_peaking | tt | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| follower_peaking | ss_cold | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| follower_peaking | ff_hot | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| psrr | tt | 60.37 dB | 60.65 | 59.29 | 6 dB | -0.276 dB | +1.08 dB | met |
| psrr | ss_cold | 53.93 dB | 54.32 | 53.69 | 6 dB | -0.385 dB | +0.247 dB | met |
| psrr | ff_hot | 72.77 dB | 60.51 | 59.01 | 6 dB | +12.3 dB | +13.8 dB | miss on both |
| offset_low | tt | -10.9 mV | -8.895 | -13.12 | 35 % | -22.5 % | +16.9 % | met |
| offset_low | ss_cold | -10.95 mV | -8.903 | -13.21 | 35 % | -23 % | +17.1 % | met |
| offset_low | ff_hot | -10.82 mV | -8.882 | -12.97 | 35 % | -21.9 % | +16.5 % | met |
| offset_high | tt | 11.83 mV | 8.233 | 12.63 | 35 % | +43.7 % | -6.31 % | miss on schematic |
| offset_high | ss_cold | 12.02 mV | 8.326 | 12.84 | 35 % | +44.3 % | -6.43 % | miss on schematic |
| offset_high | ff_hot | 11.61 mV | 8.165 | 12.35 | 35 % | +42.2 % | -6 % | miss on schematic |
| saturation_margin | tt | 90.18 mV | 90.19 | 90.19 | 10 mV | -0.0128 mV | -0.0112 mV | met |
| saturation_margin | ss_cold | 12.55 mV | 12.99 | 12.31 | 10 mV | -0.431 mV | +0.241 mV | met |
| saturation_margin | ff_hot | 51.42 mV | 51.29 | 49.93 | 10 mV | +0.128 mV | +1.48 mV | met |
| bulk_shift_a | tt | 0.008572 mV | 0.00856 | 0.01435 | 50 % or 0.005 mV | +0.137 % (+1.17e-05 mV) | -40.3 % (-0.00578 mV) | met |
| bulk_shift_a | ss_cold | 0.008044 mV | 0.008076 | 0.01601 | 50 % or 0.005 mV | -0.392 % (-3.17e-05 mV) | -49.8 % (-0.00797 mV) | met |
| bulk_shift_a | ff_hot | 0.1649 mV | 0.1646 | 0.1681 | 50 % or 0.005 mV | +0.163 % (+0.000268 mV) | -1.89 % (-0.00317 mV) | met |
| bulk_shift_b | tt | 0.008486 mV | 0.008447 | 0.01415 | 50 % or 0.005 mV | +0.457 % (+3.86e-05 mV) | -40 % (-0.00566 mV) | met |
| bulk_shift_b | ss_cold | 0.007951 mV | 0.007964 | 0.01579 | 50 % or 0.005 mV | -0.158 % (-1.26e-05 mV) | -49.6 % (-0.00784 mV) | met |
| bulk_shift_b | ff_hot | 0.1647 mV | 0.1637 | 0.1671 | 50 % or 0.005 mV | +0.657 % (+0.00108 mV) | -1.39 % (-0.00232 mV) | met |

## Misses

These figures miss their tolerance on at least one netlist.

- `prediction:psrr` predicted 72.77 dB at ff_hot against 60.51 (schematic) and 59.01 (extracted), tolerance 6 dB.
- `prediction:offset_high` predicted 11.83 mV at tt against 8.233 (schematic) and 12.63 (extracted), tolerance 35 %; predicted 12.02 mV at ss_cold against 8.326 (schematic) and 12.84 (extracted), tolerance 35 %; predicted 11.61 mV at ff_hot against 8.165 (schematic) and 12.35 (extracted), tolerance 35 %.

## Error per figure

The table gives the median and the worst absolute relative error of each figure over its corners and both netlists.

| figure | median | worst | worst at |
|---|---|---|---|
| supply_current | 0.0675 % | 0.386 % | ss_cold, schematic |
| supply_current_top | 0.0537 % | 0.32 % | ss_cold code=31, schematic |
| voltage_gain_error | 1.27 % | 1.53 % | tt, extracted |
| current_gain_error | 2.2 % | 6.47 % | ff_hot, schematic |
| follower_bandwidth | 2.32 % | 6.03 % | ff_hot, extracted |
| follower_peaking | 0 % | 0 % | tt, schematic |
| psrr | 1.27 % | 23.3 % | ff_hot, extracted |
| offset_low | 19.5 % | 23 % | ss_cold, schematic |
| offset_high | 24.3 % | 44.3 % | ss_cold, schematic |
| saturation_margin | 1.1 % | 3.32 % | ss_cold, schematic |
| bulk_shift_a | 1.14 % | 49.8 % | ss_cold, extracted |
| bulk_shift_b | 1.02 % | 49.6 % | ss_cold, extracted |
