# Trim centred for the middle code clipped the kept code at ss

The redrawn M5, the well junction counted once, the 10 fF estimate at o and the photodiode's
return filter together lowered every overshoot by about six points. With xrf still at
2.1 um the tt part kept code 6. We first centred the trim as before, with the target between
codes 3 and 4 at tt.

| xrf | Target at out | Code 3 / code 4 at tt | Kept code, nominal | Kept code at 3 sigma, ss_hot | ff_cold |
|---|---|---|---|---|---|
| 2.1 um | 9.2 % | 2.35 / 4.18 % | 6 | | |
| 7.8 um | 8.1 % | 7.27 / 9.76 % | 3 (4 at ff) | 0.07 to 5.33 | 1.22 to 5.11 |
| 6.5 um | 8.1 % | 6.08 / 8.49 % | 3 (4 at ff) | 1.05 to 5.55 | 1.96 to 5.97 |
| 6.6 um | 8.1 % | 6.17 / 8.58 % | 3 (4 at ff) | 1.36 to 5.37 | 1.76 to 6.04 |

The target itself fell from 9.2 to 8.1 %, because the peaking budget with the tester's noise
allows at most 9.2 % at ff_cold (target_limit_noisy_pct), where 9.2 % gave 1.25 dB.

At 7.8 um the low end missed at ss_hot. Mismatch spreads the kept code with a sigma of
0.88 code at the ss test conditions against 0.65 at ff, and parts spread evenly over the
step below their own crossing, so the mean kept code is about half a code under the nominal
part's crossing. A nominal part centred between two codes therefore puts the mean half a
code low. For the 3 sigma range to fit within 0.5 to 6.5 at ss the nominal crossing must lie
between 3.63 and 4.37, so a nominal ss part sits close to code 4 by design.

Fix: xrf is 6.6 um, which puts the nominal crossing at about 3.8 at ss and tt and 4.3 at ff,
and the path target is taken again (7.87 %). The nearest code's reading still lies at least
0.43 point from the path target at tt, ss and ff, so the code through the path equals the
code at out with every tester, and the noisy trials stay within one code. At 6.5 um the
model's trim kept code 4 at ff with only 0.03 point to spare (see the note on the model's
return filter and stage fit), and the extra 0.1 um gives it 0.1 point.

Runs: the trim bench at tt, ss_cold and ff_cold (`signoff sim signoff/habfcg.toml trim
--samples 0`) and the lean trim bench at ss_hot and ff_cold with 30 samples, on the extracted
core, working tree of 2026-12-22.
