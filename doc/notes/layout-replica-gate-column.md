# M3 gates dropped onto the M2 replica's stripes

With four M2 replica fingers in the middle of the M2 row, LVS found x, inr and d2d as one
net. Below the M3 and M4 row the gate of each M3 finger drops down the middle of its column
to the x track, and its met1 overlaps the source and drain reaches of the M2 finger under it
by 0.01 um. Over an M2 finger that is harmless, because its drain is x and its sources reach in on a
track across the M2 row. The replica's source and drain tracks (inr, d2d) lie between x and
sinkg, so an M3 gate above a replica finger shorts them. The single replica finger of the
first floorplan happened to sit under an M4 gate.

Fix: the common-centroid order of the M3 and M4 row now has four M4 fingers in the middle,
over the four replica fingers, and M3 sits at columns 2, 4, 6, 11, 13 and 15 (centroid
unchanged). Only M4 gates, which drop to sinkg above every M2 track, may sit over the
replica.
