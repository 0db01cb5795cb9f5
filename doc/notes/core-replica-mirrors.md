# I3 collapsed with a mirrored R2 replica

The first core took the sink's reference from a scaled copy of the R2 branch and carried it to
the sink through an NMOS and a PMOS mirror whose drains sat at different voltages. The sink
came out about 18 % high, and because x moves by R2 times any error in I2, I3 fell to 65 uA.

Fix: a 1:10 replica of the whole input stage (ten R2 units, one M2 finger, one M1 finger over
a small M5, one M4 finger held at the level of in). Its diode M4D drives the sink directly,
so x follows the replica's x whatever errors vg1 and vcg carry.

This replica was later removed for its mismatch (see the note on sink mismatch).
