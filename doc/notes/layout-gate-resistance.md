# Gate resistance of M5 and M6 hidden from every simulation

The kit's MOS models carry no gate resistance (rgatemod = 0), and signoff extracts
capacitance only, so the poly and contact resistance of a drawn gate appears in no bench.
M5 was drawn as one 7 um by 0.6 um finger with its gate contacted at one end through one
licon, which hid about 357 ohm at tt and 458 ohm at high resistors in series with the trim
string. One code step of the trim is about 220 ohm, so the trim had been centred with one
and a half steps missing. M6 (4 um by 0.15 um, one finger, one licon at one end) hid about
630 ohm in series with R3, which is 1 kohm.

Fix: both devices are now drawn as several fingers whose gates are joined at both ends.
At each end a poly bar runs across every finger under a row of licons, with an li1 bar
over the licons, an mcon over each gate and a met1 bar over the mcons. A met1 link joins the
two bars beside the first stripe. On M5 every gate end has two licons side by side. One
0.6 um gate fits only one licon, so the bar is what makes room for the second. On M6 every
gate end has one licon, because the 0.48 um finger pitch leaves no room for more.

| Device | Before | After |
|---|---|---|
| M5 | 7 um by 0.6 um, one finger, one licon at one end | five fingers of 1.4 um by 0.6 um, two licons at each end of each gate |
| M6 | 4 um by 0.15 um, one finger, one licon at one end | four fingers of 1.0 um by 0.15 um, one licon at each end of each gate |

## How the figures are computed

The kit's own figures are the parameters rp1 (poly sheet resistance), rcp1 (one licon on
poly) and rcl1 (one mcon) in the PDK's resistor and capacitor corner sets
(libs.tech/combined/rescap, typical and high resistance with high capacitance, the set that
the ss corners load):

| Parameter | tt | High R |
|---|---|---|
| rp1, poly | 48.2 ohm/sq | 53.52 ohm/sq |
| rcp1, licon on poly | 145.28 ohm | 213.88 ohm |
| rcl1, mcon | 9.3 ohm | 18.61 ohm |

A gate of width W and length L fed from one end acts as a distributed line of
rp1·W/(3L). Fed from both ends, it is a quarter of that. Each end adds rcp1/k for k licons,
the two ends are in parallel, and the fingers are in parallel. Two smaller terms are listed
apart: the poly between the licon row and the channel (0.19 um of 0.6 um on M5, and on M6
the 0.11 um neck of 0.15 um plus part of the head, about one square in all), and one mcon
at each gate end. The li1 and met1 bars add well under one ohm.

| Device | Corner | Distributed poly | Licons | Poly to channel | mcon | Total |
|---|---|---|---|---|---|---|
| M5 before | tt | 187.4 | 145.3 | 15.3 | 9.3 | 357 ohm |
| M5 before | high R | 208.1 | 213.9 | 17.0 | 18.6 | 458 ohm |
| M5 after | tt | 1.9 | 7.3 | 1.5 | 0.9 | 11.6 ohm |
| M5 after | high R | 2.1 | 10.7 | 1.7 | 1.9 | 16.3 ohm |
| M6 before | tt | 428.4 | 145.3 | 47.0 | 9.3 | 630 ohm |
| M6 before | high R | 475.7 | 213.9 | 52.2 | 18.6 | 760 ohm |
| M6 after | tt | 6.7 | 18.2 | 5.9 | 1.2 | 31.9 ohm |
| M6 after | high R | 7.4 | 26.7 | 6.5 | 2.3 | 43.0 ohm |

For example, M5 after the change at high R: each gate is 53.52 · 1.4 / (12 · 0.6) =
10.4 ohm of poly fed from both ends, and two licons at each end give 213.88 / 4 = 53.5 ohm,
so the five fingers together give (10.4 + 53.5) / 5 = 12.8 ohm before the two small terms.

M5 now hides 11.6 ohm at tt and 16.3 ohm at high R, under the 20 ohm (a tenth of a code step)
that the trim allows. M6 hides 32 to 43 ohm, 3.2 to 3.8 % of R3, where R3 itself moves by
about 14 % between tt and high R. Getting M6 under 20 ohm would take eight fingers of 0.5 um,
whose 0.5 um stripes leave no room for its two tracks.

## What the straps cost

The poly, li1 and met1 bars lie over M5's own p-well, which is o, so they add capacitance
from g5 to o in parallel with Cgs5 (about 21 fF). Magic extracts 2.94 fF between g5 and o
on the new drawing and 0.65 fF on the old one. An extraction of M5's well alone, cut from
each drawing with everything above li1 removed, puts 1.65 fF (new) and 0.40 fF (old) of
that on the poly and li1. This moves the trim the way a larger gate resistor does, by about
a tenth of Cgs5, while the hidden resistance that was removed was about one and a half
steps. The trim must be centred again on the redrawn core in any case.

Narrower fingers also need a little more gate voltage. A diode-connected M5 carrying
100 uA needs 0.768 V as five 1.4 um fingers and 0.745 V as one 7 um finger at tt, so o now
sits at 1.00 V instead of 1.02 V (dc bench on the extracted core). The schematic writes M5 as
nf=5 and the extraction gives five separate fingers. These agree exactly at tt and to 2.5 mV
at ss and ff, in a hand-run ngspice deck with signoff's start-up settings.

The figures above come from the working tree of 2026-12-22 on commit 88587d5:
`make layout`, then `signoff extract signoff/tia_core.toml tia_core` for the whole cell, and
Magic's extraction (the script that signoff writes, run by hand) of M5's well cut from the
old and the new GDS.
