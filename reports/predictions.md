# Predictions against ngspice

This report compares 12 figures predicted by mikbody predict for `design/ddcc.sizes.toml` with ngspice on the schematic and on the extracted netlist.

Each row gives one figure at one corner and the error of the prediction against each netlist. An error is the prediction less the ngspice value, as a percentage of that value where the tolerance is relative.

| figure | corner | predicted | schematic | extracted | tolerance | error against schematic | error against extracted | status |
|---|---|---|---|---|---|---|---|---|
| supply_current | tt | 85.4 nA | 85.44 | 85.73 | 5 % | -0.041 % | -0.38 % | met |
| supply_current | ss_cold | 86.25 nA | 86.2 | 86.29 | 5 % | +0.0537 % | -0.0472 % | met |
| supply_current | ff_hot | 82.87 nA | 82.76 | 83.34 | 5 % | +0.135 % | -0.569 % | met |
| supply_current_top | tt code=31 | 101.1 nA | 101.2 | 101.4 | 5 % | -0.0332 % | -0.32 % | met |
| supply_current_top | ss_cold code=31 | 102 nA | 102 | 102.1 | 5 % | +0.0307 % | -0.119 % | met |
| supply_current_top | ff_hot code=31 | 98.51 nA | 98.39 | 98.92 | 5 % | +0.125 % | -0.407 % | met |
| voltage_gain_error | tt | 1.087 % | 1.089 | 1.092 | 30 % | -0.171 % | -0.445 % | met |
| voltage_gain_error | ss_cold | 1.002 % | 0.995 | 0.999 | 30 % | +0.671 % | +0.268 % | met |
| voltage_gain_error | ff_hot | 1.483 % | 1.512 | 1.511 | 30 % | -1.89 % | -1.82 % | met |
| current_gain_error | tt | 0.1586 % | 0.1639 | 0.125 | 30 % | -3.23 % | +26.8 % | met |
| current_gain_error | ss_cold | 0.1958 % | 0.2088 | 0.2106 | 30 % | -6.22 % | -7.04 % | met |
| current_gain_error | ff_hot | 0.04448 % | 0.05542 | 0.05852 | 30 % | -19.7 % | -24 % | met |
| follower_bandwidth | tt | 1541 Hz | 1549 | 1474 | 25 % | -0.535 % | +4.54 % | met |
| follower_bandwidth | ss_cold | 1483 Hz | 1495 | 1423 | 25 % | -0.767 % | +4.23 % | met |
| follower_bandwidth | ff_hot | 1494 Hz | 1486 | 1411 | 25 % | +0.515 % | +5.85 % | met |
| follower_peaking | tt | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| follower_peaking | ss_cold | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| follower_peaking | ff_hot | 0 dB | 0 | 0 | 0.5 dB | +0 dB | +0 dB | met |
| psrr | tt | 69 dB | 59.82 | 61.31 | 6 dB | +9.17 dB | +7.69 dB | miss on both |
| psrr | ss_cold | 63.15 dB | 57.86 | 56.78 | 6 dB | +5.29 dB | +6.37 dB | miss on extracted |
| psrr | ff_hot | 64.61 dB | 57.09 | 60.38 | 6 dB | +7.52 dB | +4.23 dB | miss on schematic |
| offset_low | tt | -12.28 mV | -10.55 | -11.5 | 35 % | -16.4 % | -6.72 % | met |
| offset_low | ss_cold | -12.22 mV | -10.48 | -11.44 | 35 % | -16.5 % | -6.77 % | met |
| offset_low | ff_hot | -12.39 mV | -10.72 | -11.64 | 35 % | -15.6 % | -6.49 % | met |
| offset_high | tt | 12.55 mV | 9.617 | 10.11 | 35 % | +30.5 % | +24.2 % | met |
| offset_high | ss_cold | 12.67 mV | 9.641 | 10.17 | 35 % | +31.4 % | +24.6 % | met |
| offset_high | ff_hot | 12.37 mV | 9.578 | 9.981 | 35 % | +29.2 % | +24 % | met |
| saturation_margin | tt | 112.4 mV | 112.4 | 111.7 | 10 mV | +0.053 mV | +0.781 mV | met |
| saturation_margin | ss_cold | 70.15 mV | 69.91 | 68.8 | 10 mV | +0.249 mV | +1.35 mV | met |
| saturation_margin | ff_hot | 78.19 mV | 78.23 | 78.09 | 10 mV | -0.0367 mV | +0.104 mV | met |
| bulk_shift_a | tt | 0.008348 mV | -0.01379 | -0.02436 | 50 % or 0.005 mV | +161 % (+0.0221 mV) | +134 % (+0.0327 mV) | miss on both |
| bulk_shift_a | ss_cold | 0.008169 mV | -0.01717 | -0.02813 | 50 % or 0.005 mV | +148 % (+0.0253 mV) | +129 % (+0.0363 mV) | miss on both |
| bulk_shift_a | ff_hot | 0.1399 mV | 0.1211 | 0.1108 | 50 % or 0.005 mV | +15.5 % (+0.0188 mV) | +26.3 % (+0.0291 mV) | met |
| bulk_shift_b | tt | 0.008323 mV | -0.01383 | -0.02443 | 50 % or 0.005 mV | +160 % (+0.0222 mV) | +134 % (+0.0328 mV) | miss on both |
| bulk_shift_b | ss_cold | 0.008138 mV | -0.01722 | -0.02823 | 50 % or 0.005 mV | +147 % (+0.0254 mV) | +129 % (+0.0364 mV) | miss on both |
| bulk_shift_b | ff_hot | 0.1399 mV | 0.1211 | 0.1107 | 50 % or 0.005 mV | +15.5 % (+0.0188 mV) | +26.4 % (+0.0292 mV) | met |

## Misses

These figures miss their tolerance on at least one netlist.

- `prediction:psrr` predicted 69 dB at tt against 59.82 (schematic) and 61.31 (extracted), tolerance 6 dB; predicted 63.15 dB at ss_cold against 57.86 (schematic) and 56.78 (extracted), tolerance 6 dB; predicted 64.61 dB at ff_hot against 57.09 (schematic) and 60.38 (extracted), tolerance 6 dB.
- `prediction:bulk_shift_a` predicted 0.008348 mV at tt against -0.01379 (schematic) and -0.02436 (extracted), tolerance 50 % or 0.005 mV; predicted 0.008169 mV at ss_cold against -0.01717 (schematic) and -0.02813 (extracted), tolerance 50 % or 0.005 mV.
- `prediction:bulk_shift_b` predicted 0.008323 mV at tt against -0.01383 (schematic) and -0.02443 (extracted), tolerance 50 % or 0.005 mV; predicted 0.008138 mV at ss_cold against -0.01722 (schematic) and -0.02823 (extracted), tolerance 50 % or 0.005 mV.

## Error per figure

The table gives the median and the worst absolute relative error of each figure over its corners and both netlists.

| figure | median | worst | worst at |
|---|---|---|---|
| supply_current | 0.0941 % | 0.569 % | ff_hot, extracted |
| supply_current_top | 0.122 % | 0.407 % | ff_hot code=31, extracted |
| voltage_gain_error | 0.558 % | 1.89 % | ff_hot, schematic |
| current_gain_error | 13.4 % | 26.8 % | tt, extracted |
| follower_bandwidth | 2.5 % | 5.85 % | ff_hot, extracted |
| follower_peaking | 0 % | 0 % | tt, schematic |
| psrr | 11.9 % | 15.3 % | tt, schematic |
| offset_low | 11.2 % | 16.5 % | ss_cold, schematic |
| offset_high | 26.9 % | 31.4 % | ss_cold, schematic |
| saturation_margin | 0.245 % | 1.97 % | ss_cold, extracted |
| bulk_shift_a | 132 % | 161 % | tt, schematic |
| bulk_shift_b | 131 % | 160 % | tt, schematic |
