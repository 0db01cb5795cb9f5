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

Run on commit f2e2d4c.

| Row | Limit | ss_cold_low_rc | ff_hot_high_rc | ff_hot_low_supply | ss_cold_high_supply | ff_cold_low_supply_high_rc |
|---|---|---|---|---|---|---|
| bandwidth (GHz) | at least 1.2 | 2.9046 | 2.6262 | 2.734 | 2.8326 | 2.4465 |
| bandwidth_stretch (GHz) | at least 1.6 | 2.9046 | 2.6262 | 2.734 | 2.8326 | 2.4465 |
| peaking (dB) | at most 1.5 | 0.3339 | 0.5085 | 0.1911 | 0.6464 | 0.3843 |
| peaking_untrimmed (dB) | no limit | 0.4802 | 0.8248 | 0.3321 | 0.9784 | 0.6176 |
| noise (uA) | at most 1 | 0.5501 | 0.63177 | 0.63529 | 0.55474 | 0.5396 |
| output_level (V) | at least 0.3, at most 1.1 | 0.70538 | 0.61079 | 0.63244 | 0.69364 | 0.65272 |
| startup (us) | at most 5 | 0.38108 | 0.061513 | 0.17857 | 0.09948 | 0.18476 |
| startup_current | at least 0.98, at most 1.02 | 1 | 1 | 1 | 0.99992 | 0.99998 |
| sink_loop_stability (deg) | at least 45 | 89.9 | 86.42 | 91.064 | 85.032 | 87.956 |
| level_loop_stability (deg) | at least 45 | 84.679 | 83.642 | 81.532 | 83.061 | 84.187 |

Every row is met at every crossing, and none comes within 0.2 dB of a limit.

The closest figure in dB is peaking at ss_cold_high_supply, 0.85 dB from its limit.
