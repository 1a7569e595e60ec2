# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges that the sign-off corners leave out, by `make crossings` (scripts/crossings.py, commit e3ff459, 2026-12-25 10:53 UTC). The corners are defined in crossings/crossings.toml. Each table below is the sign-off command's own table for that run; a bench that failed to run is listed with its exit code.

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

Ran in 131 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Figures: step_ff_1950mhz_50mv = -138.7, c_on_ff_1950mhz_50mv = -121.9, c_off_ff_1950mhz_50mv = 16.73, g_on_ms_1950mhz_50mv = -0.7457, step_ff_1950mhz_200mv = -131.2, c_on_ff_1950mhz_200mv = -114.5, c_off_ff_1950mhz_200mv = 16.76, g_on_ms_1950mhz_200mv = -0.7691, step_ff_1950mhz_450mv = -83.4, c_on_ff_1950mhz_450mv = -66.59, c_off_ff_1950mhz_450mv = 16.81, g_on_ms_1950mhz_450mv = -0.7972, step_ff_1950mhz_600mv = -47.51, c_on_ff_1950mhz_600mv = -30.65, c_off_ff_1950mhz_600mv = 16.86, g_on_ms_1950mhz_600mv = -0.7027, step_ff_2450mhz_50mv = -112.2, c_on_ff_2450mhz_50mv = -96.03, c_off_ff_2450mhz_50mv = 16.21, g_on_ms_2450mhz_50mv = -2.223, step_ff_2450mhz_200mv = -91.39, c_on_ff_2450mhz_200mv = -75.15, c_off_ff_2450mhz_200mv = 16.23, g_on_ms_2450mhz_200mv = -2.2, step_ff_2450mhz_450mv = -11.96, c_on_ff_2450mhz_450mv = 4.315, c_off_ff_2450mhz_450mv = 16.28, g_on_ms_2450mhz_450mv = -1.657, step_ff_2450mhz_600mv = 18.25, c_on_ff_2450mhz_600mv = 34.57, c_off_ff_2450mhz_600mv = 16.32, g_on_ms_2450mhz_600mv = -1.209, c_on_ff = -66.59, c_off_ff = 16.81, step_ff = -83.4, g_on_ms = -0.7972, vds_m1_v = 0.1774, vds_tail_v = 0.172, current_ma = 5.788, tail_ma = 2.308, diode_min_ma = 0.3789, m1_min_ma = 1.724, g_on_min_ms = -1.657, c_off_max_ff = 16.86, vds_m1_min_v = 0.1387, vds_tail_min_v = 0.1426, diode_lowest_ma = 0.1505, m1_lowest_ma = 1.477, switch_step_ff_1950mhz_20ns = -101, switch_g_on_ms_1950mhz_20ns = -0.8759, switch_step_ff_1950mhz_40ns = -79.88, switch_g_on_ms_1950mhz_40ns = -0.7308, switch_step_ff_1950mhz_62p5ns = -81.8, switch_g_on_ms_1950mhz_62p5ns = -0.7692, switch_step_ff_2450mhz_20ns = 23.21, switch_g_on_ms_2450mhz_20ns = -1.753, switch_step_ff_2450mhz_40ns = -13.88, switch_g_on_ms_2450mhz_40ns = -1.5, switch_step_ff_2450mhz_62p5ns = -13.13, switch_g_on_ms_2450mhz_62p5ns = -1.588.

### nic_unit at ff_cold

Ran in 134 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Figures: step_ff_1950mhz_50mv = -140.8, c_on_ff_1950mhz_50mv = -125.5, c_off_ff_1950mhz_50mv = 15.33, g_on_ms_1950mhz_50mv = 0.01445, step_ff_1950mhz_200mv = -140.7, c_on_ff_1950mhz_200mv = -125.3, c_off_ff_1950mhz_200mv = 15.34, g_on_ms_1950mhz_200mv = 0.001175, step_ff_1950mhz_450mv = -139.4, c_on_ff_1950mhz_450mv = -124.1, c_off_ff_1950mhz_450mv = 15.38, g_on_ms_1950mhz_450mv = -0.06751, step_ff_1950mhz_600mv = -136.2, c_on_ff_1950mhz_600mv = -120.8, c_off_ff_1950mhz_600mv = 15.42, g_on_ms_1950mhz_600mv = -0.1487, step_ff_2450mhz_50mv = -139.9, c_on_ff_2450mhz_50mv = -124.9, c_off_ff_2450mhz_50mv = 15.07, g_on_ms_2450mhz_50mv = -0.65, step_ff_2450mhz_200mv = -139.4, c_on_ff_2450mhz_200mv = -124.3, c_off_ff_2450mhz_200mv = 15.08, g_on_ms_2450mhz_200mv = -0.6746, step_ff_2450mhz_450mv = -135.1, c_on_ff_2450mhz_450mv = -120, c_off_ff_2450mhz_450mv = 15.11, g_on_ms_2450mhz_450mv = -0.8051, step_ff_2450mhz_600mv = -125.3, c_on_ff_2450mhz_600mv = -110.1, c_off_ff_2450mhz_600mv = 15.15, g_on_ms_2450mhz_600mv = -0.9505, c_on_ff = -124.1, c_off_ff = 15.38, step_ff = -139.4, g_on_ms = -0.06751, vds_m1_v = 0.3756, vds_tail_v = 0.1553, current_ma = 6.804, tail_ma = 2.784, diode_min_ma = 0.8604, m1_min_ma = 2.132, g_on_min_ms = -0.9505, c_off_max_ff = 15.42, vds_m1_min_v = 0.223, vds_tail_min_v = 0.1095, diode_lowest_ma = 0.4297, m1_lowest_ma = 1.693, switch_step_ff_1950mhz_20ns = -133.9, switch_g_on_ms_1950mhz_20ns = 0.2657, switch_step_ff_1950mhz_40ns = -135.6, switch_g_on_ms_1950mhz_40ns = 0.04174, switch_step_ff_1950mhz_62p5ns = -137.1, switch_g_on_ms_1950mhz_62p5ns = 0.008353, switch_step_ff_2450mhz_20ns = -131, switch_g_on_ms_2450mhz_20ns = -0.4246, switch_step_ff_2450mhz_40ns = -130.9, switch_g_on_ms_2450mhz_40ns = -0.6397, switch_step_ff_2450mhz_62p5ns = -132.8, switch_g_on_ms_2450mhz_62p5ns = -0.688.

### nic_unit at ff_hot_low

Ran in 134 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Figures: step_ff_1950mhz_50mv = -122, c_on_ff_1950mhz_50mv = -106.2, c_off_ff_1950mhz_50mv = 15.81, g_on_ms_1950mhz_50mv = -0.5749, step_ff_1950mhz_200mv = -119.1, c_on_ff_1950mhz_200mv = -103.4, c_off_ff_1950mhz_200mv = 15.73, g_on_ms_1950mhz_200mv = -0.6111, step_ff_1950mhz_450mv = -100.8, c_on_ff_1950mhz_450mv = -85.06, c_off_ff_1950mhz_450mv = 15.75, g_on_ms_1950mhz_450mv = -0.7192, step_ff_1950mhz_600mv = -75.01, c_on_ff_1950mhz_600mv = -59.23, c_off_ff_1950mhz_600mv = 15.78, g_on_ms_1950mhz_600mv = -0.7358, step_ff_2450mhz_50mv = -103.1, c_on_ff_2450mhz_50mv = -87.74, c_off_ff_2450mhz_50mv = 15.38, g_on_ms_2450mhz_50mv = -1.646, step_ff_2450mhz_200mv = -96, c_on_ff_2450mhz_200mv = -80.7, c_off_ff_2450mhz_200mv = 15.31, g_on_ms_2450mhz_200mv = -1.696, step_ff_2450mhz_450mv = -54.74, c_on_ff_2450mhz_450mv = -39.42, c_off_ff_2450mhz_450mv = 15.32, g_on_ms_2450mhz_450mv = -1.691, step_ff_2450mhz_600mv = -18.29, c_on_ff_2450mhz_600mv = -2.943, c_off_ff_2450mhz_600mv = 15.35, g_on_ms_2450mhz_600mv = -1.445, c_on_ff = -85.06, c_off_ff = 15.75, step_ff = -100.8, g_on_ms = -0.7192, vds_m1_v = 0.2578, vds_tail_v = 0.1336, current_ma = 6.144, tail_ma = 2.442, diode_min_ma = 0.5658, m1_min_ma = 1.925, g_on_min_ms = -1.691, c_off_max_ff = 15.81, vds_m1_min_v = 0.1794, vds_tail_min_v = 0.1081, diode_lowest_ma = 0.2571, m1_lowest_ma = 1.594, switch_step_ff_1950mhz_20ns = -104.7, switch_g_on_ms_1950mhz_20ns = -0.5648, switch_step_ff_1950mhz_40ns = -100.1, switch_g_on_ms_1950mhz_40ns = -0.5656, switch_step_ff_1950mhz_62p5ns = -100.7, switch_g_on_ms_1950mhz_62p5ns = -0.6306, switch_step_ff_2450mhz_20ns = -63.91, switch_g_on_ms_2450mhz_20ns = -1.388, switch_step_ff_2450mhz_40ns = -60.4, switch_g_on_ms_2450mhz_40ns = -1.401, switch_step_ff_2450mhz_62p5ns = -59.01, switch_g_on_ms_2450mhz_62p5ns = -1.52.

### nic_unit at tt_rc_low

Ran in 132 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Figures: step_ff_1950mhz_50mv = -129.2, c_on_ff_1950mhz_50mv = -112.8, c_off_ff_1950mhz_50mv = 16.44, g_on_ms_1950mhz_50mv = -0.1244, step_ff_1950mhz_200mv = -128.2, c_on_ff_1950mhz_200mv = -111.8, c_off_ff_1950mhz_200mv = 16.45, g_on_ms_1950mhz_200mv = -0.1426, step_ff_1950mhz_450mv = -120, c_on_ff_1950mhz_450mv = -103.5, c_off_ff_1950mhz_450mv = 16.49, g_on_ms_1950mhz_450mv = -0.233, step_ff_1950mhz_600mv = -102.8, c_on_ff_1950mhz_600mv = -86.24, c_off_ff_1950mhz_600mv = 16.54, g_on_ms_1950mhz_600mv = -0.3171, step_ff_2450mhz_50mv = -125, c_on_ff_2450mhz_50mv = -109, c_off_ff_2450mhz_50mv = 16.07, g_on_ms_2450mhz_50mv = -0.984, step_ff_2450mhz_200mv = -122.3, c_on_ff_2450mhz_200mv = -106.2, c_off_ff_2450mhz_200mv = 16.09, g_on_ms_2450mhz_200mv = -1.022, step_ff_2450mhz_450mv = -98.66, c_on_ff_2450mhz_450mv = -82.53, c_off_ff_2450mhz_450mv = 16.12, g_on_ms_2450mhz_450mv = -1.174, step_ff_2450mhz_600mv = -63.02, c_on_ff_2450mhz_600mv = -46.86, c_off_ff_2450mhz_600mv = 16.16, g_on_ms_2450mhz_600mv = -1.171, c_on_ff = -103.5, c_off_ff = 16.49, step_ff = -120, g_on_ms = -0.233, vds_m1_v = 0.2499, vds_tail_v = 0.1613, current_ma = 6.278, tail_ma = 2.519, diode_min_ma = 0.6473, m1_min_ma = 1.965, g_on_min_ms = -1.174, c_off_max_ff = 16.54, vds_m1_min_v = 0.1554, vds_tail_min_v = 0.1193, diode_lowest_ma = 0.3313, m1_lowest_ma = 1.639, switch_step_ff_1950mhz_20ns = -122.2, switch_g_on_ms_1950mhz_20ns = -0.1677, switch_step_ff_1950mhz_40ns = -119.4, switch_g_on_ms_1950mhz_40ns = -0.2175, switch_step_ff_1950mhz_62p5ns = -119.9, switch_g_on_ms_1950mhz_62p5ns = -0.2327, switch_step_ff_2450mhz_20ns = -98.43, switch_g_on_ms_2450mhz_20ns = -0.9968, switch_step_ff_2450mhz_40ns = -96.81, switch_g_on_ms_2450mhz_40ns = -1.072, switch_step_ff_2450mhz_62p5ns = -98.06, switch_g_on_ms_2450mhz_62p5ns = -1.133.

### nic_unit at tt_rc_high

Ran in 151 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Figures: step_ff_1950mhz_50mv = -175.5, c_on_ff_1950mhz_50mv = -159.4, c_off_ff_1950mhz_50mv = 16.13, g_on_ms_1950mhz_50mv = -0.6276, step_ff_1950mhz_200mv = -173.5, c_on_ff_1950mhz_200mv = -157.3, c_off_ff_1950mhz_200mv = 16.15, g_on_ms_1950mhz_200mv = -0.6512, step_ff_1950mhz_450mv = -153.9, c_on_ff_1950mhz_450mv = -137.8, c_off_ff_1950mhz_450mv = 16.18, g_on_ms_1950mhz_450mv = -0.7819, step_ff_1950mhz_600mv = -116.9, c_on_ff_1950mhz_600mv = -100.7, c_off_ff_1950mhz_600mv = 16.22, g_on_ms_1950mhz_600mv = -0.8791, step_ff_2450mhz_50mv = -173.3, c_on_ff_2450mhz_50mv = -157.6, c_off_ff_2450mhz_50mv = 15.7, g_on_ms_2450mhz_50mv = -1.958, step_ff_2450mhz_200mv = -167.4, c_on_ff_2450mhz_200mv = -151.7, c_off_ff_2450mhz_200mv = 15.71, g_on_ms_2450mhz_200mv = -2.028, step_ff_2450mhz_450mv = -100.2, c_on_ff_2450mhz_450mv = -84.5, c_off_ff_2450mhz_450mv = 15.74, g_on_ms_2450mhz_450mv = -2.212, step_ff_2450mhz_600mv = -38.47, c_on_ff_2450mhz_600mv = -22.7, c_off_ff_2450mhz_600mv = 15.77, g_on_ms_2450mhz_600mv = -1.938, c_on_ff = -137.8, c_off_ff = 16.18, step_ff = -153.9, g_on_ms = -0.7819, vds_m1_v = 0.2089, vds_tail_v = 0.1645, current_ma = 6.286, tail_ma = 2.534, diode_min_ma = 0.3924, m1_min_ma = 1.708, g_on_min_ms = -2.212, c_off_max_ff = 16.22, vds_m1_min_v = 0.1361, vds_tail_min_v = 0.1261, diode_lowest_ma = 0.07454, m1_lowest_ma = 1.368, switch_step_ff_1950mhz_20ns = -151.9, switch_g_on_ms_1950mhz_20ns = -0.3958, switch_step_ff_1950mhz_40ns = -132.2, switch_g_on_ms_1950mhz_40ns = -0.6165, switch_step_ff_1950mhz_62p5ns = -140.4, switch_g_on_ms_1950mhz_62p5ns = -0.6596, switch_step_ff_2450mhz_20ns = -105.5, switch_g_on_ms_2450mhz_20ns = -1.669, switch_step_ff_2450mhz_40ns = -81.09, switch_g_on_ms_2450mhz_40ns = -1.675, switch_step_ff_2450mhz_62p5ns = -90.39, switch_g_on_ms_2450mhz_62p5ns = -1.831.

### nic_unit at tt_res_low_cap_high

Ran in 137 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Figures: step_ff_1950mhz_50mv = -162.9, c_on_ff_1950mhz_50mv = -146.4, c_off_ff_1950mhz_50mv = 16.46, g_on_ms_1950mhz_50mv = -0.3923, step_ff_1950mhz_200mv = -161.2, c_on_ff_1950mhz_200mv = -144.7, c_off_ff_1950mhz_200mv = 16.48, g_on_ms_1950mhz_200mv = -0.4162, step_ff_1950mhz_450mv = -146.8, c_on_ff_1950mhz_450mv = -130.3, c_off_ff_1950mhz_450mv = 16.52, g_on_ms_1950mhz_450mv = -0.5388, step_ff_1950mhz_600mv = -117.9, c_on_ff_1950mhz_600mv = -101.3, c_off_ff_1950mhz_600mv = 16.56, g_on_ms_1950mhz_600mv = -0.6413, step_ff_2450mhz_50mv = -158.6, c_on_ff_2450mhz_50mv = -142.5, c_off_ff_2450mhz_50mv = 16.1, g_on_ms_2450mhz_50mv = -1.613, step_ff_2450mhz_200mv = -153.4, c_on_ff_2450mhz_200mv = -137.3, c_off_ff_2450mhz_200mv = 16.11, g_on_ms_2450mhz_200mv = -1.675, step_ff_2450mhz_450mv = -103.2, c_on_ff_2450mhz_450mv = -87.09, c_off_ff_2450mhz_450mv = 16.15, g_on_ms_2450mhz_450mv = -1.859, step_ff_2450mhz_600mv = -48.64, c_on_ff_2450mhz_600mv = -32.46, c_off_ff_2450mhz_600mv = 16.18, g_on_ms_2450mhz_600mv = -1.682, c_on_ff = -130.3, c_off_ff = 16.52, step_ff = -146.8, g_on_ms = -0.5388, vds_m1_v = 0.2343, vds_tail_v = 0.156, current_ma = 6.27, tail_ma = 2.517, diode_min_ma = 0.4767, m1_min_ma = 1.793, g_on_min_ms = -1.859, c_off_max_ff = 16.56, vds_m1_min_v = 0.1497, vds_tail_min_v = 0.1188, diode_lowest_ma = 0.1812, m1_lowest_ma = 1.481, switch_step_ff_1950mhz_20ns = -146.7, switch_g_on_ms_1950mhz_20ns = -0.3167, switch_step_ff_1950mhz_40ns = -139.3, switch_g_on_ms_1950mhz_40ns = -0.425, switch_step_ff_1950mhz_62p5ns = -143, switch_g_on_ms_1950mhz_62p5ns = -0.4694, switch_step_ff_2450mhz_20ns = -105.2, switch_g_on_ms_2450mhz_20ns = -1.493, switch_step_ff_2450mhz_40ns = -96.42, switch_g_on_ms_2450mhz_40ns = -1.538, switch_step_ff_2450mhz_62p5ns = -101, switch_g_on_ms_2450mhz_62p5ns = -1.668.

### nic_unit at tt_res_high_cap_low

Ran in 200 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Figures: step_ff_1950mhz_50mv = -138.3, c_on_ff_1950mhz_50mv = -122.2, c_off_ff_1950mhz_50mv = 16.1, g_on_ms_1950mhz_50mv = -0.3439, step_ff_1950mhz_200mv = -137, c_on_ff_1950mhz_200mv = -120.9, c_off_ff_1950mhz_200mv = 16.12, g_on_ms_1950mhz_200mv = -0.3613, step_ff_1950mhz_450mv = -125.7, c_on_ff_1950mhz_450mv = -109.6, c_off_ff_1950mhz_450mv = 16.15, g_on_ms_1950mhz_450mv = -0.4519, step_ff_1950mhz_600mv = -103.1, c_on_ff_1950mhz_600mv = -86.88, c_off_ff_1950mhz_600mv = 16.19, g_on_ms_1950mhz_600mv = -0.5331, step_ff_2450mhz_50mv = -135, c_on_ff_2450mhz_50mv = -119.4, c_off_ff_2450mhz_50mv = 15.67, g_on_ms_2450mhz_50mv = -1.274, step_ff_2450mhz_200mv = -131.8, c_on_ff_2450mhz_200mv = -116.1, c_off_ff_2450mhz_200mv = 15.68, g_on_ms_2450mhz_200mv = -1.312, step_ff_2450mhz_450mv = -100.4, c_on_ff_2450mhz_450mv = -84.65, c_off_ff_2450mhz_450mv = 15.71, g_on_ms_2450mhz_450mv = -1.461, step_ff_2450mhz_600mv = -58.24, c_on_ff_2450mhz_600mv = -42.5, c_off_ff_2450mhz_600mv = 15.74, g_on_ms_2450mhz_600mv = -1.413, c_on_ff = -109.6, c_off_ff = 16.15, step_ff = -125.7, g_on_ms = -0.4519, vds_m1_v = 0.2243, vds_tail_v = 0.1704, current_ma = 6.295, tail_ma = 2.536, diode_min_ma = 0.5847, m1_min_ma = 1.903, g_on_min_ms = -1.461, c_off_max_ff = 16.19, vds_m1_min_v = 0.141, vds_tail_min_v = 0.1262, diode_lowest_ma = 0.2165, m1_lowest_ma = 1.522, switch_step_ff_1950mhz_20ns = -122.3, switch_g_on_ms_1950mhz_20ns = -0.2323, switch_step_ff_1950mhz_40ns = -116.2, switch_g_on_ms_1950mhz_40ns = -0.3439, switch_step_ff_1950mhz_62p5ns = -120.5, switch_g_on_ms_1950mhz_62p5ns = -0.3819, switch_step_ff_2450mhz_20ns = -93.26, switch_g_on_ms_2450mhz_20ns = -1.105, switch_step_ff_2450mhz_40ns = -88.07, switch_g_on_ms_2450mhz_40ns = -1.192, switch_step_ff_2450mhz_62p5ns = -94.2, switch_g_on_ms_2450mhz_62p5ns = -1.29.

## nic_ac

Blocks: vco_nic, vco_mirror and vco_pair.

### nic_ac at ss_hot

Ran in 9 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 0.9313 | % | ss_hot | 0.9313 | 0.9313 | met on the schematic |

Figures: flat_pct = 0.9313.

### nic_ac at ff_cold

Ran in 14 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 6.196 | % | ff_cold | 6.196 | 6.196 | met on the schematic |

Figures: flat_pct = 6.196.

### nic_ac at ff_hot_low

Ran in 9 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 13.13 | % | ff_hot_low | 13.13 | 13.13 | met on the schematic |

Figures: flat_pct = 13.13.

### nic_ac at tt_rc_low

Ran in 9 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 6.527 | % | tt_rc_low | 6.527 | 6.527 | met on the schematic |

Figures: flat_pct = 6.527.

### nic_ac at tt_rc_high

Ran in 9 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 5.394 | % | tt_rc_high | 5.394 | 5.394 | met on the schematic |

Figures: flat_pct = 5.394.

### nic_ac at tt_res_low_cap_high

Ran in 9 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 1.56 | % | tt_res_low_cap_high | 1.56 | 1.56 | met on the schematic |

Figures: flat_pct = 1.56.

### nic_ac at tt_res_high_cap_low

Ran in 9 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NIC Im(Y)/omega at 1.9 GHz against its 100 MHz value, worst code | at most 20 | 2.297 | % | tt_res_high_cap_low | 2.297 | 2.297 | met on the schematic |

Figures: flat_pct = 2.297.

## alc

Blocks: vco_alc, vco_pair and vco_tank in the whole circuit.

### alc at ss_hot

Ran in 208 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.77 | ns | ss_hot | 99.77 | 99.77 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 150.3 | % | ss_hot | 150.3 | 150.3 | missed on the schematic |
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V (5 ns edge through 1 kohm) at code 0 | at most 62.5 | 29.65 | ns | ss_hot | 29.65 | 29.65 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at code 0 | at most 15 | 0.1196 | % | ss_hot | 0.1196 | 0.1196 | met on the schematic |

Figures: swing_code0_mv = 407.3, swing_code7_mv = 851.1, overshoot_code_pct = 150.3, settle_code_ns = 99.77, swing_tune_low_mv = 407.3, swing_tune_high_mv = 406.5, overshoot_tune_pct = 0.1196, settle_tune_ns = 29.65.

### alc at ff_cold

Ran in 266 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.65 | ns | ff_cold | 99.65 | 99.65 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 126.3 | % | ff_cold | 126.3 | 126.3 | missed on the schematic |
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V (5 ns edge through 1 kohm) at code 0 | at most 62.5 | 19.1 | ns | ff_cold | 19.1 | 19.1 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at code 0 | at most 15 | 0.3301 | % | ff_cold | 0.3301 | 0.3301 | met on the schematic |

Figures: swing_code0_mv = 526.4, swing_code7_mv = 1155, overshoot_code_pct = 126.3, settle_code_ns = 99.65, swing_tune_low_mv = 526.4, swing_tune_high_mv = 524.5, overshoot_tune_pct = 0.3301, settle_tune_ns = 19.1.

### alc at ff_hot_low

Ran in 244 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.88 | ns | ff_hot_low | 99.88 | 99.88 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 141.1 | % | ff_hot_low | 141.1 | 141.1 | missed on the schematic |
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V (5 ns edge through 1 kohm) at code 0 | at most 62.5 | 20.81 | ns | ff_hot_low | 20.81 | 20.81 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at code 0 | at most 15 | 0.0498 | % | ff_hot_low | 0.0498 | 0.0498 | met on the schematic |

Figures: swing_code0_mv = 427.3, swing_code7_mv = 936.3, overshoot_code_pct = 141.1, settle_code_ns = 99.88, swing_tune_low_mv = 427.3, swing_tune_high_mv = 427.9, overshoot_tune_pct = 0.0498, settle_tune_ns = 20.81.

### alc at tt_rc_low

Ran in 324 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.78 | ns | tt_rc_low | 99.78 | 99.78 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 123.3 | % | tt_rc_low | 123.3 | 123.3 | missed on the schematic |
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V (5 ns edge through 1 kohm) at code 0 | at most 62.5 | 20.92 | ns | tt_rc_low | 20.92 | 20.92 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at code 0 | at most 15 | 0.2181 | % | tt_rc_low | 0.2181 | 0.2181 | met on the schematic |

Figures: swing_code0_mv = 471.9, swing_code7_mv = 981.3, overshoot_code_pct = 123.3, settle_code_ns = 99.78, swing_tune_low_mv = 471.9, swing_tune_high_mv = 470.7, overshoot_tune_pct = 0.2181, settle_tune_ns = 20.92.

### alc at tt_rc_high

Ran in 260 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.65 | ns | tt_rc_high | 99.65 | 99.65 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 152 | % | tt_rc_high | 152 | 152 | missed on the schematic |
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V (5 ns edge through 1 kohm) at code 0 | at most 62.5 | 24.39 | ns | tt_rc_high | 24.39 | 24.39 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at code 0 | at most 15 | 0.1788 | % | tt_rc_high | 0.1788 | 0.1788 | met on the schematic |

Figures: swing_code0_mv = 465.8, swing_code7_mv = 1061, overshoot_code_pct = 152, settle_code_ns = 99.65, swing_tune_low_mv = 465.8, swing_tune_high_mv = 464.6, overshoot_tune_pct = 0.1788, settle_tune_ns = 24.39.

### alc at tt_res_low_cap_high

Ran in 231 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.81 | ns | tt_res_low_cap_high | 99.81 | 99.81 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 137 | % | tt_res_low_cap_high | 137 | 137 | missed on the schematic |
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V (5 ns edge through 1 kohm) at code 0 | at most 62.5 | 24.58 | ns | tt_res_low_cap_high | 24.58 | 24.58 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at code 0 | at most 15 | 0.2468 | % | tt_res_low_cap_high | 0.2468 | 0.2468 | met on the schematic |

Figures: swing_code0_mv = 466.1, swing_code7_mv = 1031, overshoot_code_pct = 137, settle_code_ns = 99.81, swing_tune_low_mv = 466.1, swing_tune_high_mv = 464.7, overshoot_tune_pct = 0.2468, settle_tune_ns = 24.58.

### alc at tt_res_high_cap_low

Ran in 259 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Swing envelope back within 2 % of its settled value after a code step from 0 to 7 at vtune 0.2 V, within one reference cycle | at most 62.5 | 99.76 | ns | tt_res_high_cap_low | 99.76 | 99.76 | missed on the schematic |
| Swing envelope above its settled value after a code step from 0 to 7 at vtune 0.2 V | at most 15 | 136.1 | % | tt_res_high_cap_low | 136.1 | 136.1 | missed on the schematic |
| Swing envelope back within 2 % of its settled value after a vtune step from 0.2 to 1.6 V (5 ns edge through 1 kohm) at code 0 | at most 62.5 | 21.03 | ns | tt_res_high_cap_low | 21.03 | 21.03 | met on the schematic |
| Swing envelope above its settled value after a vtune step from 0.2 to 1.6 V at code 0 | at most 15 | 0.2078 | % | tt_res_high_cap_low | 0.2078 | 0.2078 | met on the schematic |

Figures: swing_code0_mv = 471.6, swing_code7_mv = 1035, overshoot_code_pct = 136.1, settle_code_ns = 99.76, swing_tune_low_mv = 471.6, swing_tune_high_mv = 470.6, overshoot_tune_pct = 0.2078, settle_tune_ns = 21.03.

## band

Blocks: vco_tank, vco_pair and the NIC code steps.

### band at ss_hot

Ran in 417 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 2.0065 | GHz | ss_hot | 2.0065 | 2.0065 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.5124 | GHz | ss_hot | 1.5124 | 1.5124 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.3267 |  | ss_hot | 1.3267 | 1.3267 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 42.121 | MHz | ss_hot | 42.121 | 42.121 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 42.121 | MHz | ss_hot | 42.121 | 42.121 | met on the schematic |

Figures: fmax_ghz = 2.0065, fmin_ghz = 1.5124, ratio = 1.3267, step_min_mhz = 42.121, step_max_mhz = 42.121, rising = 0.

### band at ff_cold

Ran in 550 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 1.9687 | GHz | ff_cold | 1.9687 | 1.9687 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.5128 | GHz | ff_cold | 1.5128 | 1.5128 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.3013 |  | ff_cold | 1.3013 | 1.3013 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 66.031 | MHz | ff_cold | 66.031 | 66.031 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 66.031 | MHz | ff_cold | 66.031 | 66.031 | met on the schematic |

Figures: fmax_ghz = 1.9687, fmin_ghz = 1.5128, ratio = 1.3013, step_min_mhz = 66.031, step_max_mhz = 66.031, rising = 0.

### band at ff_hot_low

Ran in 481 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 1.937 | GHz | ff_hot_low | 1.937 | 1.937 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.5351 | GHz | ff_hot_low | 1.5351 | 1.5351 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.2825 |  | ff_hot_low | 1.2825 | 1.2825 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 47.071 | MHz | ff_hot_low | 47.071 | 47.071 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 47.797 | MHz | ff_hot_low | 47.797 | 47.797 | met on the schematic |

Figures: fmax_ghz = 1.937, fmin_ghz = 1.5351, ratio = 1.2825, step_min_mhz = 47.071, step_max_mhz = 47.797, rising = 0.

### band at tt_rc_low

Ran in 435 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 2.0144 | GHz | tt_rc_low | 2.0144 | 2.0144 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.5515 | GHz | tt_rc_low | 1.5515 | 1.5515 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.2983 |  | tt_rc_low | 1.2983 | 1.2983 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 59.698 | MHz | tt_rc_low | 59.698 | 59.698 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 59.698 | MHz | tt_rc_low | 59.698 | 59.698 | met on the schematic |

Figures: fmax_ghz = 2.0144, fmin_ghz = 1.5515, ratio = 1.2983, step_min_mhz = 59.698, step_max_mhz = 59.698, rising = 0.

### band at tt_rc_high

Ran in 415 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 1.9685 | GHz | tt_rc_high | 1.9685 | 1.9685 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.4778 | GHz | tt_rc_high | 1.4778 | 1.4778 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.332 |  | tt_rc_high | 1.332 | 1.332 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 66.291 | MHz | tt_rc_high | 66.291 | 66.291 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 66.291 | MHz | tt_rc_high | 66.291 | 66.291 | met on the schematic |

Figures: fmax_ghz = 1.9685, fmin_ghz = 1.4778, ratio = 1.332, step_min_mhz = 66.291, step_max_mhz = 66.291, rising = 0.

### band at tt_res_low_cap_high

Ran in 378 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 1.9664 | GHz | tt_res_low_cap_high | 1.9664 | 1.9664 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.4772 | GHz | tt_res_low_cap_high | 1.4772 | 1.4772 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.3312 |  | tt_res_low_cap_high | 1.3312 | 1.3312 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 67.272 | MHz | tt_res_low_cap_high | 67.272 | 67.272 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 67.272 | MHz | tt_res_low_cap_high | 67.272 | 67.272 | met on the schematic |

Figures: fmax_ghz = 1.9664, fmin_ghz = 1.4772, ratio = 1.3312, step_min_mhz = 67.272, step_max_mhz = 67.272, rising = 0.

### band at tt_res_high_cap_low

Ran in 349 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at Vtune 0.2 V, calibrated code | at least 1.92 | 2.0167 | GHz | tt_res_high_cap_low | 2.0167 | 2.0167 | met on the schematic |
| Frequency at Vtune 1.6 V, calibrated code | at most 1.72 | 1.5523 | GHz | tt_res_high_cap_low | 1.5523 | 1.5523 | met on the schematic |
| fmax/fmin over Vtune 0.2 to 1.6 V, calibrated code | at least 1.22 | 1.2992 |  | tt_res_high_cap_low | 1.2992 | 1.2992 | met on the schematic |
| Smallest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at least 40 | 60.032 | MHz | tt_res_high_cap_low | 60.032 | 60.032 | met on the schematic |
| Largest NIC step per LSB beside the calibrated code, Vtune 0.2 V | at most 70 | 60.032 | MHz | tt_res_high_cap_low | 60.032 | 60.032 | met on the schematic |

Figures: fmax_ghz = 2.0167, fmin_ghz = 1.5523, ratio = 1.2992, step_min_mhz = 60.032, step_max_mhz = 60.032, rising = 0.

## chip

Blocks: vco_buf, div2_cml, div8_tspc and vco_cal.

### chip at ss_hot

Ran in 605 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | ss_hot | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.473 | counts | ss_hot | 0.473 | 0.473 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.473.

### chip at ff_cold

Ran in 705 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | ff_cold | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.722 | counts | ff_cold | 0.722 | 0.722 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.722.

### chip at ff_hot_low

Ran in 558 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | ff_hot_low | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.017 | counts | ff_hot_low | 0.017 | 0.017 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.017.

### chip at tt_rc_low

Ran in 548 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | tt_rc_low | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.174 | counts | tt_rc_low | 0.174 | 0.174 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.174.

### chip at tt_rc_high

Ran in 485 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | tt_rc_high | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.912 | counts | tt_rc_high | 0.912 | 0.912 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.912.

### chip at tt_res_low_cap_high

Ran in 457 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | tt_res_low_cap_high | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.433 | counts | tt_res_low_cap_high | 0.433 | 0.433 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.433.

### chip at tt_res_high_cap_low

Ran in 477 s; its exit code was not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From reset, the first search decision is correct (1) or wrong (0) | at least 1 | 1 |  | tt_res_high_cap_low | 1 | 1 | met on the schematic |
| First count of the logic against the tank frequency, whole circuit | at most 1 | 0.416 | counts | tt_res_high_cap_low | 0.416 | 0.416 | met on the schematic |

Figures: decision_ok = 1, count_err = 0.416.

