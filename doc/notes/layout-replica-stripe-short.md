# Replica drain stripe ran into an M4 drain

Reordering the tracks between the M3 and M4 row and the M1 row shorted vg1 to in. LVS found
in carrying the drain of xmp1 and an end of xry. The rows share one finger pitch, so the
drain stripe of each M1 replica finger (vg1), running down to its track, sat in the same
column as the drain stripe of an M4 finger (in) running up to a track above it.

Fix: in every shared column the track reached from the lower row must lie below the one
reached from the upper row. The tracks ran vss, y, in, inr, vg1, o from the M3 and M4 row
up, so vg1 and o lay above in. The upper channel now runs vss, y, inr, vg1, o, and in runs
across the rows instead (note on the wiring capacitance).
