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

Run on commit c5e57f7.

| Row | Limit | ss_cold_low_rc | ff_hot_high_rc | ff_hot_low_supply | ss_cold_high_supply | ff_cold_low_supply_high_rc |
|---|---|---|---|---|---|---|
| bandwidth (GHz) | at least 1.2 | 2.9125 | 2.6237 | 2.7449 | 2.8296 | 2.4565 |
| bandwidth_stretch (GHz) | at least 1.6 | 2.9125 | 2.6237 | 2.7449 | 2.8296 | 2.4565 |
| peaking (dB) | at most 1.5 | 0.3213 | 0.4958 | 0.1816 | 0.6292 | 0.376 |
| peaking_untrimmed (dB) | no limit | 0.4637 | 0.8049 | 0.3135 | 0.9542 | 0.6062 |
| noise (uA) | at most 1 | 0.55 | 0.63155 | 0.6351 | 0.55464 | 0.53945 |
| output_level (V) | at least 0.3, at most 1.1 | 0.70538 | 0.61079 | 0.63244 | 0.69364 | 0.65272 |
| startup (us) | at most 5 | 0.38122 | 0.061799 | 0.17867 | 0.099104 | 0.18473 |
| startup_current | at least 0.98, at most 1.02 | 0.99996 | 1 | 1 | 1 | 0.99998 |
| sink_loop_stability (deg) | at least 45 | 89.897 | 86.417 | 91.061 | 85.029 | 87.954 |
| level_loop_stability (deg) | at least 45 | 84.679 | 83.642 | 81.532 | 83.061 | 84.187 |
| observation_code | at most 0 | 0 | 0 | 0 | 0 | 0 |
| output_level_test_mode (V) | at least 0.3, at most 1.1 | 0.70538 | 0.61079 | 0.63244 | 0.69364 | 0.65272 |
| test_mode_loading (points) | at most 0.5 | 0.2853 | 0.1142 | 0.02095 | 0.1003 | 0.1142 |
| test_path_gain | at least 0.2 | 0.2419 | 0.265 | 0.2687 | 0.2456 | 0.265 |

Every row is met at every crossing, and none comes within 0.2 dB of a limit.

The closest figure in dB is peaking at ss_cold_high_supply, 0.87 dB from its limit.
