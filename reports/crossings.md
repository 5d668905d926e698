# Crossing study

The conveyor's benches were run on the extracted netlist at the 10 crossings of design/ddcc.toml by `PYTHONPATH=. python3 benches/study/crossings.py --jobs 4` at commit 5e5f5e6 with local changes. This report was generated from those runs by benches/study/crossings.py and is not edited by hand. The runs took 31 minutes.

## 1 Rows

Each cell gives the worst figure over the row's codes and, in parentheses, its margin in the row's unit, positive where the row is met. The psrr bench ran on the extracted netlist only at the crossings of least margin on the schematic (section 2).

| row | limit | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_vdd | ss_cold_high_vdd | ff_hot_low_vdd | ff_hot_high_vdd | ss_cold_rc_low | ff_hot_rc_high | not run because |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| supply_current | at most 100 nA | 84.413 (+15.6) | 83.876 (+16.1) | 86.919 (+13.1) | 84.248 (+15.8) | 86.269 (+13.7) | 86.245 (+13.8) | 83.2 (+16.8) | 83.504 (+16.5) | 86.287 (+13.7) | 83.341 (+16.7) |  |
| voltage_gain_error | at most 2 % | 1.035 (+0.965) | 1.296 (+0.704) | 1.192 (+0.808) | 1.227 (+0.773) | 1.169 (+0.831) | 0.898 (+1.1) | 1.578 (+0.422) | 1.461 (+0.539) | 1.319 (+0.681) | 1.138 (+0.862) |  |
| current_gain_error | at most 3 % | 0.18503 (+2.81) | 0.051588 (+2.95) | 0.1077 (+2.89) | 0.094703 (+2.91) | 0.11351 (+2.89) | 0.26764 (+2.73) | 0.094378 (+2.91) | 0.032168 (+2.97) | 0.050703 (+2.95) | 0.12702 (+2.87) |  |
| follower_bandwidth | at least 1000 Hz | 1553.7 (+554) | 1382.5 (+382) | 1498.2 (+498) | 1260.4 (+260) | 1372.2 (+372) | 1469 (+469) | 1381.4 (+381) | 1439.4 (+439) | 1699.8 (+700) | 1193.8 (+194) |  |
| follower_peaking | at most 1.5 dB | 0 (+1.5) | 0 (+1.5) | 0 (+1.5) | 0 (+1.5) | 0 (+1.5) | 0 (+1.5) | 0 (+1.5) | 0 (+1.5) | 0 (+1.5) | 0 (+1.5) |  |
| psrr | at least 40 dB | 43.809 (+3.81) | not run | not run | not run | 47.963 (+7.96) | not run | not run | not run | not run | not run | run only at the crossings of least margin on the schematic, sf_cold and ss_cold_low_vdd |
| offset | -15 to 15 mV | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | needs 40 mismatch samples, which the sign-off runs at its own corners |
| supply_current_top (stretch) | at most 100 nA | 99.067 (+0.933) | 99.972 (+0.0283) | 102.31 (-2.31), miss | 99.074 (+0.926) | 101.8 (-1.8), miss | 102.1 (-2.1), miss | 98.792 (+1.21) | 99.058 (+0.942) | 102.13 (-2.13), miss | 98.915 (+1.08) |  |
| thd (stretch) | at most 1 % | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | the configuration has no thd bench yet |
| noise (stretch) | at most 100 uVrms | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | the configuration has no noise bench yet |
| input_range (stretch) | at least 400 mV | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | the configuration has no icmr bench yet |
| dac_dnl (stretch) | at most 0.5 LSB | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | the configuration has no dac bench yet |
| area (stretch) | at most 10000 um2 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | a figure of the layout, which no crossing changes |
| follower_peaking_codes | at most 1.5 dB | 0.21149 (+1.29) | 0.43272 (+1.07) | 0.15437 (+1.35) | 0.12878 (+1.37) | 0.061982 (+1.44) | 0.22564 (+1.27) | 0.33269 (+1.17) | 0.44382 (+1.06) | 0.36961 (+1.13) | 0.16993 (+1.33) |  |
| bias_tracking | at least 90 % | 90.797 (+0.797) | 102.98 (+13) | 98.115 (+8.11) | 70.41 (-19.6), miss | 99.189 (+9.19) | 101.44 (+11.4) | 98.126 (+8.13) | 96.689 (+6.69) | 101.56 (+11.6) | 97.521 (+7.52) |  |
| supply_with_reference | at most 100 nA | 92.413 (+7.59) | 91.876 (+8.12) | 94.919 (+5.08) | 92.248 (+7.75) | 94.269 (+5.73) | 94.245 (+5.75) | 91.2 (+8.8) | 91.504 (+8.5) | 94.287 (+5.71) | 91.341 (+8.66) |  |
| saturation_margin | at least 0 mV | 48.386 (+48.4) | 50.346 (+50.3) | 61.514 (+61.5) | 101.16 (+101) | 43.929 (+43.9) | 93.689 (+93.7) | 57.129 (+57.1) | 57.439 (+57.4) | 68.803 (+68.8) | 57.258 (+57.3) |  |
| z_compliance | at most 3 % | 2.1917 (+0.808) | 1.9358 (+1.06) | 2.1962 (+0.804) | 1.8939 (+1.11) | 2.1903 (+0.81) | 2.275 (+0.725) | 2.0793 (+0.921) | 2.0182 (+0.982) | 2.2518 (+0.748) | 1.8623 (+1.14) |  |
| x_drive | at most 3 % | 0.30852 (+2.69) | 0.47474 (+2.53) | 0.22168 (+2.78) | 0.29841 (+2.7) | 0.20954 (+2.79) | 0.3636 (+2.64) | 0.7147 (+2.29) | 0.61843 (+2.38) | 0.2776 (+2.72) | 0.32158 (+2.68) |  |
| z_current_at_zero_x (stretch) | at most 0.3 nA | 3.7421 (-3.44), miss | 3.6941 (-3.39), miss | 3.7497 (-3.45), miss | 3.6975 (-3.4), miss | 3.3077 (-3.01), miss | 3.3009 (-3), miss | 4.2947 (-3.99), miss | 4.2977 (-4), miss | 4.3498 (-4.05), miss | 3.2479 (-2.95), miss |  |
| y_input_current (stretch) | at most 0.3 nA | 3.3745 (-3.07), miss | 3.3719 (-3.07), miss | 3.3768 (-3.08), miss | 3.3836 (-3.08), miss | 2.9352 (-2.64), miss | 2.9377 (-2.64), miss | 3.9577 (-3.66), miss | 3.9753 (-3.68), miss | 3.9665 (-3.67), miss | 2.939 (-2.64), miss |  |

## 2 PSRR on the schematic

The psrr bench was run on the schematic at every crossing to pick the crossings of least margin, sf_cold and ss_cold_low_vdd.

| crossing | row | figure | margin |
|---|---|---|---|
| sf_cold | psrr | 44.61 dB | +4.61 |
| ss_cold_low_vdd | psrr | 48.72 dB | +8.72 |
| fs_hot | psrr | 51.23 dB | +11.2 |
| ff_hot_low_vdd | psrr | 56.95 dB | +17 |
| sf_hot | psrr | 57.2 dB | +17.2 |
| ff_hot_high_vdd | psrr | 57.24 dB | +17.2 |
| ff_hot_rc_high | psrr | 57.55 dB | +17.6 |
| ss_cold_rc_low | psrr | 58.22 dB | +18.2 |
| fs_cold | psrr | 59.5 dB | +19.5 |
| ss_cold_high_vdd | psrr | 59.89 dB | +19.9 |

## 3 Loop devices

The least VDS of each loop device over codes 1, 16 and 31, in UT, with its code.

| crossing | MAF_VDS | MA3_VDS | MBF_VDS | MAE_VDS | MBE_VDS |
|---|---|---|---|---|---|
| sf_cold | 19 (code 1) | 0.433 (code 31) | 15.2 (code 1) | 12.8 (code 31) | 14.1 (code 1) |
| sf_hot | 9.6 (code 1) | 5.39 (code 31) | 7.8 (code 1) | 6.67 (code 31) | 6.93 (code 1) |
| fs_cold | 7.18 (code 1) | 12.2 (code 31) | 6.4 (code 1) | 4.81 (code 31) | 4.92 (code 1) |
| fs_hot | 0.425 (code 1) | 14.8 (code 31) | 0.741 (code 16) | 0.37 (code 31) | 0.652 (code 16) |
| ss_cold_low_vdd | 17.1 (code 1) | 1.22 (code 31) | 13.6 (code 1) | 11.7 (code 31) | 12.4 (code 1) |
| ss_cold_high_vdd | 16.3 (code 1) | 4.06 (code 31) | 13.5 (code 1) | 12 (code 31) | 12.4 (code 1) |
| ff_hot_low_vdd | 2.53 (code 1) | 11.6 (code 31) | 2.24 (code 16) | 1.32 (code 31) | 1.41 (code 16) |
| ff_hot_high_vdd | 1.98 (code 1) | 13.8 (code 31) | 2.23 (code 1) | 1.35 (code 31) | 1.44 (code 1) |
| ss_cold_rc_low | 16.7 (code 1) | 2.63 (code 31) | 13.5 (code 1) | 11.9 (code 31) | 12.4 (code 1) |
| ff_hot_rc_high | 2.25 (code 1) | 12.7 (code 31) | 2.23 (code 1) | 1.34 (code 31) | 1.43 (code 1) |

## 4 Misses

These binding and own rows miss at some crossings:

- bias_tracking (at least 90 %): missed at 1 of 10 crossings run (fs_hot), worst 70.41 % at fs_hot, margin -19.6 %

These stretch rows miss at some crossings:

- supply_current_top (at most 100 nA): missed at 4 of 10 crossings run (fs_cold, ss_cold_low_vdd, ss_cold_high_vdd, ss_cold_rc_low), worst 102.31 nA at fs_cold code=31, margin -2.31 nA
- z_current_at_zero_x (at most 0.3 nA): missed at 10 of 10 crossings run (sf_cold, sf_hot, fs_cold, fs_hot, ss_cold_low_vdd, ss_cold_high_vdd, ff_hot_low_vdd, ff_hot_high_vdd, ss_cold_rc_low, ff_hot_rc_high), worst 4.3498 nA at ss_cold_rc_low, margin -4.05 nA
- y_input_current (at most 0.3 nA): missed at 10 of 10 crossings run (sf_cold, sf_hot, fs_cold, fs_hot, ss_cold_low_vdd, ss_cold_high_vdd, ff_hot_low_vdd, ff_hot_high_vdd, ss_cold_rc_low, ff_hot_rc_high), worst 3.9753 nA at ff_hot_high_vdd, margin -3.68 nA
