# M5's well junction counted twice at o

M5 sits in its own p-well (body on o) over a deep n-well on vdd, so the p-well to deep
n-well junction hangs on o. Magic extracts this junction as an area capacitance of
120 aF/um2 and nothing for its edge, well under the kit's pw2dn model (0.38 fF/um2 and
0.37 fF/um of edge). The capacitor at the top level (subcircuit well_m5) was meant to make
up the difference, but it added the kit's whole figure, 14.2 fF, on top of the 3.9 fF that
Magic had already put between o and vdd. Every run on the extracted core therefore carried
about 3.9 fF too much at o, roughly half a code of the trim.

Fix: well_m5 now adds only what Magic misses. Its capacitor is the kit's figure at o's level
times the kit's process factor for this junction (sw_func_pw_dnw_cj, 0.79 at ff and 1.21 at
ss) less Magic's fixed figure, so the extracted and the added parts together follow the kit
at every corner:

    cwell o vdd {12.65f * sw_func_pw_dnw_cj - 3.57f}

That adds 9.08 fF at tt, 6.42 fF at ff and 11.74 fF at ss.

## The split

All figures are at tt with the deep n-well at 1.8 V. o sits at 1.02 V on the old drawing
and at 1.00 V on the new one (dc bench on the extracted core), where M5 has five narrower
fingers (see the note on the hidden gate resistance) and a p-well that is wider and shorter
than before.

| Part | Old drawing | New drawing | Run |
|---|---|---|---|
| Drawn p-well (deep n-well less the n-well ring) | 24.58 um2, 23.42 um of edge | 23.18 um2, 19.96 um of edge | measured on the GDS with klayout.db |
| Kit's pw2dn at o's level | 14.2 fF | 12.65 fF | well junction bench |
| Extracted by Magic | 3.88 fF | 3.57 fF | Magic on M5's well alone |
| Added in well_m5 | 14.2 fF | 9.08 fF | the difference |
| Total at o | 18.1 fF | 12.65 fF | |

The kit's figure comes from the well junction bench with the new area and edge
(`signoff sim crossings/habfcg_crossings.toml well_junction --corner tt`, which prints
well_o_ff = 12.653). Magic's figure comes from its own extraction, run by hand with the
commands that signoff uses, of a copy of each GDS cut down to M5's well (every layer up to
li1 inside the n-well ring, no metal). It puts 3.88 fF (old) and 3.57 fF (new) between the
p-well and the deep n-well. That is about 0.155 fF per um2 of the drawn p-well, not 0.12,
because Magic's p-well reaches to about 0.72 um inside the deep n-well's edge where the drawn
n-well ring reaches 1.03 um.

The same figure can be seen in the whole cell. `signoff extract signoff/tia_core.toml
tia_core` puts 5.20 fF between o and vdd on the new drawing (5.60 fF on the old one). In a
copy whose deep n-well tap is cut from vdd, 3.77 fF of that moves to the well's own net:
the junction, and 0.20 fF of o's wiring over the n-well ring.

Note that a run with `--schematic` simulates tia_core without any extraction, so o then
carries 3.57 fF less than the kit's junction.

The follower's well in the buffer is handled the same way once the buffer is drawn. Until
then nothing of it is extracted, so the buffer keeps its full figure (28.0 fF at out).

## Wiring at o

o's wiring was measured again as in the note on the wiring capacitance. The devices' own
part is taken from Magic's extraction of each device cell alone, each terminal counted on
its net in the full cell. M1's ten drains give 2.74 fF. M5 gives 1.90 fF on the old drawing
and 2.72 fF on the new one, most of it between the p-well (o) and the poly of the gates over
the field.

| Drawing | Total on o | Devices' own | Junction (Magic) | Wiring | Wiring, with the junction at 0.12 fF/um2 |
|---|---|---|---|---|---|
| old | 14.59 | 4.64 | 3.88 | 6.07 | 7.00 |
| new | 16.36 | 5.46 | 3.57 | 7.33 | 8.12 |

All values are in fF. The last column counts the junction as that note did, so it compares
with its 7.3 fF. The new drawing adds about 1.2 fF of wiring on o, most of it the met1 gate straps
over M5's p-well, and stays inside the 10 fF budget.

These runs were made on the working tree of 2026-12-22 on commit 88587d5, with the layout
drawn by `make layout`. The old drawing is the GDS of commit 88587d5.
