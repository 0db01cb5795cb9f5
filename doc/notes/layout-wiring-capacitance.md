# First floorplan of the core over its wiring budget

The first drawn core extracted 22.8 fF on x, 36.8 fF on in and 22.4 fF on o, where the
budget beyond the devices' own is 10, 15 and 10 fF. The tracks between rows ran at a 0.6 um
pitch, M1's source and drain stripes ran side by side down past three tracks before reaching
theirs, M5 sat beyond M6 and R3 so that o crossed 17 um of the cell, and M5's deep n-well
reached 2.5 um past its guard ring (about 58 um2 of p-well on o).

Fix: M1's drain and source tracks are now the two nearest its row, M5 sits right at the end
of the M1 row, the deep n-well reaches 1.3 um past the guard ring (24.6 um2 of p-well, 23.4
um of edge), the two in tracks join at the left end of the rows, and the replica's diode
link and the M1 gate track no longer run beside each other. Wider track pitch bought almost
nothing (x and in moved by less than 0.3 fF between 0.8 and 1.2 um), because most of what
is left sits in the abutted device rows themselves.

We take the devices' own part from Magic's extraction of the same cell, flattened, with every
wire removed, each device terminal counted on the net it has in the full cell. The full-cell
totals equal the sums of the capacitors in signoff's extracted netlist. This was run once,
by hand, on the layout of commit b015f67 (eight M1 and four M2 replica fingers, xrf 2.8 um),
and the scripts that removed the wires were not kept, so CI does not repeat it:

| Net | Extracted | Devices' own | Wiring | Budget |
|---|---|---|---|---|
| o | 15.5 | 4.4, and 2.9 of p-well junction (24.58 um2 at 0.12 fF/um2) | 8.2 | 10 |
| yg | 60.7 | 57.7 (43.2 of Cy's plate fringe, 11.3 of its bottom plate) | 2.9 | 15 |
| x | 19.4 | 9.8 | 9.6 | 10 |
| y | 9.8 | 4.1 | 5.7 | 10 |
| in | 32.1 | 14.0 | 18.2 | 15 |

All values are in fF. in is 3.2 fF over. Its two tracks and the met3 link between them hold
about 50 um of wire, which the row order needs because M2's sources face one channel and
M4's drains and M1's sources face the other. With two M1 and one M2 replica fingers it was
16.9 fF. The larger replica adds six columns to the M1 row, so the in track reaches past the
M4 drains at both ends, and it lengthens the inr tracks that run beside in (in to inr rose
from 1.2 to 1.8 fF). o went from 6.5 to 8.2 fF, mostly because the vg1 track beside it now
runs over eight replica columns (o to vg1 rose from 0.6 to 1.4 fF).

Neither track pitch nor width helps much. At a 0.8 or 1.3 um pitch in moved by less than
0.3 fF, and in tracks 0.17 um wide saved 0.4 fF. Of the 18.2 fF, 7.6 fF goes to vss and the
substrate and 7.5 fF to x, o and y, along the tracks and the 30 met1 reaches from the three
rows. Bringing in under budget would need a floorplan in which M2's sources, M4's drains and
M1's sources face one channel.
