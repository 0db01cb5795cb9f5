# Supply paths to out

The front end is single-ended, so whatever vdd does reaches out unless each path is cut or
cancelled. The supply bench (benches/supply.spice) puts 1 V of AC on vdd with the
photocurrent held at 10 uA DC and prints, for every trim code, the largest gain from vdd to
out between 1 MHz and 1.2 GHz (vdd_to_out_db). A high trim pin is pulled up through 1 kohm
from vdd itself, so the supply also reaches the trim switches' gates. vpd has its own 1 nH
bond wire and 60 fF pad in this bench only. The project row asks for at most -12 dB at every
corner.

## Where the supply gets in

| Path | Node | Treatment |
|---|---|---|
| M5's gate string | vtrim | 186 kohm and 2 pF off vdd (0.43 MHz), in bias |
| R2 at x | vdd | stays on vdd, it carries 0.4 to 0.55 mA |
| M6's R3 and drain | vdd | stays on vdd, it cancels a large part of R2's term |
| photodiode's 200 fF | vpd | two-pole filter to vss (300 ohm, 1 pF, 700 ohm, 3 pF), 51 MHz at tt, in bias |
| follower's drain | fdrain | native cascode, gate filtered off vdd (450 kohm, 2 pF), in buffer |
| M5's and the follower's wells | vdd | stay on vdd |
| M5's drain, the reference lines, the bias, the test path | vdd | small, left alone |

M5's string carries no DC current, so it can hang from a slow filter. The trim switches'
n-wells share vtrim, so no p+ junction forward-biases when vdd falls faster than the filter.
The deep n-wells stay on vdd. A well tied through the string's 186 kohm would drop by volts
under a substrate current, and M5's 14 fF into o costs only -41 dB at 100 MHz.

R2 cannot be filtered. Above the sink loop the main loop holds x to about a fifth of a supply
step, so most of vdd/R2 flows through M2 and M1 into o (about -7 dB on its own). R3 lifts y
with vdd against M3's inversion of x, and that cancels a good part of R2's term. Below about
3 MHz the cancellation fades, because the sink loop and Cy's corner (both near 0.3 to
0.4 MHz) turn R2's and R3's terms on with different phase. M5's filtered string then adds a
term of nearly opposite phase. We picked the string's corner for that: with 186 kohm the
1 MHz edge no longer sets the figure, and 140 to 280 kohm give the same worst figure, so the
choice does not hinge on the resistor's spread. With the original 400 kohm the band edge at
1 MHz was the worst point at tt (-11.6 dB).

The photodiode's term is flat above the filter's corner, since the filter falls as fast as
the 200 fF coupling into in rises. A second pole makes it fall above the corner. The corner
must stay at 50 MHz or above, which sets the term near 100 to 200 MHz at about -25 dB.

## Results

`signoff sim signoff/habfcg.toml supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--schematic --samples 0`, working tree of 2026-12-22 on commit 88587d5, tia_core from its
schematic. Gain from vdd to out in dB, largest between 1 MHz and 1.2 GHz:

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | -12.8 | -13.9 | -13.7 | -12.6 | -11.4 |
| 1 | -12.6 | -13.7 | -13.5 | -12.3 | -11.2 |
| 2 | -12.7 | -13.8 | -13.6 | -12.4 | -11.2 |
| 3 | -12.5 | -13.6 | -13.4 | -12.2 | -11.0 |
| 4 | -12.8 | -13.8 | -13.7 | -12.5 | -11.3 |
| 5 | -12.5 | -13.6 | -13.5 | -12.2 | -11.1 |
| 6 | -12.6 | -13.7 | -13.5 | -12.3 | -11.1 |
| 7 | -12.4 | -13.5 | -13.3 | -12.1 | -10.9 |

The worst point lies between 110 and 290 MHz at every corner. The row is met at tt, ss_cold,
ss_hot and ff_cold (there by only 0.05 dB) and missed at ff_hot by 1.1 dB. On commit
88587d5 the same bench gave -9.5 dB at tt and -7.6 dB at ff_hot.

## On the extracted core

The tables above come from the schematic of tia_core. CI runs the same bench on the
extracted core, where the figures are worse at the two ff corners and near 1 GHz. In the CI
run of commit 43429dc, the largest gain over the codes (code 7 at every corner) was:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| every code | -12.05 | -13.49 | -13.33 | -11.40 | -10.32 |
| where | 828 MHz | 130 MHz | 136 MHz | 1146 MHz | 1044 MHz |
| code 3 | -12.53 | -13.61 | -13.45 | -12.21 | -11.06 |

On the extracted core code 7 peaks near the top of the band at tt and at both ff corners,
0.5 to 1 dB above the lower codes, which still peak near 130 to 170 MHz as on the schematic.
The cause of that high-frequency rise was not isolated. The row's best figure is therefore
-10.32 dB at ff_hot, not the schematic's -10.9 dB, and the pending entry quotes it.

## Path budget

Each vdd terminal of the netlist was moved onto its own source, in a copy of the bench's deck
outside the project, and the AC was put on one path at a time. The paths' transfers add as
phasors to the total (checked to 1e-9). The first table gives each path alone, the largest
over the band and over codes 0, 3 and 7, in dB. The second gives the change in the bench's
figure when that one path is held quiet, which is what removing it would buy.

| Path alone | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| R2 | -5.4 | -5.5 | -5.1 | -6.3 | -5.5 |
| R3 | -7.0 | -7.1 | -6.4 | -6.1 | -6.6 |
| R2, R3 and M6's drain | -8.0 | -8.8 | -9.9 | -6.7 | -7.2 |
| M5's string (vtrim) | -10.6 | -11.7 | -12.3 | -9.0 | -9.5 |
| M5's well | -21.2 | -17.9 | -17.5 | -26.5 | -25.5 |
| M5's drain | -25.6 | -24.8 | -24.6 | -27.4 | -26.7 |
| photodiode (vpd) | -25.9 | -26.8 | -26.6 | -25.6 | -24.8 |
| follower's well | -30.1 | -27.1 | -26.2 | -34.3 | -33.3 |
| reference lines (vg1, vcg) | -29.3 | -31.1 | -31.3 | -26.4 | -27.2 |
| trim pins | -33.4 | -33.8 | -32.5 | -34.2 | -31.9 |
| follower's drain | -35.6 | -36.6 | -34.8 | -35.6 | -33.8 |
| cascode gate line | -39.8 | -43.4 | -43.8 | -34.3 | -35.1 |
| bias | -55.1 | -55.3 | -56.4 | -53.6 | -54.1 |

| Path held quiet | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| R2, R3 and M6's drain with M5's string | -3.6 | +0.1 | +0.5 | -7.3 | -7.2 |
| photodiode (vpd) | -1.3 | -1.8 | -1.7 | -1.2 | -1.0 |
| M5's drain | -0.5 | -0.5 | -0.6 | -0.2 | -0.4 |
| trim pins | -0.4 | -0.4 | -0.4 | -0.4 | -0.4 |
| follower's drain | -0.3 | -0.3 | -0.3 | -0.3 | -0.4 |
| M5's well | +0.8 | +0.7 | +1.0 | +0.6 | +0.5 |
| M6's drain | +0.7 | +0.6 | +0.7 | +0.7 | +0.7 |
| M5's string alone | +5.0 | +5.3 | +4.3 | +5.9 | +4.3 |
| R3 alone | +7.7 | +8.7 | +8.9 | +6.6 | +6.2 |

A positive entry means the path cancels part of another, so it must stay. The largest terms
taken alone (R2, R3, the string) peak at 1 MHz, where they largely cancel each other, so the
first table overstates them. What sets the figure at ff_hot is the core group: held quiet, it
would take the figure down by 7 dB. The photodiode's filter is worth 1 to 2 dB and everything
else under half a dB. Apart from M5's string, every path that the bias and the buffer
control is now below -24 dB.

## Attempts

Every attempt was run with the command above on the working tree of 2026-12-22, and the
figure is the worst code at each corner.

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 88587d5 as committed (400 kohm string, 2.1 kohm and 1 pF at vpd) | -9.5 | -11.1 | -10.9 | -8.4 | -7.6 |
| 1: follower cascode (lvt), vpd filter 2.1 kohm and 1.4 pF (54 MHz) | -11.6 | -13.1 | -13.7 | -10.7 | -10.5 |
| 2: string at 186 kohm, vpd filter two poles of 1.1 kohm and 1 pF (57 MHz) | -12.7 | -14.0 | -13.9 | -12.3 | -11.2 |
| 3: vpd filter two poles of 1.1 kohm and 1.1 pF (52 MHz) | -12.8 | -14.1 | -14.0 | -12.4 | -11.3 |
| 4: vpd filter 300 ohm, 1 pF, 700 ohm, 3 pF (51 MHz), native cascode | -12.4 | -13.5 | -13.3 | -12.1 | -10.9 |

Attempt 1 removed most of the follower's term, and the 1 MHz edge then set the figure.
Attempt 2 moved the string's corner to 0.43 MHz, so its residual cancels R2's term at the
band edge, and steepened the photodiode filter, so ff_hot moved to 150 to 250 MHz. Attempt 3
brought the photodiode's corner down to 52 MHz, which is as far as the 50 MHz floor allows.
Attempt 4 gives up 0.4 dB for two reasons. vpd's last capacitor had to grow so that the
photodiode keeps its signal (see the note on the photodiode's return), and a larger return
capacitor also couples vpd's ripple more fully into in. The lvt cascode left the follower in
triode at ss_cold (see the note on the follower's cascode), and the native device that
replaced it isolates a little less.

With the core group at -7.2 dB alone at ff_hot and about -14 dB in the middle of the band,
-12 dB at ff_hot is out of reach single-ended while tia_core stays as it is. The row stays
open with its best figure of -10.9 dB at ff_hot. A reference output for the limiting
amplifier, which sees the same supply terms, is the later step. Within the core, a closer
match between the turn-on of R2's and R3's terms (the sink loop against Cy's corner) and a
stronger R3 term at high frequency would be the places to look.

## Supply noise that keeps the noise row

The noise row allows 1.0 uA rms at the input from 1 MHz to 1.2 GHz. The supply bench refers
the gain from vdd to out to the input through the transimpedance at every frequency,
integrates its square over the band, and prints the white supply noise density that, added
in power to the circuit's own noise at code 7 (the noisiest code), fills the 1.0 uA
(supply_noise_allowed_nv). The table gives the lowest value over the codes, from the same run
as the results above.

| Corner | Own noise at code 7 | Allowed supply noise density | Same, in band rms |
|---|---|---|---|
| tt | 0.620 uA | 89 nV/sqrt(Hz) | 3.1 mV |
| ss_cold | 0.524 uA | 129 nV/sqrt(Hz) | 4.5 mV |
| ss_hot | 0.578 uA | 132 nV/sqrt(Hz) | 4.6 mV |
| ff_cold | 0.675 uA | 60 nV/sqrt(Hz) | 2.1 mV |
| ff_hot | 0.716 uA | 58 nV/sqrt(Hz) | 2.0 mV |

For the datasheet, vdd must carry at most 58 nV/sqrt(Hz) of white noise from 1 MHz to
1.2 GHz (2.0 mV rms in band). Noise that is not white must be weighted by the gain, which
peaks between 100 and 300 MHz.
