# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges that the sign-off corners leave out, by `make crossings` (scripts/crossings.py, commit 1f082d2, 2026-12-26 01:17 UTC). The corners are defined in crossings/crossings.toml. Each table below is the sign-off command's own table for that run; a bench that failed to run is listed with its exit code.

Note, added by hand to the generated report: `make crossings` ran the first 22 of these 42 runs (nic_ac at every corner, alc at six, band and chip at ss_hot, ff_cold and ff_hot_low, wave at ss_hot and ff_cold, nic_unit at ss_hot). With the wave bench added, one bench a thread would have taken about 2.5 hours, so the script was stopped 51 minutes after its start. Four runs that it had started (nic_unit at ff_cold, wave at ff_hot_low, alc at tt_res_high_cap_low, band at tt_rc_low) ran on to their end and were copied into build/crossings by hand, and the other 16 were run side by side as `signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 0` from the same tree of 1f082d2. `python3 scripts/crossings.py --report-only` then wrote this report. The runs marked "its exit code was not kept" are those 4 and the 5 nic_unit runs, whose times were not recorded either. The times of the others that ran side by side (about 28 to 37 minutes) reflect a machine loaded about three times over.

| Corner | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| ss_hot | ss | 1.7 V | 85 C | typical |
| ff_cold | ff | 1.9 V | -40 C | typical |
| ff_hot_low | ff | 1.7 V | 85 C | typical |
| tt_rc_low | tt | 1.8 V | 27 C | low, low |
| tt_rc_high | tt | 1.8 V | 27 C | high, high |
| tt_res_low_cap_high | tt | 1.8 V | 27 C | low, high |
| tt_res_high_cap_low | tt | 1.8 V | 27 C | high, low |

## nic_unit

Blocks: vco_nic and vco_mirror.

### nic_unit at ss_hot

Ran in 1312 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Figures: step_ff_1950mhz_50mv = -107.1, c_on_ff_1950mhz_50mv = -86.32, c_off_ff_1950mhz_50mv = 20.73, g_on_ms_1950mhz_50mv = -0.5972, step_ff_1950mhz_200mv = -102, c_on_ff_1950mhz_200mv = -81.2, c_off_ff_1950mhz_200mv = 20.76, g_on_ms_1950mhz_200mv = -0.6093, step_ff_1950mhz_450mv = -68.16, c_on_ff_1950mhz_450mv = -47.37, c_off_ff_1950mhz_450mv = 20.79, g_on_ms_1950mhz_450mv = -0.6262, step_ff_1950mhz_600mv = -37.6, c_on_ff_1950mhz_600mv = -16.78, c_off_ff_1950mhz_600mv = 20.83, g_on_ms_1950mhz_600mv = -0.5442, step_ff_2450mhz_50mv = -73.41, c_on_ff_2450mhz_50mv = -53.32, c_off_ff_2450mhz_50mv = 20.08, g_on_ms_2450mhz_50mv = -2.049, step_ff_2450mhz_200mv = -55.7, c_on_ff_2450mhz_200mv = -35.59, c_off_ff_2450mhz_200mv = 20.11, g_on_ms_2450mhz_200mv = -2.022, step_ff_2450mhz_450mv = 14.51, c_on_ff_2450mhz_450mv = 34.65, c_off_ff_2450mhz_450mv = 20.13, g_on_ms_2450mhz_450mv = -1.37, step_ff_2450mhz_600mv = 36.21, c_on_ff_2450mhz_600mv = 56.38, c_off_ff_2450mhz_600mv = 20.17, g_on_ms_2450mhz_600mv = -0.8609, c_on_ff = -47.37, c_off_ff = 20.79, step_ff = -68.16, g_on_ms = -0.6262, vds_m1_v = 0.2015, vds_tail_v = 0.1786, current_ma = 6.435, tail_ma = 2.347, diode_min_ma = 0.1971, m1_min_ma = 1.95, g_on_min_ms = -1.37, c_off_max_ff = 20.83, vds_m1_min_v = 0.1567, vds_tail_min_v = 0.149, diode_lowest_ma = -0.04574, m1_lowest_ma = 1.659, switch_step_ff_1950mhz_20ns = -80.06, switch_g_on_ms_1950mhz_20ns = -0.5432, switch_step_ff_1950mhz_40ns = -54.97, switch_g_on_ms_1950mhz_40ns = -0.3976, switch_step_ff_1950mhz_62p5ns = -60.52, switch_g_on_ms_1950mhz_62p5ns = -0.4747, switch_step_ff_2450mhz_20ns = 8.198, switch_g_on_ms_2450mhz_20ns = -1.278, switch_step_ff_2450mhz_40ns = 2.139, switch_g_on_ms_2450mhz_40ns = -0.9692, switch_step_ff_2450mhz_62p5ns = 3.222, switch_g_on_ms_2450mhz_62p5ns = -1.133.

### nic_unit at ff_cold

Ran; its time was not kept; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

### nic_unit at ff_hot_low

Ran; its time was not kept; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

### nic_unit at tt_rc_low

Ran; its time was not kept; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Figures: step_ff_1950mhz_50mv = -101.3, c_on_ff_1950mhz_50mv = -80.72, c_off_ff_1950mhz_50mv = 20.57, g_on_ms_1950mhz_50mv = -0.04448, step_ff_1950mhz_200mv = -100.5, c_on_ff_1950mhz_200mv = -79.9, c_off_ff_1950mhz_200mv = 20.58, g_on_ms_1950mhz_200mv = -0.05679, step_ff_1950mhz_450mv = -95.04, c_on_ff_1950mhz_450mv = -74.43, c_off_ff_1950mhz_450mv = 20.61, g_on_ms_1950mhz_450mv = -0.119, step_ff_1950mhz_600mv = -84.48, c_on_ff_1950mhz_600mv = -63.83, c_off_ff_1950mhz_600mv = 20.65, g_on_ms_1950mhz_600mv = -0.1799, step_ff_2450mhz_50mv = -92.6, c_on_ff_2450mhz_50mv = -72.61, c_off_ff_2450mhz_50mv = 19.98, g_on_ms_2450mhz_50mv = -0.8757, step_ff_2450mhz_200mv = -90.35, c_on_ff_2450mhz_200mv = -70.35, c_off_ff_2450mhz_200mv = 20, g_on_ms_2450mhz_200mv = -0.9024, step_ff_2450mhz_450mv = -73.3, c_on_ff_2450mhz_450mv = -53.27, c_off_ff_2450mhz_450mv = 20.03, g_on_ms_2450mhz_450mv = -1.008, step_ff_2450mhz_600mv = -45.58, c_on_ff_2450mhz_600mv = -25.53, c_off_ff_2450mhz_600mv = 20.06, g_on_ms_2450mhz_600mv = -0.9932, c_on_ff = -74.43, c_off_ff = 20.61, step_ff = -95.04, g_on_ms = -0.119, vds_m1_v = 0.2972, vds_tail_v = 0.1684, current_ma = 6.921, tail_ma = 2.53, diode_min_ma = 0.4283, m1_min_ma = 2.151, g_on_min_ms = -1.008, c_off_max_ff = 20.65, vds_m1_min_v = 0.1772, vds_tail_min_v = 0.1232, diode_lowest_ma = 0.1846, m1_lowest_ma = 1.889, switch_step_ff_1950mhz_20ns = -91.68, switch_g_on_ms_1950mhz_20ns = 0.09922, switch_step_ff_1950mhz_40ns = -90.25, switch_g_on_ms_1950mhz_40ns = -0.01427, switch_step_ff_1950mhz_62p5ns = -92.73, switch_g_on_ms_1950mhz_62p5ns = -0.05579, switch_step_ff_2450mhz_20ns = -71.69, switch_g_on_ms_2450mhz_20ns = -0.6486, switch_step_ff_2450mhz_40ns = -68.52, switch_g_on_ms_2450mhz_40ns = -0.7723, switch_step_ff_2450mhz_62p5ns = -71.7, switch_g_on_ms_2450mhz_62p5ns = -0.8674.

### nic_unit at tt_rc_high

Ran; its time was not kept; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Figures: step_ff_1950mhz_50mv = -134.7, c_on_ff_1950mhz_50mv = -114.7, c_off_ff_1950mhz_50mv = 20.09, g_on_ms_1950mhz_50mv = -0.4597, step_ff_1950mhz_200mv = -133.4, c_on_ff_1950mhz_200mv = -113.3, c_off_ff_1950mhz_200mv = 20.11, g_on_ms_1950mhz_200mv = -0.4744, step_ff_1950mhz_450mv = -122.1, c_on_ff_1950mhz_450mv = -102, c_off_ff_1950mhz_450mv = 20.13, g_on_ms_1950mhz_450mv = -0.556, step_ff_1950mhz_600mv = -97.49, c_on_ff_1950mhz_600mv = -77.32, c_off_ff_1950mhz_600mv = 20.17, g_on_ms_1950mhz_600mv = -0.632, step_ff_2450mhz_50mv = -127.2, c_on_ff_2450mhz_50mv = -107.7, c_off_ff_2450mhz_50mv = 19.5, g_on_ms_2450mhz_50mv = -1.676, step_ff_2450mhz_200mv = -123.4, c_on_ff_2450mhz_200mv = -103.9, c_off_ff_2450mhz_200mv = 19.51, g_on_ms_2450mhz_200mv = -1.731, step_ff_2450mhz_450mv = -72.11, c_on_ff_2450mhz_450mv = -52.57, c_off_ff_2450mhz_450mv = 19.53, g_on_ms_2450mhz_450mv = -1.905, step_ff_2450mhz_600mv = -15.07, c_on_ff_2450mhz_600mv = 4.495, c_off_ff_2450mhz_600mv = 19.56, g_on_ms_2450mhz_600mv = -1.605, c_on_ff = -102, c_off_ff = 20.13, step_ff = -122.1, g_on_ms = -0.556, vds_m1_v = 0.2467, vds_tail_v = 0.1706, current_ma = 6.918, tail_ma = 2.544, diode_min_ma = 0.2555, m1_min_ma = 1.974, g_on_min_ms = -1.905, c_off_max_ff = 20.17, vds_m1_min_v = 0.1478, vds_tail_min_v = 0.1322, diode_lowest_ma = -0.02795, m1_lowest_ma = 1.644, switch_step_ff_1950mhz_20ns = -115.9, switch_g_on_ms_1950mhz_20ns = -0.1069, switch_step_ff_1950mhz_40ns = -104.9, switch_g_on_ms_1950mhz_40ns = -0.3906, switch_step_ff_1950mhz_62p5ns = -110.3, switch_g_on_ms_1950mhz_62p5ns = -0.4304, switch_step_ff_2450mhz_20ns = -86.65, switch_g_on_ms_2450mhz_20ns = -1.163, switch_step_ff_2450mhz_40ns = -60.72, switch_g_on_ms_2450mhz_40ns = -1.319, switch_step_ff_2450mhz_62p5ns = -67.04, switch_g_on_ms_2450mhz_62p5ns = -1.454.

### nic_unit at tt_res_low_cap_high

Ran; its time was not kept; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

### nic_unit at tt_res_high_cap_low

Ran; its time was not kept; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

## nic_ac

Blocks: vco_nic, vco_mirror and vco_pair.

### nic_ac at ss_hot

Ran in 61 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 2.36 | % | ss_hot | 2.36 | 2.36 | met |

Figures: flat_pct = 2.36.

### nic_ac at ff_cold

Ran in 57 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 9.029 | % | ff_cold | 9.029 | 9.029 | met |

Figures: flat_pct = 9.029.

### nic_ac at ff_hot_low

Ran in 52 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 15.12 | % | ff_hot_low | 15.12 | 15.12 | met |

Figures: flat_pct = 15.12.

### nic_ac at tt_rc_low

Ran in 51 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 8.129 | % | tt_rc_low | 8.129 | 8.129 | met |

Figures: flat_pct = 8.129.

### nic_ac at tt_rc_high

Ran in 46 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 5.453 | % | tt_rc_high | 5.453 | 5.453 | met |

Figures: flat_pct = 5.453.

### nic_ac at tt_res_low_cap_high

Ran in 43 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 1.419 | % | tt_res_low_cap_high | 1.419 | 1.419 | met |

Figures: flat_pct = 1.419.

### nic_ac at tt_res_high_cap_low

Ran in 48 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 4.148 | % | tt_res_high_cap_low | 4.148 | 4.148 | met |

Figures: flat_pct = 4.148.

## alc

Blocks: vco_alc, vco_pair and vco_tank in the whole circuit.

### alc at ss_hot

Ran in 336 s; `signoff sim` exit code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code, within one reference cycle | at most 62.5 | 34.1 | ns | ss_hot | 34.1 | 34.1 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code | at most 15 | 0.5344 | % | ss_hot | 0.5344 | 0.5344 | met on the schematic |
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.76 | ns | ss_hot | 99.76 | 99.76 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 132.1 | % | ss_hot | 132.1 | 132.1 | missed on the schematic |

Figures: swing_code0_mv = 416, swing_code7_mv = 757.8, overshoot_code_pct = 132.1, settle_code_ns = 99.76, swing_tune_low_mv = 416, swing_tune_high_mv = 414, overshoot_tune_pct = 0.5344, settle_tune_ns = 34.1.

### alc at ff_cold

Ran in 358 s; `signoff sim` exit code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code, within one reference cycle | at most 62.5 | 28.31 | ns | ff_cold | 28.31 | 28.31 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code | at most 15 | 0.4891 | % | ff_cold | 0.4891 | 0.4891 | met on the schematic |
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.62 | ns | ff_cold | 99.62 | 99.62 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 164.7 | % | ff_cold | 164.7 | 164.7 | missed on the schematic |

Figures: swing_code0_mv = 479.2, swing_code7_mv = 1001, overshoot_code_pct = 164.7, settle_code_ns = 99.62, swing_tune_low_mv = 479.2, swing_tune_high_mv = 476.7, overshoot_tune_pct = 0.4891, settle_tune_ns = 28.31.

### alc at ff_hot_low

Ran in 276 s; `signoff sim` exit code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code, within one reference cycle | at most 62.5 | 26.01 | ns | ff_hot_low | 26.01 | 26.01 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code | at most 15 | 0.3442 | % | ff_hot_low | 0.3442 | 0.3442 | met on the schematic |
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.77 | ns | ff_hot_low | 99.77 | 99.77 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 134.6 | % | ff_hot_low | 134.6 | 134.6 | missed on the schematic |

Figures: swing_code0_mv = 424.9, swing_code7_mv = 859.4, overshoot_code_pct = 134.6, settle_code_ns = 99.77, swing_tune_low_mv = 424.9, swing_tune_high_mv = 423.5, overshoot_tune_pct = 0.3442, settle_tune_ns = 26.01.

### alc at tt_rc_low

Ran in 293 s; `signoff sim` exit code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code, within one reference cycle | at most 62.5 | 25.58 | ns | tt_rc_low | 25.58 | 25.58 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code | at most 15 | 0.4893 | % | tt_rc_low | 0.4893 | 0.4893 | met on the schematic |
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.69 | ns | tt_rc_low | 99.69 | 99.69 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 126.4 | % | tt_rc_low | 126.4 | 126.4 | missed on the schematic |

Figures: swing_code0_mv = 454.4, swing_code7_mv = 898.8, overshoot_code_pct = 126.4, settle_code_ns = 99.69, swing_tune_low_mv = 454.4, swing_tune_high_mv = 452.3, overshoot_tune_pct = 0.4893, settle_tune_ns = 25.58.

### alc at tt_rc_high

Ran in 277 s; `signoff sim` exit code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code, within one reference cycle | at most 62.5 | 29.09 | ns | tt_rc_high | 29.09 | 29.09 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code | at most 15 | 0.5185 | % | tt_rc_high | 0.5185 | 0.5185 | met on the schematic |
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.61 | ns | tt_rc_high | 99.61 | 99.61 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 153.2 | % | tt_rc_high | 153.2 | 153.2 | missed on the schematic |

Figures: swing_code0_mv = 448.5, swing_code7_mv = 940.9, overshoot_code_pct = 153.2, settle_code_ns = 99.61, swing_tune_low_mv = 448.5, swing_tune_high_mv = 446.4, overshoot_tune_pct = 0.5185, settle_tune_ns = 29.09.

### alc at tt_res_low_cap_high

Ran in 327 s; `signoff sim` exit code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code, within one reference cycle | at most 62.5 | 30.13 | ns | tt_res_low_cap_high | 30.13 | 30.13 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code | at most 15 | 0.5348 | % | tt_res_low_cap_high | 0.5348 | 0.5348 | met on the schematic |
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.69 | ns | tt_res_low_cap_high | 99.69 | 99.69 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 137.2 | % | tt_res_low_cap_high | 137.2 | 137.2 | missed on the schematic |

Figures: swing_code0_mv = 448.8, swing_code7_mv = 933.4, overshoot_code_pct = 137.2, settle_code_ns = 99.69, swing_tune_low_mv = 448.8, swing_tune_high_mv = 446.5, overshoot_tune_pct = 0.5348, settle_tune_ns = 30.13.

### alc at tt_res_high_cap_low

Ran; its time was not kept; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code, within one reference cycle | at most 62.5 | 24.9 | ns | tt_res_high_cap_low | 24.9 | 24.9 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at the calibrated code | at most 15 | 0.4371 | % | tt_res_high_cap_low | 0.4371 | 0.4371 | met on the schematic |
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.79 | ns | tt_res_high_cap_low | 99.79 | 99.79 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 143.3 | % | tt_res_high_cap_low | 143.3 | 143.3 | missed on the schematic |

Figures: swing_code0_mv = 454, swing_code7_mv = 926, overshoot_code_pct = 143.3, settle_code_ns = 99.79, swing_tune_low_mv = 454, swing_tune_high_mv = 452.2, overshoot_tune_pct = 0.4371, settle_tune_ns = 24.9.

## band

Blocks: vco_tank, vco_pair and the NIC code steps.

### band at ss_hot

Ran in 607 s; `signoff sim` exit code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 2.0377 | GHz | ss_hot | 2.0377 | 2.0377 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.4233 | GHz | ss_hot | 1.4233 | 1.4233 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.4316 |  | ss_hot | 1.4316 | 1.4316 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 29.779 | MHz | ss_hot | 29.779 | 29.779 | missed on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 29.779 | MHz | ss_hot | 29.779 | 29.779 | met on the schematic |

Figures: fmax_ghz = 2.0377, fmin_ghz = 1.4233, ratio = 1.4316, step_min_mhz = 29.779, step_max_mhz = 29.779, rising = 0.

### band at ff_cold

Ran in 554 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 2.0342 | GHz | ff_cold | 2.0342 | 2.0342 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.4255 | GHz | ff_cold | 1.4255 | 1.4255 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.427 |  | ff_cold | 1.427 | 1.427 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 57.629 | MHz | ff_cold | 57.629 | 57.629 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 57.629 | MHz | ff_cold | 57.629 | 57.629 | met on the schematic |

Figures: fmax_ghz = 2.0342, fmin_ghz = 1.4255, ratio = 1.427, step_min_mhz = 57.629, step_max_mhz = 57.629, rising = 0.

### band at ff_hot_low

Ran in 495 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 2.0247 | GHz | ff_hot_low | 2.0247 | 2.0247 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.4238 | GHz | ff_hot_low | 1.4238 | 1.4238 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.422 |  | ff_hot_low | 1.422 | 1.422 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 40.208 | MHz | ff_hot_low | 40.208 | 40.208 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 40.208 | MHz | ff_hot_low | 40.208 | 40.208 | met on the schematic |

Figures: fmax_ghz = 2.0247, fmin_ghz = 1.4238, ratio = 1.422, step_min_mhz = 40.208, step_max_mhz = 40.208, rising = 0.

### band at tt_rc_low

Ran; its time was not kept; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 2.0479 | GHz | tt_rc_low | 2.0479 | 2.0479 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.4536 | GHz | tt_rc_low | 1.4536 | 1.4536 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.4089 |  | tt_rc_low | 1.4089 | 1.4089 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 50.371 | MHz | tt_rc_low | 50.371 | 50.371 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 50.371 | MHz | tt_rc_low | 50.371 | 50.371 | met on the schematic |

Figures: fmax_ghz = 2.0479, fmin_ghz = 1.4536, ratio = 1.4089, step_min_mhz = 50.371, step_max_mhz = 50.371, rising = 0.

### band at tt_rc_high

Ran in 2192 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 2.0247 | GHz | tt_rc_high | 2.0247 | 2.0247 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.3977 | GHz | tt_rc_high | 1.3977 | 1.3977 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.4486 |  | tt_rc_high | 1.4486 | 1.4486 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 56.544 | MHz | tt_rc_high | 56.544 | 56.544 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 56.544 | MHz | tt_rc_high | 56.544 | 56.544 | met on the schematic |

Figures: fmax_ghz = 2.0247, fmin_ghz = 1.3977, ratio = 1.4486, step_min_mhz = 56.544, step_max_mhz = 56.544, rising = 0.

### band at tt_res_low_cap_high

Ran in 2163 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 2.0209 | GHz | tt_res_low_cap_high | 2.0209 | 2.0209 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.3966 | GHz | tt_res_low_cap_high | 1.3966 | 1.3966 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.447 |  | tt_res_low_cap_high | 1.447 | 1.447 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 57.521 | MHz | tt_res_low_cap_high | 57.521 | 57.521 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 57.521 | MHz | tt_res_low_cap_high | 57.521 | 57.521 | met on the schematic |

Figures: fmax_ghz = 2.0209, fmin_ghz = 1.3966, ratio = 1.447, step_min_mhz = 57.521, step_max_mhz = 57.521, rising = 0.

### band at tt_res_high_cap_low

Ran in 2190 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 2.052 | GHz | tt_res_high_cap_low | 2.052 | 2.052 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.4548 | GHz | tt_res_high_cap_low | 1.4548 | 1.4548 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.4105 |  | tt_res_high_cap_low | 1.4105 | 1.4105 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 50.697 | MHz | tt_res_high_cap_low | 50.697 | 50.697 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 50.697 | MHz | tt_res_high_cap_low | 50.697 | 50.697 | met on the schematic |

Figures: fmax_ghz = 2.052, fmin_ghz = 1.4548, ratio = 1.4105, step_min_mhz = 50.697, step_max_mhz = 50.697, rising = 0.

## chip

Blocks: vco_buf, div2_cml, div8_tspc and vco_cal.

### chip at ss_hot

Ran in 747 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | ss_hot | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.64 | counts | ss_hot | 0.64 | 0.64 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.640.

### chip at ff_cold

Ran in 657 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | ff_cold | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.176 | counts | ff_cold | 0.176 | 0.176 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.176.

### chip at ff_hot_low

Ran in 1617 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | ff_hot_low | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.677 | counts | ff_hot_low | 0.677 | 0.677 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.677.

### chip at tt_rc_low

Ran in 1756 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | tt_rc_low | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.167 | counts | tt_rc_low | 0.167 | 0.167 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.167.

### chip at tt_rc_high

Ran in 1720 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | tt_rc_high | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.051 | counts | tt_rc_high | 0.051 | 0.051 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.051.

### chip at tt_res_low_cap_high

Ran in 1674 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | tt_res_low_cap_high | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.258 | counts | tt_res_low_cap_high | 0.258 | 0.258 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.258.

### chip at tt_res_high_cap_low

Ran in 1736 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | tt_res_high_cap_low | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.552 | counts | tt_res_high_cap_low | 0.552 | 0.552 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.552.

## wave

Blocks: vco_pair and vco_alc: swing, hd3 and start-up from enable.

### wave at ss_hot

Ran in 751 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential peak swing, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at least 400 | 415 | mV | ss_hot | 415 | 415 | met on the schematic |
| Third harmonic, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at most -20 | -40.92 | dBc | ss_hot | -40.92 | -40.92 | met on the schematic |
| Time from enable to 90% of the final swing | at most 50 | 34.02 | ns | ss_hot | 34.02 | 34.02 | met on the schematic |

Figures: swing_mv = 415, hd3_dbc = -40.92, t90_ns = 34.02, varactor_oxide_v = 1.884, m1_vds_v = 0.2002, tail_vds_v = 0.1995.

### wave at ff_cold

Ran in 679 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential peak swing, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at least 400 | 478.1 | mV | ff_cold | 478.1 | 478.1 | met on the schematic |
| Third harmonic, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at most -20 | -38.45 | dBc | ff_cold | -38.45 | -38.45 | met on the schematic |
| Time from enable to 90% of the final swing | at most 50 | 28.06 | ns | ff_cold | 28.06 | 28.06 | met on the schematic |

Figures: swing_mv = 478.1, hd3_dbc = -38.45, t90_ns = 28.06, varactor_oxide_v = 2.11, m1_vds_v = 0.3522, tail_vds_v = 0.1723.

### wave at ff_hot_low

Ran; its time was not kept; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential peak swing, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at least 400 | 424.1 | mV | ff_hot_low | 424.1 | 424.1 | met on the schematic |
| Third harmonic, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at most -20 | -41.28 | dBc | ff_hot_low | -41.28 | -41.28 | met on the schematic |
| Time from enable to 90% of the final swing | at most 50 | 29.06 | ns | ff_hot_low | 29.06 | 29.06 | met on the schematic |

Figures: swing_mv = 424.1, hd3_dbc = -41.28, t90_ns = 29.06, varactor_oxide_v = 1.886, m1_vds_v = 0.3001, tail_vds_v = 0.1491.

### wave at tt_rc_low

Ran in 1938 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential peak swing, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at least 400 | 453.4 | mV | tt_rc_low | 453.4 | 453.4 | met on the schematic |
| Third harmonic, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at most -20 | -39.96 | dBc | tt_rc_low | -39.96 | -39.96 | met on the schematic |
| Time from enable to 90% of the final swing | at most 50 | 37.84 | ns | tt_rc_low | 37.84 | 37.84 | met on the schematic |

Figures: swing_mv = 453.4, hd3_dbc = -39.96, t90_ns = 37.84, varactor_oxide_v = 1.995, m1_vds_v = 0.2613, tail_vds_v = 0.1707.

### wave at tt_rc_high

Ran in 2001 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential peak swing, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at least 400 | 447.4 | mV | tt_rc_high | 447.4 | 447.4 | met on the schematic |
| Third harmonic, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at most -20 | -39.88 | dBc | tt_rc_high | -39.88 | -39.88 | met on the schematic |
| Time from enable to 90% of the final swing | at most 50 | 27.84 | ns | tt_rc_high | 27.84 | 27.84 | met on the schematic |

Figures: swing_mv = 447.4, hd3_dbc = -39.88, t90_ns = 27.84, varactor_oxide_v = 2, m1_vds_v = 0.2029, tail_vds_v = 0.2022.

### wave at tt_res_low_cap_high

Ran in 1991 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential peak swing, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at least 400 | 447.6 | mV | tt_res_low_cap_high | 447.6 | 447.6 | met on the schematic |
| Third harmonic, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at most -20 | -39.97 | dBc | tt_res_low_cap_high | -39.97 | -39.97 | met on the schematic |
| Time from enable to 90% of the final swing | at most 50 | 26.44 | ns | tt_res_low_cap_high | 26.44 | 26.44 | met on the schematic |

Figures: swing_mv = 447.6, hd3_dbc = -39.97, t90_ns = 26.44, varactor_oxide_v = 2, m1_vds_v = 0.2418, tail_vds_v = 0.1751.

### wave at tt_res_high_cap_low

Ran in 2002 s; `signoff sim` exit code 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential peak swing, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at least 400 | 453.2 | mV | tt_res_high_cap_low | 453.2 | 453.2 | met on the schematic |
| Third harmonic, calibrated code and code + 1, Vtune 0.2 and 1.6 V | at most -20 | -39.93 | dBc | tt_res_high_cap_low | -39.93 | -39.93 | met on the schematic |
| Time from enable to 90% of the final swing | at most 50 | 37.81 | ns | tt_res_high_cap_low | 37.81 | 37.81 | met on the schematic |

Figures: swing_mv = 453.2, hd3_dbc = -39.93, t90_ns = 37.81, varactor_oxide_v = 1.995, m1_vds_v = 0.2203, tail_vds_v = 0.194.

