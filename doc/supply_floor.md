<!-- written by `make supply-floor` (peakstep/floor.py) from `signoff sim signoff/ldo.toml supply_floor --corner typical,slow_cold --samples 7; signoff sim signoff/ldo.toml supply_floor --corner typical,slow_cold,fast_hot --samples 0` -->
# Trim code against a steady supply

The search ran at each supply level with the supply monitor bypassed and the logic enabled from en, 1 mA and 100 pF, every drawn leaf extracted. A code is listed where ready rose, and a dash where it did not. The floor is the lowest level from which every level up to the corner's supply gives the code found at that supply.

| run | 1.00 V | 1.10 V | 1.20 V | 1.25 V | 1.30 V | 1.35 V | 1.40 V | 1.45 V | 1.50 V | 1.55 V | 1.60 V | corner's supply | floor (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 1.00 |
| slow_cold | 7 | 15 | 15 | 15 | 15 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 1.35 |
| slow_cold_sample_1 | 31 | 16 | 16 | 16 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 1.30 |
| slow_cold_sample_2 | 3 | 14 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 1.20 |
| slow_cold_sample_3 | 31 | 16 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 1.20 |
| slow_cold_sample_4 | 3 | 15 | 15 | 15 | 15 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 1.35 |
| slow_cold_sample_5 | 15 | 15 | 15 | 15 | 15 | 15 | 16 | 16 | 16 | 16 | 16 | 16 | 1.40 |
| slow_cold_sample_6 | 31 | 24 | 18 | 18 | 19 | 19 | 19 | 19 | 19 | 19 | 19 | 19 | 1.30 |
| slow_cold_sample_7 | 3 | 12 | 11 | 11 | 11 | 11 | 11 | 11 | 11 | 11 | 11 | 11 | 1.20 |
| typical | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 1.00 |
| typical_sample_1 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 1.00 |
| typical_sample_2 | 12 | 12 | 12 | 13 | 13 | 13 | 13 | 13 | 13 | 13 | 13 | 13 | 1.25 |
| typical_sample_3 | 18 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 1.10 |
| typical_sample_4 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 1.00 |
| typical_sample_5 | 16 | 16 | 15 | 15 | 15 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 1.35 |
| typical_sample_6 | 19 | 19 | 19 | 19 | 19 | 19 | 19 | 19 | 19 | 19 | 19 | 19 | 1.00 |
| typical_sample_7 | 11 | 11 | 11 | 11 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 1.30 |

The highest floor is 1.40 V (slow_cold_sample_5).
