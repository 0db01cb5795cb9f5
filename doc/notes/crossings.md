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

Run on commit 037ed58 with uncommitted changes.

| Row | Limit | ss_cold_low_rc | ff_hot_high_rc | ff_hot_low_supply | ss_cold_high_supply | ff_cold_low_supply_high_rc |
|---|---|---|---|---|---|---|
| bandwidth (GHz) | at least 1.2 | 3.8315 | 3.1932 | 3.3581 | 3.7058 | 3.0678 |
| bandwidth_stretch (GHz) | at least 1.6 | 3.8315 | 3.1932 | 3.3581 | 3.7058 | 3.0678 |
| peaking (dB) | at most 1.5 | 0.6196 | 0.834 | 0.2676 | 1.248 | 0.6344 |
| peaking_untrimmed (dB) | no limit | 0.3453 | 0.4343 | 0.05394 | 0.8244 | 0.2837 |
| noise (uA) | at most 1 | 0.54983 | 0.63372 | 0.63631 | 0.55555 | 0.54073 |
| output_level (V) | at least 0.3, at most 1.1 | 0.70538 | 0.61079 | 0.63244 | 0.69364 | 0.65272 |
| startup (us) | at most 5 | 0.38094 | 0.062166 | 0.17878 | 0.098642 | 0.18473 |
| startup_current | at least 0.98, at most 1.02 | 0.99996 | 0.99996 | 0.99996 | 1.0001 | 0.99999 |
| sink_loop_stability (deg) | at least 45 | 89.835 | 86.351 | 90.951 | 85.034 | 87.925 |
| level_loop_stability (deg) | at least 45 | 84.679 | 83.642 | 81.532 | 83.061 | 84.187 |

Every row is met at every crossing, and none comes within 0.2 dB of a limit.

The closest figure in dB is peaking at ss_cold_high_supply, 0.25 dB from its limit.
