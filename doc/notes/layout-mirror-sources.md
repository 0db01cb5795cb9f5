# Mirror sources reached vss only through the substrate

LVS refused the first drawn core: the sources of xmi and xmn1 reached the rest of vss only
through the substrate. Their source stripes were strapped on li1 to their own guard rings,
and the rings met the vss metal of the M3 and M4 row only through the p-type substrate.

Fix: a vss line on met3 runs from the vss track of the M3 and M4 row to contacts on both
mirror rings, to rr and to the bottom plates of both filter capacitors.
