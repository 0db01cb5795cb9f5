# Number of averages at each trim code

Production trim averages 1024 steps at each code, which takes 0.16 s a part (8 codes at
20 µs a step). Test time scales with the number, so we keep it as small as the peaking
budget and the code-distance row allow. The stimulus edge is taken as testers quote it
(50 ± 15 ps from 20 to 80 %, driven as an 83 ± 25 ps ramp), and the targets are 8.1 % at
out and 8.01 % through the path.

## Runs

The trim bench ran at tt, ss_cold, ss_hot, ff_cold and ff_hot (`signoff sim
signoff/habfcg.toml trim --samples 0`), and the trials bench at tt, ss_cold and ff_cold,
both on the working tree of 2026-12-22 with the string's PMOS fixed part (xpf, 3.6 µm) and
4096 averages. A scratch script, not kept, then read each run's saved steps and its noise
density at the tester again with other numbers of averages, using the benches' own seeds
(400 draws with seed 46 for the reading's spread, 1000 trials with seed 52). At 4096 it
gives exactly what the benches printed, so every number of averages is compared on one
circuit state.

## Peaking budget

The budget is the peaking of a part trimmed exactly to the target, plus 0.37 of the code
step's peaking, plus the noise's share (three standard deviations of the reading at the
local slope of peaking against the path's reading). It must stay at or under 1.2 dB.

| Averages | Test time a part | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 256 | 0.04 s | 0.89 dB | 0.88 dB | 0.67 dB | 1.28 dB | 0.87 dB |
| 512 | 0.08 s | 0.83 dB | 0.83 dB | 0.63 dB | 1.19 dB | 0.80 dB |
| 1024 | 0.16 s | 0.78 dB | 0.79 dB | 0.59 dB | 1.13 dB | 0.75 dB |
| 2048 | 0.33 s | 0.75 dB | 0.77 dB | 0.57 dB | 1.09 dB | 0.71 dB |
| 4096 | 0.66 s | 0.73 dB | 0.75 dB | 0.55 dB | 1.06 dB | 0.69 dB |

At ff_cold the budget without noise is 0.98 dB (0.86 dB of peaking at the target and a
step of 0.35 dB). The noise's share there is 0.21 dB at 512 averages and 0.15 dB at 1024.
512 averages meet 1.2 dB by only 0.007 dB, while the spread that sets the share is itself
estimated from 400 draws, with a scatter of about 3.5 % (0.007 dB), so we do not take 512
as keeping the budget. 1024 leaves 0.07 dB.

## Code distance

The row asks that no noisy trial keeps a code two or more from the noiseless code. Share
of the 1000 trials one code away, at 35, 50 and 65 ps (20 to 80 %):

| Averages | tt | ss_cold | ff_cold |
|---|---|---|---|
| 256 | 5 / 4.3 / 4.6 % | 2.8 / 4.7 / 5.9 % | 7.2 / 13.5 / 26 %, and some two codes away at 65 ps |
| 512 | 0.6 / 0.4 / 1.2 % | 0.1 / 1.3 / 2.4 % | 1.4 / 6.5 / 21.2 % |
| 1024 | 0 / 0 / 0.2 % | 0 / 0.2 / 0.4 % | 0.4 / 2.1 / 13.8 % |
| 2048 | 0 / 0 / 0 % | 0 / 0 / 0 % | 0 / 0.2 / 5.6 % |

The row holds from 512 averages up. At ff_cold with the slow edge, code 4 reads closest to
the target, so a noisy reading most often keeps it there.

## Before the re-centring

With the poly fixed part, the 83 ps ramp and the former targets, the same method gave
1.18 dB at ff_cold with 4096 averages and 1.21 dB with 2048, because code 4 read only
0.14 point under the target there. The re-centred string puts the nearest codes 0.6 to 1.0
point from the path's target at tt, ss_cold and ff_cold (path_margin_pts of the trials
bench), and that is what lets the number fall.
