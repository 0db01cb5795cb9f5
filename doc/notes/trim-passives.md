# Trim crossing held over the passives

M5's gate resistance is a fixed part in series with the 3-bit array of res_high_po units.
Production trim keeps the last code whose step overshoots at most 8.1 % at test conditions,
so the crossing (the code, interpolated, where the overshoot passes 8.1 %) sets the kept
code. With a poly fixed part (xrf, 6.6 um of res_high_po_2p85) the crossing followed the
passives. Slow transistors with low resistors and capacitors crossed near code 5, and fast
ones with high passives near code 3. The fixed part is now a PMOS held on (xpf), and the
crossing stays within 0.21 code at all five corners below.

## Why the crossing moved

We moved one group of passives at a time, at 1.8 V and 27 C, from the low to the high corner
with ss transistors and from the high to the low corner with ff ones. The kit's res and cap
corners are global, so each group was given copies of the kit's models set to the other
corner's values: res_high_po with a body sheet of 370 or 277 ohm/sq and the head at 1.125 or
0.875 times typical (the res corner changes exactly these two for this device), and
cap_mim_m3_1 at 2.23 or 1.78 fF/um² with an edge of 0.245 or 0.055 um. The copies leave the
poly's capacitance to substrate at the starting corner. The decks are the trim bench's step
deck at out, made by hand from signoff's netlists of the ss_cold_low_rc and ff_hot_high_rc
trim runs (extracted core, schematic bias, buffer and test buffer), working tree of
2026-12-22 with the 83 ps step ramp. The xrf columns ran on the old core with the old quiet
rail (186 k, 2 pF), and the xpf column on the redrawn core with the working tree's (56 k, 4
pF). The table gives each move of the crossing in codes. On the redrawn core the deck gives
3.661 where the trim bench gives 3.66.

| Group moved | ss, low to high, xrf | ff, high to low, xrf | ss, low to high, xpf |
|---|---|---|---|
| crossing with nothing moved | 5.22 | 3.05 | 3.66 |
| R2 (xr2) | +1.27 | | |
| R2's replica (xr2c, xrd, xrr) | -1.97 | | |
| R2 with its replica | -1.61 | +0.47 | -1.53 |
| R3 (xr3) | +0.08 | | |
| string units (xr0_0 to xr2_3) | -1.76 | +1.25 | -1.12 |
| fixed part (xrf) | -1.56 | +0.71 | |
| bias resistor (xres) | about +4.2 | -2.59 | above +3.3 |
| every MIM | -0.93 | +0.40 | |
| photodiode return MIMs (xcpd1, xcpd2) | -1.09 | +0.45 | |
| vtrim MIM (xctrim) | -0.13 | | |
| core MIMs (xcy, xcfs, xcfc) | +0.09 | | |
| photodiode return resistors (xrpd1, xrpd2) | -0.53 | +0.21 | |
| photodiode return, resistors and MIMs | | | -1.34 |
| core's long resistors (xry, xrfx, xrfs, xrfc) | +0.13 | | |
| bias cascode resistors (xrn, xrp) | +0.02 | | |
| xrtrim | 0.00 | | |
| buffer and test buffer resistors | +0.06 | | |
| every passive, by the copies | -1.68 | +1.14 | -0.16 |
| every passive, kit's own corner | -1.55 | +0.94 | |

With xres high at ss, code 7 reads only 5.27 %, and the step from code 6 to code 7 (1.17
points) puts the crossing near 9.4. The moves do not add up, because each one changes the
bias of the others.

At ss the string (units and xrf) alone moves the crossing by 3.3 codes. The bias gives about
4.2 back, since its current falls faster than 1/R. The beta multiplier sits in moderate
inversion, and its current went from 30.7 to 20.8 uA for 1.30 times the resistance of xres
(about R^-1.45, operating point of the bias alone at ss and low passives, 1.8 V, 27 C). R2
and its replica take 1.6 codes of that away, because M2's current is (vdd - x)/R2 and only
goes as 1/R. The photodiode's return filter takes another 1.6. Taken together, the gate
resistance that meets the target rises only as about the square root of the sheet, so a
string of one sheet cannot hold the crossing.

Between the two crossing corners the move is 2.17 codes (5.22 at ss with low passives, 3.05
at ff with high ones, same decks). Of that, the passives at ss give 1.55 and the transistors
with high passives 0.62. Every share is smaller at ff, and each one has the same sign
relative to the string's move as at ss.

## Fix

If a share f of the gate resistance at the crossing does not follow the sheet, the crossing
holds when f is about one half (one minus the square-root exponent above). The fixed part is
therefore xpf, a pfet_01v8 of W = 3.6 um and L = 0.15 um with its gate on vss and its n-well
on vtrim like the switches. Its on-resistance at 1.8 V and 27 C is 936 ohm at tt, 1032 ohm
at ss and 845 ohm at ff (operating point of the device alone). It follows the transistor
corner instead of the sheet and is higher at ss, which also pulls the slow corners' crossing
down towards the fast ones'. A poly segment in series brings the move back, so none is kept.

We tried the fixed part on the old extracted core by hand (the decks above, xrf's line
replaced):

| Fixed part | ss, low | ss, high | ff, low | ff, high | Spread |
|---|---|---|---|---|---|
| xrf, 6.6 um poly | 5.22 | 3.67 | 3.99 | 3.05 | 2.17 |
| PMOS, W 3.6 um | 3.88 | 3.76 | 3.87 | 3.61 | 0.27 |
| PMOS, W 4.5 um, and 1.5 um of poly | 3.84 | 3.45 | 3.60 | 3.16 | 0.68 |
| PMOS, W 3.2 um | 3.24 | 3.31 | 3.40 | 3.29 | 0.17 |

The width centres the range. From 3.2 to 3.6 um the crossing rose by 0.32 to 0.64 code, so
0.1 um wider moves it up by about 0.12 code. In the drawn core xpf sits in the switch row
left of xs2, 4.5 um clear of M5's deep n-well, and g5 runs to it on met2 under the units.
`signoff run signoff/tia_core.toml` passes (DRC, LVS and its row).

## Crossings before and after

Before: hand decks as above on the old extracted core, with the quiet rail of the working
tree (56 k, 4 pF). After: the trim bench (`signoff sim ... trim --samples 0`) on the redrawn
core, same tree, with xpf at 3.6 um.

| Corner | Before | After | Kept code after | Bandwidth after (GHz) | Peaking after (dB) |
|---|---|---|---|---|---|
| tt | 3.50 | 3.52 | 3 | 2.52 | 0.42 |
| ss_hot | 3.52 | 3.61 | 3 | 1.91 | 0.29 |
| ff_cold | 3.81 | 3.68 | 3 | 3.46 | 0.62 |
| ss_cold_low_rc | 4.89 | 3.66 | 3 | 2.61 | 0.55 |
| ff_hot_high_rc | 2.88 | 3.47 | 3 | 2.37 | 0.39 |
| ss_cold | not run | 3.61 | 3 | 2.09 | 0.46 |
| ff_hot | not run | 3.68 | 3 | 2.92 | 0.32 |
| ff_hot_low_supply | not run | 3.68 | 3 | 2.51 | 0.20 |
| ss_cold_high_supply | not run | 3.61 | 3 | 2.48 | 0.56 |
| ff_cold_low_supply_high_rc | not run | 3.47 | 3 | 2.20 | 0.35 |

At ff_cold, with the 4096 averages and the 7.87 % path target of those runs, the path
reading nearest the path target lies 0.75 point from it, and the highest target that the
peaking budget allows with the tester's noise is 9.41 %.

The lean trim under mismatch at ss_cold_low_rc (`trim_lean`, 30 samples, then with 4096
averages and a path target of 7.87 %) kept codes 2 to 4, with a mean and 3 sigma range of
1.30 to 4.63 (sigma 0.56 code). At tt the ac, noise, dc and power benches give 59.0 dBOhm,
0.625 uA at code 7, 0.655 V at out, 0.608 V across M2 (x - in) and 4.13 mW (7.44 mW in test
mode).

## In CI

signoff/habfcg_passives.toml runs the lean trim with 30 samples at both pairings, with the
trim at test conditions and the after-trim figures at the corner's own supply and
temperature. In the CI run of commit fd85515 (1024 averages, path target 8.01 %) the kept
code's mean and 3 sigma stay within 1.15 to 4.99, peaking within 0.11 to 0.96 dB and
bandwidth at or above 2.11 GHz. At the locked corners the same bench gives 0.89 to 4.78 at
ss_hot and 1.08 to 4.72 at ff_cold.

The nominal crossing sits at 3.5 to 3.7 everywhere, so the mean kept code is about 3 and
the low end of the 3 sigma range has the least room (0.39 code at ss_hot). A wider xpf
would centre the range, but it would also push the nominal crossing towards code 4, where
the nearest code reads close to the path's target. At ss_cold_low_rc code 4 already reads
only 0.29 point above it (make crossings on commit 3e99e47), so the code through the path
and the code at out would start to disagree there. We left xpf at 3.6 um.
