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

We take the devices' own part from Magic's extraction of the same cell with every wire
removed, each device terminal counted on the net it has in the full cell:

| Net | Extracted | Devices' own | Wiring | Budget |
|---|---|---|---|---|
| o | 13.9 | 4.5, and 3.0 of p-well junction (24.6 um2 at 0.12 fF/um2) | 6.5 | 10 |
| yg | 60.8 | 57.8 (43.2 of Cy's plate fringe, 11.3 of its bottom plate) | 3.0 | 15 |
| x | 18.9 | 9.8 | 9.1 | 10 |
| y | 9.5 | 4.1 | 5.5 | 10 |
| in | 30.9 | 14.0 | 16.9 | 15 |

All values are in fF. in stays 1.9 fF over. Its two tracks and the met3 link between them
hold 50 um of wire, which the row order needs because M2's sources face one channel and
M4's drains and M1's sources face the other.
