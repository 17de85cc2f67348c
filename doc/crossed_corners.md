<!-- written by tools/crossed_table.py from the runs of make crossed; do not edit by hand -->

# Crossed corners

Each block's shortest bench at the crossings of records/crossed.toml, from `make crossed` at commit a0a49ca (schematic). Each run is one fixed corner, one range and no mismatch. A figure in bold is one that `signoff sim` printed as missing a row of signoff/, named after it; at these corners it holds every row that names the figure, including rows that sign-off holds at one locked corner only (cell_slow, cell_fast, cal_error, hold_spread), and rows of the other range are left out. The benches run with the options and step caps of signoff/tdc.toml; their error against a tight reference is listed under sim_options in signoff/pending.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -20 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| fast_cold | ff | 1.32 V | -20 C | bcs |
| slow_passives_fast | ss | 1.08 V | -20 C | bcs |
| fast_passives_slow | ff | 1.32 V | 85 C | wcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |

## line

| crossing | range | td_ps_code0 | td_ps_code16 | td_ps_code31 | td_memory_pct | bias_settle_ns |
|---|---|---|---|---|---|---|
| slow_cold_high | fine | 56.4 | 43 | **38.1** cell_slow | 0.00814 | 54.1 |
| slow_cold_high | coarse | 213 | 144 | 93.4 | **2.64** line_memory | 11.5 |
| fast_hot_low | fine | 54.9 | 43.9 | **39.8** cell_slow | 0.00593 | 56.7 |
| fast_hot_low | coarse | 179 | 119 | 80 | **1.56** line_memory | 14.7 |
| slow_hot | fine | 79.4 | 65.5 | **60.2** cell_slow | 0.00343 | 70 |
| slow_hot | coarse | 254 | 179 | 120 | **1.01** line_memory | 14.5 |
| fast_cold | fine | **42.6** cell_fast | 31.6 | 27.7 | 0.013 | 44.4 |
| fast_cold | coarse | 169 | 106 | 67.1 | **3.77** line_memory | 12.8 |
| slow_passives_fast | fine | 85.4 | 67.7 | **61** cell_slow | 0.0075 | 59.4 |
| slow_passives_fast | coarse | 328 | 222 | 140 | **2.03** line_memory | 10.3 |
| fast_passives_slow | fine | **42.3** cell_fast | 32.4 | 28.9 | 0.00686 | 57.4 |
| fast_passives_slow | coarse | 176 | 106 | 65 | **2.27** line_memory | 15.8 |
| sf | fine | 55.8 | 43.6 | **39** cell_slow | 0.00734 | 55.2 |
| sf | coarse | 199 | 134 | 88.5 | **2.15** line_memory | 12.6 |
| fs | fine | 57.5 | 44.6 | **40.1** cell_slow | 0.00667 | 56.1 |
| fs | coarse | 194 | 132 | 88 | **1.89** line_memory | 12.8 |

## front

| crossing | range | front_offset_cells | front_td_ps |
|---|---|---|---|
| slow_cold_high | fine | 1.52 | 45.3 |
| slow_cold_high | coarse | 1.34 | 143 |
| fast_hot_low | fine | 0.862 | 46.2 |
| fast_hot_low | coarse | 0.475 | 119 |
| slow_hot | fine | 1.42 | 68.8 |
| slow_hot | coarse | 0.951 | 179 |
| fast_cold | fine | 0.964 | 32.6 |
| fast_cold | coarse | 0.631 | 106 |
| slow_passives_fast | fine | 1.75 | 71.4 |
| slow_passives_fast | coarse | 1.53 | 223 |
| fast_passives_slow | fine | 0.765 | 33.5 |
| fast_passives_slow | coarse | -0.0333 | 105 |
| sf | fine | 1.03 | 45.7 |
| sf | coarse | 0.848 | 134 |
| fs | fine | 1.5 | 47.4 |
| fs | coarse | 0.987 | 131 |

## ta_block

| crossing | range | ta_gain | ta_k_cells |
|---|---|---|---|
| slow_cold_high | fine | 2 | 8.01 |
| slow_cold_high | coarse | 1.99 | 5.87 |
| fast_hot_low | fine | 2.13 | 7.44 |
| fast_hot_low | coarse | 2.04 | 5.93 |
| slow_hot | fine | 2.11 | 8.52 |
| slow_hot | coarse | 8.3 | -19.8 |
| fast_cold | fine | 2.04 | 7.88 |
| fast_cold | coarse | 2.02 | 5.64 |
| slow_passives_fast | fine | 2.17 | 7.96 |
| slow_passives_fast | coarse | 8.46 | -16.8 |
| fast_passives_slow | fine | 2.1 | 7.99 |
| fast_passives_slow | coarse | 2.06 | 5.59 |
| sf | fine | 2.06 | 7.81 |
| sf | coarse | 2.02 | 6.04 |
| fs | fine | 2.05 | 7.5 |
| fs | coarse | 2.01 | 5.74 |

## ta

| crossing | range | ta_gain | ta_offset_cells | ta_offset_spread_cells | ta_dev_cells |
|---|---|---|---|---|---|
| slow_cold_high | fine | **1.74** ta_gain | **1.22** ta_offset_head | **1.5** ta_offset_spread | **0.506** ta_linear |
| slow_cold_high | coarse | **0.576** ta_gain | **-4.41** ta_offset_head | **9.52** ta_offset_spread | **0.927** ta_linear |
| fast_hot_low | fine | **2.04** ta_gain | **0.835** ta_offset_head | **0.497** ta_offset_spread | **0.256** ta_linear |
| fast_hot_low | coarse | **1.12** ta_gain | **-2.26** ta_offset_head | **6.53** ta_offset_spread | **1.85** ta_linear |
| slow_hot | fine | **-0.00077** ta_gain | **-9.22** ta_offset_head | **8.74** ta_offset_spread | 0.00235 |
| slow_hot | coarse | **-0.000117** ta_gain | **-10.9** ta_offset_head | **11.9** ta_offset_spread | 0.00141 |
| fast_cold | fine | **1.89** ta_gain | **1.14** ta_offset_head | **0.537** ta_offset_spread | **0.269** ta_linear |
| fast_cold | coarse | 2.03 | **-0.995** ta_offset_head | **0.343** ta_offset_spread | **0.186** ta_linear |
| slow_passives_fast | fine | **-2.91e-05** ta_gain | **-9.36** ta_offset_head | **8.91** ta_offset_spread | 0.000109 |
| slow_passives_fast | coarse | failed: the command of bench ta exited with 1: ta bench failed: /work/main/build/crossed/ta_slow_passives_fast_1/spec/ta/slow_passives_fast_coarse_1.0/ta_taps.txt: v(xd | | | |
| fast_passives_slow | fine | 1.97 | **1.26** ta_offset_head | **0.262** ta_offset_spread | **0.171** ta_linear |
| fast_passives_slow | coarse | **2.07** ta_gain | **-1.1** ta_offset_head | **0.436** ta_offset_spread | **0.176** ta_linear |
| sf | fine | **1.55** ta_gain | **0.679** ta_offset_head | **2.43** ta_offset_spread | **0.672** ta_linear |
| sf | coarse | **0.579** ta_gain | **-4.35** ta_offset_head | **9.1** ta_offset_spread | **1.72** ta_linear |
| fs | fine | **1.92** ta_gain | **1.01** ta_offset_head | **0.468** ta_offset_spread | **0.14** ta_linear |
| fs | coarse | **0.886** ta_gain | **-3.31** ta_offset_head | **7.43** ta_offset_spread | **1.44** ta_linear |

## hold

| crossing | range | hold_td_ps | hold_spread_cells |
|---|---|---|---|
| slow_cold_high | fine | 43.1 | **0.32** hold_spread |
| slow_cold_high | coarse | 148 | **0.41** hold_spread |
| fast_hot_low | fine | 43.9 | **0.452** hold_spread |
| fast_hot_low | coarse | 122 | **0.572** hold_spread |
| slow_hot | fine | 65.6 | **0.435** hold_spread |
| slow_hot | coarse | 182 | **0.334** hold_spread |
| fast_cold | fine | 31.7 | **0.434** hold_spread |
| fast_cold | coarse | 111 | **0.294** hold_spread |
| slow_passives_fast | fine | 67.8 | **0.406** hold_spread |
| slow_passives_fast | coarse | 228 | **0.262** hold_spread |
| fast_passives_slow | fine | 32.5 | **0.461** hold_spread |
| fast_passives_slow | coarse | 108 | **0.329** hold_spread |
| sf | fine | 43.7 | **0.419** hold_spread |
| sf | coarse | 138 | **0.49** hold_spread |
| fs | fine | 44.7 | **0.402** hold_spread |
| fs | coarse | 135 | **0.306** hold_spread |

## trim

| crossing | range | trim_code | td_ps | lsb_ps | ring_against_line_pct |
|---|---|---|---|---|---|
| slow_cold_high | fine | 25 | 39.3 | 4.91 | 1.47 |
| slow_cold_high | coarse | 13 | 155 | 19.4 | 1.29 |
| fast_hot_low | fine | 31 | 39.4 | 4.93 | 1.49 |
| fast_hot_low | coarse | 5 | 156 | 19.5 | 0.343 |
| slow_hot | fine | 31 | 59.8 | **7.47** lsb_fine | 1.5 |
| slow_hot | coarse | 21 | 156 | 19.5 | 1.27 |
| fast_cold | fine | 2 | 39.5 | 4.94 | 1.27 |
| fast_cold | coarse | 2 | 164 | 20.4 | **-4.03** ring_against_line |
| slow_passives_fast | fine | 31 | 60.7 | **7.59** lsb_fine | 1.39 |
| slow_passives_fast | coarse | 27 | 158 | 19.7 | 0.611 |
| fast_passives_slow | fine | 2 | 39.4 | 4.92 | 1.41 |
| fast_passives_slow | coarse | 3 | 161 | 20.1 | -1.2 |
| sf | fine | 28 | 39.3 | 4.91 | 1.37 |
| sf | coarse | 10 | 156 | 19.5 | 0.153 |
| fs | fine | 31 | 39.8 | 4.97 | 1.61 |
| fs | coarse | 9 | 157 | 19.6 | 1.1 |

## cal

| crossing | range | best_code | cal_code | cal_code_error | cal_steps |
|---|---|---|---|---|---|
| slow_cold_high | fine | 25 | 25 | 0 | 5 |
| slow_cold_high | coarse | 12 | 13 | 1 | 5 |
| fast_hot_low | fine | 31 | 31 | 0 | 5 |
| fast_hot_low | coarse | 5 | 5 | 0 | 5 |
| slow_hot | fine | 31 | 31 | 0 | 5 |
| slow_hot | coarse | 20 | 21 | 1 | 5 |
| fast_cold | fine | 2 | 2 | 0 | 5 |
| fast_cold | coarse | 2 | 3 | 1 | 5 |
| slow_passives_fast | fine | 31 | 31 | 0 | 5 |
| slow_passives_fast | coarse | 27 | 27 | 0 | 5 |
| fast_passives_slow | fine | 2 | 2 | 0 | 5 |
| fast_passives_slow | coarse | 4 | 4 | 0 | 5 |
| sf | fine | 28 | 29 | 1 | 5 |
| sf | coarse | 10 | 10 | 0 | 5 |
| fs | fine | 31 | 31 | 0 | 5 |
| fs | coarse | 9 | 9 | 0 | 5 |

## Rows missed

- line at slow_cold_high, fine: cell_slow (38.1)
- line at slow_cold_high, coarse: line_memory (2.64)
- line at fast_hot_low, fine: cell_slow (39.8)
- line at fast_hot_low, coarse: line_memory (1.56)
- line at slow_hot, fine: cell_slow (60.2)
- line at slow_hot, coarse: line_memory (1.01)
- line at fast_cold, fine: cell_fast (42.6)
- line at fast_cold, coarse: line_memory (3.77)
- line at slow_passives_fast, fine: cell_slow (61)
- line at slow_passives_fast, coarse: line_memory (2.03)
- line at fast_passives_slow, fine: cell_fast (42.3)
- line at fast_passives_slow, coarse: line_memory (2.27)
- line at sf, fine: cell_slow (39)
- line at sf, coarse: line_memory (2.15)
- line at fs, fine: cell_slow (40.1)
- line at fs, coarse: line_memory (1.89)
- ta at slow_cold_high, fine: ta_gain (1.74)
- ta at slow_cold_high, fine: ta_offset_head (1.22)
- ta at slow_cold_high, fine: ta_offset_spread (1.5)
- ta at slow_cold_high, fine: ta_linear (0.506)
- ta at slow_cold_high, coarse: ta_gain (0.576)
- ta at slow_cold_high, coarse: ta_offset_head (-4.41)
- ta at slow_cold_high, coarse: ta_offset_spread (9.52)
- ta at slow_cold_high, coarse: ta_linear (0.927)
- ta at fast_hot_low, fine: ta_gain (2.04)
- ta at fast_hot_low, fine: ta_offset_head (0.835)
- ta at fast_hot_low, fine: ta_offset_spread (0.497)
- ta at fast_hot_low, fine: ta_linear (0.256)
- ta at fast_hot_low, coarse: ta_gain (1.12)
- ta at fast_hot_low, coarse: ta_offset_head (-2.26)
- ta at fast_hot_low, coarse: ta_offset_spread (6.53)
- ta at fast_hot_low, coarse: ta_linear (1.85)
- ta at slow_hot, fine: ta_gain (-0.00077)
- ta at slow_hot, fine: ta_offset_head (-9.22)
- ta at slow_hot, fine: ta_offset_spread (8.74)
- ta at slow_hot, coarse: ta_gain (-0.000117)
- ta at slow_hot, coarse: ta_offset_head (-10.9)
- ta at slow_hot, coarse: ta_offset_spread (11.9)
- ta at fast_cold, fine: ta_gain (1.89)
- ta at fast_cold, fine: ta_offset_head (1.14)
- ta at fast_cold, fine: ta_offset_spread (0.537)
- ta at fast_cold, fine: ta_linear (0.269)
- ta at fast_cold, coarse: ta_offset_head (-0.995)
- ta at fast_cold, coarse: ta_offset_spread (0.343)
- ta at fast_cold, coarse: ta_linear (0.186)
- ta at slow_passives_fast, fine: ta_gain (-2.91e-05)
- ta at slow_passives_fast, fine: ta_offset_head (-9.36)
- ta at slow_passives_fast, fine: ta_offset_spread (8.91)
- ta at slow_passives_fast, coarse: the run failed (the command of bench ta exited with 1: ta bench failed: /work/main/build/crossed/ta_slow_passives_fast_1/spec/ta/slow_passives_fast_coarse_1.0/ta_taps.txt: v(xd)
- ta at fast_passives_slow, fine: ta_offset_head (1.26)
- ta at fast_passives_slow, fine: ta_offset_spread (0.262)
- ta at fast_passives_slow, fine: ta_linear (0.171)
- ta at fast_passives_slow, coarse: ta_gain (2.07)
- ta at fast_passives_slow, coarse: ta_offset_head (-1.1)
- ta at fast_passives_slow, coarse: ta_offset_spread (0.436)
- ta at fast_passives_slow, coarse: ta_linear (0.176)
- ta at sf, fine: ta_gain (1.55)
- ta at sf, fine: ta_offset_head (0.679)
- ta at sf, fine: ta_offset_spread (2.43)
- ta at sf, fine: ta_linear (0.672)
- ta at sf, coarse: ta_gain (0.579)
- ta at sf, coarse: ta_offset_head (-4.35)
- ta at sf, coarse: ta_offset_spread (9.1)
- ta at sf, coarse: ta_linear (1.72)
- ta at fs, fine: ta_gain (1.92)
- ta at fs, fine: ta_offset_head (1.01)
- ta at fs, fine: ta_offset_spread (0.468)
- ta at fs, fine: ta_linear (0.14)
- ta at fs, coarse: ta_gain (0.886)
- ta at fs, coarse: ta_offset_head (-3.31)
- ta at fs, coarse: ta_offset_spread (7.43)
- ta at fs, coarse: ta_linear (1.44)
- hold at slow_cold_high, fine: hold_spread (0.32)
- hold at slow_cold_high, coarse: hold_spread (0.41)
- hold at fast_hot_low, fine: hold_spread (0.452)
- hold at fast_hot_low, coarse: hold_spread (0.572)
- hold at slow_hot, fine: hold_spread (0.435)
- hold at slow_hot, coarse: hold_spread (0.334)
- hold at fast_cold, fine: hold_spread (0.434)
- hold at fast_cold, coarse: hold_spread (0.294)
- hold at slow_passives_fast, fine: hold_spread (0.406)
- hold at slow_passives_fast, coarse: hold_spread (0.262)
- hold at fast_passives_slow, fine: hold_spread (0.461)
- hold at fast_passives_slow, coarse: hold_spread (0.329)
- hold at sf, fine: hold_spread (0.419)
- hold at sf, coarse: hold_spread (0.49)
- hold at fs, fine: hold_spread (0.402)
- hold at fs, coarse: hold_spread (0.306)
- trim at slow_hot, fine: lsb_fine (7.47)
- trim at fast_cold, coarse: ring_against_line (-4.03)
- trim at slow_passives_fast, fine: lsb_fine (7.59)

