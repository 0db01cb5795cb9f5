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

Run on commit 3e99e47.

| Row | Limit | ss_cold_low_rc | ff_hot_high_rc | ff_hot_low_supply | ss_cold_high_supply | ff_cold_low_supply_high_rc |
|---|---|---|---|---|---|---|
| bandwidth (GHz) | at least 1.2 | 2.613 | 2.3723 | 2.5112 | 2.4792 | 2.203 |
| bandwidth_stretch (GHz) | at least 1.6 | 2.613 | 2.3723 | 2.5112 | 2.4792 | 2.203 |
| peaking (dB) | at most 1.5 | 0.5526 | 0.3902 | 0.1955 | 0.5568 | 0.3487 |
| peaking_untrimmed (dB) | no limit | 0.7745 | 0.724 | 0.4278 | 0.8834 | 0.6343 |
| noise (uA) | at most 1 | 0.57646 | 0.65796 | 0.67075 | 0.57301 | 0.56076 |
| output_level (V) | at least 0.3, at most 1.1 | 0.70347 | 0.6098 | 0.63113 | 0.69344 | 0.65165 |
| startup (us) | at most 5 | 0.95616 | 0.68115 | 0.85677 | 0.51383 | 0.78348 |
| startup_current | at least 0.98, at most 1.02 | 0.99998 | 1 | 1 | 1.0001 | 1 |
| sink_loop_stability (deg) | at least 45 | 89.765 | 86.332 | 91.008 | 84.878 | 87.925 |
| level_loop_stability (deg) | at least 45 | 88.852 | 83.654 | 81.672 | 83.061 | 84.241 |
| observation_code | at most 0 | 0 | 0 | 0 | 0 | 0 |
| output_level_test_mode (V) | at least 0.3, at most 1.1 | 0.70347 | 0.6098 | 0.63113 | 0.69344 | 0.65165 |
| test_mode_loading (points) | at most 0.5 | 0.02961 | 0.2241 | 0.1469 | 0.1471 | 0.2241 |
| test_path_gain | at least 0.2 | 0.2419 | 0.265 | 0.2687 | 0.2457 | 0.265 |

Every row is met at every crossing, and none comes within 0.2 dB of a limit.

The closest figure in dB is peaking at ss_cold_high_supply, 0.94 dB from its limit.
