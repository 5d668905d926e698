# Predictions against ngspice

This report compares 12 figures predicted by mikbody predict for `design/ddcc.sizes.toml` with ngspice on the schematic and on the extracted netlist.

Each row gives one figure at one corner and the error of the prediction against each netlist. An error is the prediction less the ngspice value, as a percentage of that value where the tolerance is relative.

| figure | corner | predicted | schematic | extracted | tolerance | error against schematic | error against extracted | status |
|---|---|---|---|---|---|---|---|---|
| supply_current | tt | 85.4 nA | 85.44 | 85.33 | 5 % | -0.041 % | +0.0865 % | met |
| supply_current | ss_cold | 86.25 nA | 86.2 | 86.01 | 5 % | +0.0537 % | +0.272 % | met |
| supply_current | ff_hot | 82.87 nA | 82.76 | 82.68 | 5 % | +0.135 % | +0.228 % | met |
| supply_current_top | tt code=31 | 101.1 nA | 101.2 | 101 | 5 % | -0.0332 % | +0.0738 % | met |
| supply_current_top | ss_cold code=31 | 102 nA | 102 | 101.9 | 5 % | +0.0307 % | +0.149 % | met |
| supply_current_top | ff_hot code=31 | 98.51 nA | 98.39 | 98.25 | 5 % | +0.125 % | +0.264 % | met |
| voltage_gain_error | tt | 1.087 % | 1.089 | 1.094 | 30 % | -0.171 % | -0.627 % | met |
| voltage_gain_error | ss_cold | 1.002 % | 0.995 | 0.998 | 30 % | +0.671 % | +0.368 % | met |
| voltage_gain_error | ff_hot | 1.483 % | 1.512 | 1.523 | 30 % | -1.89 % | -2.59 % | met |
| current_gain_error | tt | 0.1586 % | 0.1639 | 3.02e+06 | 30 % | -3.23 % | -100 % | miss on extracted |
| current_gain_error | ss_cold | 0.1958 % | 0.2088 | 0.2112 | 30 % | -6.22 % | -7.29 % | met |
| current_gain_error | ff_hot | 0.04448 % | 0.05542 | 0.06352 | 30 % | -19.7 % | -30 % | met |
| follower_bandwidth | tt | 1541 Hz | 1549 | 1475 | 25 % | -0.535 % | +4.51 % | met |
| follower_bandwidth | ss_cold | 1483 Hz | 1495 | 1424 | 25 % | -0.767 % | +4.16 % | met |
| follower_bandwidth | ff_hot | 1494 Hz | 1486 | 1410 | 25 % | +0.515 % | +5.96 % | met |
| follower_peaking | tt | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| follower_peaking | ss_cold | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| follower_peaking | ff_hot | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| psrr | tt | 69 dB | 59.82 | 60.16 | 6 dB | +9.17 dB | +8.84 dB | miss on both |
| psrr | ss_cold | 63.15 dB | 57.86 | 56.06 | 6 dB | +5.29 dB | +7.09 dB | miss on extracted |
| psrr | ff_hot | 64.61 dB | 57.09 | 59.62 | 6 dB | +7.52 dB | +4.99 dB | miss on schematic |
| offset_low | tt | -12.28 mV | -10.55 | -530.3 | 35 % | -16.4 % | +97.7 % | miss on extracted |
| offset_low | ss_cold | -12.22 mV | -10.48 | -11.45 | 35 % | -16.5 % | -6.66 % | met |
| offset_low | ff_hot | -12.39 mV | -10.72 | -11.67 | 35 % | -15.6 % | -6.19 % | met |
| offset_high | tt | 12.55 mV | 9.617 | 476.2 | 35 % | +30.5 % | -97.4 % | miss on extracted |
| offset_high | ss_cold | 12.67 mV | 9.641 | 10.16 | 35 % | +31.4 % | +24.7 % | met |
| offset_high | ff_hot | 12.37 mV | 9.578 | 9.943 | 35 % | +29.2 % | +24.4 % | met |
| saturation_margin | tt | 112.4 mV | 112.4 | 112.7 | 10 mV | +0.053 mV | -0.243 mV | met |
| saturation_margin | ss_cold | 70.15 mV | 69.91 | 69.4 | 10 mV | +0.249 mV | +0.759 mV | met |
| saturation_margin | ff_hot | 78.19 mV | 78.23 | 77.9 | 10 mV | -0.0367 mV | +0.291 mV | met |
| bulk_shift_a | tt | 0.008348 mV | -0.01379 | 0.01434 | 50 % or 0.005 mV | +161 % (+0.0221 mV) | -41.8 % (-0.00599 mV) | miss on schematic |
| bulk_shift_a | ss_cold | 0.008169 mV | -0.01717 | 0.01638 | 50 % or 0.005 mV | +148 % (+0.0253 mV) | -50.1 % (-0.00821 mV) | miss on both |
| bulk_shift_a | ff_hot | 0.1399 mV | 0.1211 | 0.1435 | 50 % or 0.005 mV | +15.5 % (+0.0188 mV) | -2.54 % (-0.00365 mV) | met |
| bulk_shift_b | tt | 0.008323 mV | -0.01383 | 0.01428 | 50 % or 0.005 mV | +160 % (+0.0222 mV) | -41.7 % (-0.00596 mV) | miss on schematic |
| bulk_shift_b | ss_cold | 0.008138 mV | -0.01722 | 0.0163 | 50 % or 0.005 mV | +147 % (+0.0254 mV) | -50.1 % (-0.00816 mV) | miss on both |
| bulk_shift_b | ff_hot | 0.1399 mV | 0.1211 | 0.1436 | 50 % or 0.005 mV | +15.5 % (+0.0188 mV) | -2.56 % (-0.00368 mV) | met |

## Misses

These figures miss their tolerance on at least one netlist.

- `prediction:current_gain_error` predicted 0.1586 % at tt against 0.1639 (schematic) and 3.02e+06 (extracted), tolerance 30 %.
- `prediction:psrr` predicted 69 dB at tt against 59.82 (schematic) and 60.16 (extracted), tolerance 6 dB; predicted 63.15 dB at ss_cold against 57.86 (schematic) and 56.06 (extracted), tolerance 6 dB; predicted 64.61 dB at ff_hot against 57.09 (schematic) and 59.62 (extracted), tolerance 6 dB.
- `prediction:offset_low` predicted -12.28 mV at tt against -10.55 (schematic) and -530.3 (extracted), tolerance 35 %.
- `prediction:offset_high` predicted 12.55 mV at tt against 9.617 (schematic) and 476.2 (extracted), tolerance 35 %.
- `prediction:bulk_shift_a` predicted 0.008348 mV at tt against -0.01379 (schematic) and 0.01434 (extracted), tolerance 50 % or 0.005 mV; predicted 0.008169 mV at ss_cold against -0.01717 (schematic) and 0.01638 (extracted), tolerance 50 % or 0.005 mV.
- `prediction:bulk_shift_b` predicted 0.008323 mV at tt against -0.01383 (schematic) and 0.01428 (extracted), tolerance 50 % or 0.005 mV; predicted 0.008138 mV at ss_cold against -0.01722 (schematic) and 0.0163 (extracted), tolerance 50 % or 0.005 mV.

## Error per figure

The table gives the median and the worst absolute relative error of each figure over its corners and both netlists.

| figure | median | worst | worst at |
|---|---|---|---|
| supply_current | 0.111 % | 0.272 % | ss_cold, extracted |
| supply_current_top | 0.0995 % | 0.264 % | ff_hot code=31, extracted |
| voltage_gain_error | 0.649 % | 2.59 % | ff_hot, extracted |
| current_gain_error | 13.5 % | 100 % | tt, extracted |
| follower_bandwidth | 2.46 % | 5.96 % | ff_hot, extracted |
| follower_peaking | 0 % | 0 % | tt, schematic |
| psrr | 12.9 % | 15.3 % | tt, schematic |
| offset_low | 16 % | 97.7 % | tt, extracted |
| offset_high | 29.9 % | 97.4 % | tt, extracted |
| saturation_margin | 0.286 % | 1.09 % | ss_cold, extracted |
| bulk_shift_a | 45.9 % | 161 % | tt, schematic |
| bulk_shift_b | 45.9 % | 160 % | tt, schematic |
