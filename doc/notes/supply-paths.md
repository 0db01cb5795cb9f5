# Supply paths to out

The front end is single-ended, so whatever vdd does reaches out unless each path is cut or
cancelled. The supply bench (benches/supply.spice) puts 1 V of AC on vdd with the
photocurrent held at 10 uA DC and sweeps from 10 kHz to 1.2 GHz. For every trim code it prints
the largest gain from vdd to out between 100 kHz and 1.2 GHz (vdd_to_out_db), the largest gain
in each of four bands, and the supply ripple allowed in each band. A high trim pin is pulled up
through 1 kohm from vdd itself, so the supply also reaches the trim switches' gates. The
photodiode returns through vpd's own 1 nH bond wire and 60 fF pad, as in every bench. The
project row asks for at most -12 dB at every corner.

## Where the supply gets in

| Path | Node | Treatment |
|---|---|---|
| M5's gate string | vtrim | 56 kohm and 4 pF off vdd (0.7 MHz), in bias |
| R2 at x | vdd | stays on vdd, it carries 0.4 to 0.55 mA |
| M6's R3 and drain | vdd | stays on vdd, it cancels a large part of R2's term |
| photodiode's 200 fF | vpd | two-pole filter to vss (300 ohm, 1 pF, 700 ohm, 3 pF), 51 MHz at tt, in bias |
| follower's drain | fdrain | native cascode, gate filtered off vdd (450 kohm, 2 pF), in buffer |
| M5's and the follower's wells | vdd | stay on vdd |
| M5's drain, the reference lines, the bias, the test path | vdd | small, left alone |

M5's string carries no DC current, so it can hang from a filter. The trim switches' n-wells
share vtrim, so no p+ junction forward-biases when vdd falls faster than the filter. The deep
n-wells stay on vdd.

R2 cannot be filtered. Above the sink loop the main loop holds x to about a fifth of a supply
step, so most of vdd/R2 flows through M2 and M1 into o. R3 lifts y with vdd against M3's
inversion of x, and that cancels a good part of R2's term from a few MHz up. Below that the
sink loop and Cy's corner turn R2's and R3's terms on with different phase, and the core's
own term (everything but the string) peaks at -3 to -4 dB between 270 and 440 kHz. The
string's term, filtered at vtrim, is about as large there and of nearly opposite phase, so
the sum falls to -7 to -8.6 dB, with its peak at 100 to 180 kHz.

The string's corner is a compromise between two edges. A lower corner removes the string's
term below 1 MHz, and with it the cancellation, so the core's own term shows. A higher corner
lets the string through near 1 MHz, where it no longer cancels anything (with 4.7 kohm and
1 pF the gain reaches 0 dB near 3 MHz at tt). Of the settings tried, 46 to 65 kohm with 4 pF
(0.85 to 0.6 MHz) stay within 0.25 dB of the kept 56 kohm at the worst corner, and 56 kohm
keeps 1.9 dB between the two edges at ff_hot. The larger capacitor also takes 0.1 to
0.2 dB off the gain above 100 MHz. The smaller resistor's own noise adds 0.0007 uA to the
noise at code 7 (0.6188 to 0.6195 uA at tt, own_noise_code7_ua of the supply bench).

The photodiode's term is flat above its filter's corner and falls above the second pole. The
path budget of attempt 4 (schematic, 1 MHz up) put it at about -25 dB near 100 to 200 MHz and
the core group of R2, R3 and M6 at -7.2 dB alone at ff_hot.

## Results

`signoff sim signoff/habfcg.toml supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0`, working tree of 2026-12-22 (trim array with its PMOS fixed part), tia_core
extracted from build/gds/tia_core.gds. The CI run of commit fd85515 gives the same figures
within 0.01 dB. Largest gain from vdd to out between 100 kHz and 1.2 GHz, in dB:

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | -7.98 | -7.21 | -8.10 | -7.86 | -8.55 |
| 1 | -7.99 | -7.22 | -8.11 | -7.87 | -8.56 |
| 2 | -7.99 | -7.21 | -8.10 | -7.87 | -8.56 |
| 3 | -8.00 | -7.22 | -8.11 | -7.88 | -8.57 |
| 4 | -7.98 | -7.21 | -8.10 | -7.87 | -8.55 |
| 5 | -8.00 | -7.22 | -8.11 | -7.88 | -8.57 |
| 6 | -7.99 | -7.22 | -8.10 | -7.87 | -8.56 |
| 7 | -8.00 | -7.23 | -8.11 | -7.88 | -8.57 |
| where | 139 kHz | 121 kHz | 106 kHz | 184 kHz | 160 kHz |

The same run by band, the largest over the codes (code 0 below 1 MHz, code 7 above):

| Band | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 100 kHz to 1 MHz | -8.0 | -7.2 | -8.1 | -7.9 | -8.6 |
| 1 to 10 MHz | -11.8 | -13.5 | -12.6 | -11.9 | -10.4 |
| 10 to 100 MHz | -12.8 | -13.8 | -13.6 | -12.7 | -11.4 |
| 100 MHz to 1.2 GHz | -12.1 | -13.5 | -13.3 | -11.5 | -10.4 |

The row is missed at every corner, by 3.4 to 4.8 dB, below 1 MHz. From 1 MHz up the largest
gain is -11.8 dB at tt and -10.4 dB at ff_hot, against -11.9 and -10.2 dB with the former
186 kohm and 2 pF on the same tree (hand-run deck below).

## The string's corner

The supply bench's deck was run by hand at each corner with xrtrim and xctrim changed in its
netlist, on the same tree as the results. Worst code, in dB:

| xrtrim, xctrim | Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot, 1 to 10 MHz |
|---|---|---|---|---|---|---|---|
| 186 kohm, 2 pF (former) | 0.43 MHz | -7.05 | -6.29 | -7.12 | -7.05 | -7.69 | -12.4 |
| 112 kohm, 2 pF | 0.69 MHz | -7.93 | -7.16 | -8.05 | -7.82 | -8.51 | -10.5 |
| 93 kohm, 2 pF | 0.83 MHz | -8.16 | -7.39 | -8.28 | -8.03 | -8.72 | -8.9 |
| 65 kohm, 4 pF | 0.60 MHz | -7.76 | -6.98 | -7.87 | -7.67 | -8.35 | -11.8 |
| 56 kohm, 4 pF (kept) | 0.70 MHz | -7.98 | -7.21 | -8.10 | -7.86 | -8.55 | -10.4 |
| 46 kohm, 4 pF | 0.85 MHz | -8.20 | -7.43 | -8.32 | -8.06 | -8.74 | -8.7 |

Lower corners were tried earlier on the same day at tt and ff_hot only, and every one is worse:
372 kohm with 2 pF gives -5.45 and -6.22 dB, 744 kohm with 2 pF -4.25 and -5.01 dB, and 1.1 Mohm
with 8 pF -3.38 and -4.02 dB. Above 0.85 MHz the 1 to 10 MHz band takes over and rises fast
(93 kohm to 74 kohm with 2 pF moves ff_hot from -8.7 to -7.0 dB).

The split between the string and the rest comes from hand-run decks of the same day. out and
vtrim were written out as complex values at 186 and 372 kohm with 2 pF, and out was solved at
every frequency as a part that follows vtrim plus a part that does not. That split predicts
the kept setting within 0.01 dB at its worst point. With it, an ideal one-pole filter at its
best corner (0.75 MHz) gives -7.6 dB at ss_cold, and neither two real poles, a complex pair
nor a lag-lead network does better, so no passive filter on vtrim closes the row.

## Start-up

The startup bench prints out_settle_us, the time from vdd reaching 90 % until out stays within
1 mV of the steady copy's out. `signoff sim signoff/habfcg.toml startup --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, same tree, in us:

| Ramp | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 10 ns | 12.2 | 15.2 | 15.4 | 9.6 | 9.8 |
| 100 us | 14.1 | 15.0 | 15.5 | 13.0 | 13.3 |

Every corner settles within 20 us. The string's filter does not set this time. With the former
186 kohm and 2 pF the hand-run decks give the same figure within 0.1 us at tt and ss_hot, and
what remains is the core's and the buffer's slow loops. The function bench at tt on the same
tree gives 0.0011 mV of drift before the record and a 97.4 % eye.

## Supply noise and ripple

The bench refers the gain from vdd to out to the input through the transimpedance at every
frequency and prints what fills the noise row's 1.0 uA, added in power to the circuit's own
noise at code 7 (the noisiest code). supply_noise_allowed_nv is the white density allowed from
1 MHz to 1.2 GHz. Each ripple_*_mv is the rms of white ripple confined to one band, with the
other bands quiet. The noise row covers 1 MHz to 1.2 GHz only, so the figure below 1 MHz
carries the same measure down past the row's band. The IP's own transimpedance falls there,
which is why that band allows so little. Lowest over the codes, from the results' run:

| Corner | Own noise at code 7 | White, 1 MHz to 1.2 GHz | 100 kHz to 1 MHz | 1 to 10 MHz | 10 to 100 MHz | 100 MHz to 1.2 GHz |
|---|---|---|---|---|---|---|
| tt | 0.620 uA | 90 nV/sqrt(Hz) | 0.91 mV | 3.40 mV | 3.16 mV | 3.11 mV |
| ss_cold | 0.525 uA | 131 nV/sqrt(Hz) | 1.21 mV | 4.69 mV | 4.24 mV | 4.57 mV |
| ss_hot | 0.579 uA | 132 nV/sqrt(Hz) | 1.78 mV | 4.76 mV | 4.33 mV | 4.62 mV |
| ff_cold | 0.675 uA | 61 nV/sqrt(Hz) | 0.41 mV | 2.38 mV | 2.29 mV | 2.11 mV |
| ff_hot | 0.716 uA | 58 nV/sqrt(Hz) | 0.58 mV | 2.27 mV | 2.17 mV | 2.01 mV |

## Attempts

The row's band started at 1 MHz for the first four attempts, which ran the command of the
results with --schematic on the working tree of 2026-12-22. The fifth ran on the extracted
core with the band from 100 kHz. Worst code at each corner, in dB:

| Attempt | Band | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 88587d5 as committed (400 kohm string, 2.1 kohm and 1 pF at vpd) | from 1 MHz | -9.5 | -11.1 | -10.9 | -8.4 | -7.6 |
| 1: follower cascode (lvt), vpd filter 2.1 kohm and 1.4 pF (54 MHz) | from 1 MHz | -11.6 | -13.1 | -13.7 | -10.7 | -10.5 |
| 2: string at 186 kohm, vpd filter two poles of 1.1 kohm and 1 pF (57 MHz) | from 1 MHz | -12.7 | -14.0 | -13.9 | -12.3 | -11.2 |
| 3: vpd filter two poles of 1.1 kohm and 1.1 pF (52 MHz) | from 1 MHz | -12.8 | -14.1 | -14.0 | -12.4 | -11.3 |
| 4: vpd filter 300 ohm, 1 pF, 700 ohm, 3 pF (51 MHz), native cascode | from 1 MHz | -12.4 | -13.5 | -13.3 | -12.1 | -10.9 |
| 4 on the extracted core (hand-run deck) | from 100 kHz | -7.05 | -6.29 | -7.12 | -7.05 | -7.69 |
| 5: string at 56 kohm and 4 pF (0.7 MHz) | from 100 kHz | -7.98 | -7.21 | -8.10 | -7.86 | -8.55 |

Attempt 1 removed most of the follower's term. Attempt 2 moved the string's corner to
0.43 MHz so that its residual cancelled R2's term at 1 MHz, and steepened the photodiode
filter. Attempt 3 brought the photodiode's corner down to the 50 MHz floor. Attempt 4 gave up
0.4 dB to keep the photodiode's signal (see the note on the photodiode's return) and to keep
the follower out of triode at ss_cold (see the note on the follower's cascode). On the
extracted core the CI run of commit 43429dc gave -10.32 dB at ff_hot from 1 MHz.

Counting from 100 kHz, attempt 4's gain had only moved below the band: -7.1 dB at 160 kHz at
tt. Attempt 5 raised the string's corner to 0.7 MHz, where the string cancels more of the
core's term below 1 MHz, and gained 0.8 to 0.9 dB at every corner. From 1 MHz up it gains
0.16 dB at ff_hot, the worst corner there, and loses at most 0.55 dB (ss_hot, to -12.6 dB).

With the core's own term at -3 to -4 dB near 0.3 to 0.4 MHz at every corner, -12 dB from
100 kHz is out of reach through the bias's filters, and from 1 MHz up the core group still
limits ff_hot to about -10.4 dB. The places to look are in tia_core: the turn-on of R2's and
R3's terms (the sink loop against Cy's corner), and a reference output for the limiting
amplifier, which sees the same supply terms.
