# Crossings of the specification's ranges

The locked corners pair slow transistors with high resistors and capacitors and the low supply,
and fast transistors with low ones and the high supply. The crossings below pair them the other
way. They run outside CI from crossings/habfcg_crossings.toml (`make crossings`), on the dc,
startup, trim and slow-loop benches without mismatch, and this file is written from those runs.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 | -40 | low |
| ff_hot_high_rc | ff | 1.98 | 85 | high |
| ff_hot_low_supply | ff | 1.62 | 85 | low |
| ss_cold_high_supply | ss | 1.98 | -40 | high |
| ff_cold_low_supply_high_rc | ff | 1.62 | -40 | high |

Run on commit 9c01a19.

| Row | Limit | ss_cold_low_rc | ff_hot_high_rc | ff_hot_low_supply | ss_cold_high_supply | ff_cold_low_supply_high_rc |
|---|---|---|---|---|---|---|
| bandwidth (GHz) | at least 1.2 | 2.5619 | 2.3698 | 2.5173 | 2.4445 | 2.1815 |
| bandwidth_stretch (GHz) | at least 1.6 | 2.5619 | 2.3698 | 2.5173 | 2.4445 | 2.1815 |
| peaking (dB) | at most 1.5 | 0.2799 | 0.5114 | 0.08024 | 0.5308 | 0.2759 |
| peaking_untrimmed (dB) | no limit | 0.09614 | 0.895 | 0.08024 | 0.8848 | 0.5681 |
| noise (uA) | at most 1 | 0.58081 | 0.66437 | 0.67702 | 0.57761 | 0.56483 |
| output_level (V) | at least 0.3, at most 1.1 | 0.70347 | 0.6098 | 0.63113 | 0.69344 | 0.65165 |
| startup (us) | at most 5 | 0.3807 | 0.061561 | 0.17864 | 0.10025 | 0.18506 |
| startup_current | at least 0.98, at most 1.02 | 1 | 1 | 1 | 1 | 1 |
| sink_loop_stability (deg) | at least 45 | 89.785 | 86.353 | 91.037 | 84.894 | 87.942 |
| level_loop_stability (deg) | at least 45 | 88.852 | 83.654 | 81.672 | 83.061 | 84.241 |
| observation_code | at most 0 | 0 | 0 | 0 | 0 | 0 |
| output_level_test_mode (V) | at least 0.3, at most 1.1 | 0.70347 | 0.6098 | 0.63113 | 0.69344 | 0.65165 |
| test_mode_loading (points) | at most 0.5 | 0.002536 | 0.1947 | 0.1539 | 0.1161 | 0.1947 |
| test_path_gain | at least 0.2 | 0.2419 | 0.265 | 0.2687 | 0.2457 | 0.265 |

Every row is met at every crossing, and none comes within 0.2 dB of a limit.

The closest figure in dB is peaking at ss_cold_high_supply, 0.97 dB from its limit.
