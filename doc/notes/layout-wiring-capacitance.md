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

| Net | Devices' own | Budget | Extracted, b015f67 | Wiring, b015f67 | Extracted, in across the rows | Wiring, in across the rows |
|---|---|---|---|---|---|---|
| o | 4.4, and 2.9 of p-well junction (24.58 um2 at 0.12 fF/um2) | 10 | 15.5 | 8.2 | 14.6 | 7.3 |
| yg | 57.7 (43.2 of Cy's plate fringe, 11.3 of its bottom plate) | 15 | 60.7 | 2.9 | 60.9 | 3.2 |
| x | 9.8 | 10 | 19.4 | 9.6 | 17.4 | 7.6 |
| y | 4.1 | 10 | 9.8 | 5.7 | 9.4 | 5.3 |
| in | 14.0 | 15 | 32.1 | 18.2 | 24.5 | 10.5 |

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

## in across the rows

Each row now carries in on a met2 track across the middle of its own diffusion, with a via
on each stripe of in, and two met3 links join the rows over the M4 drains in columns 1 and
14 of their row. The channels hold no in track, so no reach of in crosses another track, and
each row's track crosses only the other stripes and the gates of that row. The M1 track
stops at each side of the replica, and its right half has the second link. The lower channel
now starts with x next to the M2 row, and the upper one runs vss, y, inr, vg1, o.

This layout, drawn from the working tree on commit e8f0284, extracts 24.5 fF on in, 4.5 fF
under the 29.0 fF that the budget allows, and passes both DRC decks and LVS in `signoff run
signoff/tia_core.toml`. The last two columns of the table above hold its figures. The
devices' own part was measured again on it in the same way and came out as before (14.0 fF
on in, 9.8 on x, 4.4 on o, 4.1 on y, 57.7 on yg).

The floorplan proposed above was not drawn. Each single-finger row reaches its sources and
drains on one side and its gates on the other. x joins M2's drains to M3's gates, so M2's
channel must face the gates of the M3 and M4 row, and M4's drains then face the other
channel. The sources of three rows can face one channel only if two of the rows stand side
by side. x would then need a second track and a link past the M3 and M4 row, while it had
only 0.4 fF of its budget left, and the in track would be about as long as before, since it
must pass every column of the two rows side by side.

Magic charges about 40 aF per um of edge to the substrate on every metal level, so the
wiring on in follows the length of its wire and what that wire crosses, not the level. The
steps below were extracted in this order (totals in fF, summed over every capacitor on the
net):

| Layout | in | o | x | y | yg | DRC and LVS |
|---|---|---|---|---|---|---|
| e8f0284 as committed | 32.1 | 15.5 | 19.4 | 9.8 | 60.7 | clean |
| both in tracks on met3 | 32.6 | 15.6 | 19.2 | 9.8 | 60.6 | not run |
| attempt 1: the M2 row's in track across its diffusion | 30.0 | 15.5 | 17.4 | 9.8 | 60.7 | clean |
| attempt 2: every row's in track across its diffusion | 24.5 | 14.6 | 17.4 | 9.4 | 60.9 | clean |
| attempt 2 with one M1 track across the replica, one link | 25.7 | 14.6 | 17.4 | 9.3 | 61.0 | not run |

Tracks on met3 made in worse, because the via stacks add area and met3's fringe to the
substrate is no smaller. Leaving out the lower in track and the met3 link, in an extraction
only, took 6.2 fF off the wiring on in, half of it to x, beside the x track and under the
reaches from M2's drains. Attempt 1 put the M2 row's track across its diffusion in their
place and saved 2.1 fF on in and 2.0 fF on x, since M2's drains no longer cross in. Attempt
2 removed the in track of the upper channel and the 20 reaches from M4's drains and M1's
sources, which crossed two or three tracks each, and saved another 5.5 fF. Crossing the
replica's 16 stripes with one M1 track cost 1.3 fF more than the second link. The tracks
over the rows couple to the gates beneath them, and in to sinkg, vcg_f and yg rose by 1.3 fF
in all.
