# Altered specifications

The conveyor is sized on each altered specification of design/variants, and the schematic of its sizes is simulated with the variant's conditions. A case is met when sizes were written and every binding and own row holds at every corner that was run. The predicted figures come from the sizes file, the simulated ones from `signoff sim --schematic`, each at the corner of least margin.

Written by `PYTHONPATH=. python3 benches/study/altered.py --jobs 2` at commit 0335693.

## 1 Cases

The cases and their outcome are listed below.

| case | change | sizes | corners | rows on the schematic | stretch rows missed |
|---|---|---|---|---|---|
| bandwidth_2khz | follower_bandwidth at least 2000 | not written | none | miss: no sizes, mikbody size exit 3, no point meets every target | none |
| gain_error_1p5pct | voltage_gain_error at most 1.5 | not written | none | miss: no sizes, mikbody size exit 3, no point meets every target | none |
| iref_6na | iref_na 6 nA | not written | none | miss: no sizes, mikbody size exit 3, no point meets every target | none |
| load_20pf | load_pf 20 pF | written | tt, ss_cold, ff_hot | every row met (13 rows at tt, ss_cold, ff_hot) | z_current_at_zero_x, y_input_current |
| load_5pf | load_pf 5 pF | written | tt, ss_cold, ff_hot | every row met (13 rows at tt, ss_cold, ff_hot) | z_current_at_zero_x, y_input_current |
| loose_psrr_offset | psrr at least 34, offset -20 to 20 | not written | none | miss: no sizes, mikbody size exit 3, no point meets every target | none |
| offset_10mv | offset -10 to 10 | not written | none | miss: no sizes, mikbody size exit 3, no point meets every target | none |
| supply_80na | supply_current at most 80 | not written | none | miss: no sizes, mikbody size exit 3, no point meets every target | none |

## 2 Predicted against simulated

For a changed limit the table gives that row, and for a changed condition every row with a prediction. The error is the prediction less the simulated figure.

| case | row | limit | corner | predicted | simulated | error |
|---|---|---|---|---|---|---|
| load_20pf | supply_current | at most 100 nA | ss_cold | 84.77 | 84.44 | +0.328 nA (+0.389 %) |
| load_20pf | voltage_gain_error | at most 2 % | ff_hot | 1.539 | 1.545 | -0.00602 % (-0.39 %) |
| load_20pf | current_gain_error | at most 3 % | ss_cold | 0.1888 | 0.2074 | -0.0185 % (-8.92 %) |
| load_20pf | follower_bandwidth | at least 1000 Hz | ss_cold | 1639 | 1644 | -4.44 Hz (-0.27 %) |
| load_20pf | follower_peaking | at most 1.5 dB | ff_hot | 0.01913 | 0.03346 | -0.0143 dB (-42.8 %) |
| load_20pf | psrr | at least 40 dB | ss_cold | 55.35 | 57.07 | -1.72 dB (-3.01 %) |
| load_20pf | offset low | -15 to 15 mV | ss_cold | -12.3 | -9.974 | -2.32 mV (-23.3 %) |
| load_20pf | offset high | -15 to 15 mV | ss_cold | 12.7 | 8.319 | +4.38 mV (+52.6 %) |
| load_20pf | supply_current_top | at most 100 nA | ss_cold | 99.87 | 99.55 | +0.315 nA (+0.317 %) |
| load_20pf | follower_peaking_codes | at most 1.5 dB | ff_hot | 0.8752 | 0.9538 | -0.0786 dB (-8.24 %) |
| load_20pf | supply_with_reference | at most 100 nA | ss_cold | 92.77 | 92.44 | +0.328 nA (+0.355 %) |
| load_20pf | saturation_margin | at least 0 mV | ss_cold | 12.55 | 12.98 | -0.438 mV (-3.37 %) |
| load_20pf | z_compliance | at most 3 % | ss_cold | 2.231 | 2.25 | -0.019 % (-0.847 %) |
| load_20pf | y_input_current | at most 0.3 nA | ff_hot | 3.988 | 3.966 | +0.0217 nA (+0.547 %) |
| load_5pf | supply_current | at most 100 nA | ss_cold | 84.71 | 84.39 | +0.32 nA (+0.379 %) |
| load_5pf | voltage_gain_error | at most 2 % | ff_hot | 1.481 | 1.505 | -0.0235 % (-1.56 %) |
| load_5pf | current_gain_error | at most 3 % | ss_cold | 0.203 | 0.2238 | -0.0208 % (-9.32 %) |
| load_5pf | follower_bandwidth | at least 1000 Hz | ff_hot | 2147 | 2168 | -21.1 Hz (-0.971 %) |
| load_5pf | follower_peaking | at most 1.5 dB | tt | 0 | 0 | +0 dB |
| load_5pf | psrr | at least 40 dB | ss_cold | 63.07 | 52.19 | +10.9 dB (+20.8 %) |
| load_5pf | offset low | -15 to 15 mV | ss_cold | -12.69 | -10.38 | -2.31 mV (-22.3 %) |
| load_5pf | offset high | -15 to 15 mV | ss_cold | 11.95 | 7.707 | +4.24 mV (+55 %) |
| load_5pf | supply_current_top | at most 100 nA | ss_cold | 99.78 | 99.47 | +0.309 nA (+0.311 %) |
| load_5pf | follower_peaking_codes | at most 1.5 dB | tt | 0.7491 | 0.8511 | -0.102 dB (-12 %) |
| load_5pf | supply_with_reference | at most 100 nA | ss_cold | 92.71 | 92.39 | +0.32 nA (+0.346 %) |
| load_5pf | saturation_margin | at least 0 mV | ss_cold | 12.55 | 12.98 | -0.438 mV (-3.37 %) |
| load_5pf | z_compliance | at most 3 % | ss_cold | 2.199 | 2.221 | -0.0218 % (-0.98 %) |
| load_5pf | y_input_current | at most 0.3 nA | ff_hot | 3.988 | 3.969 | +0.0185 nA (+0.466 %) |
