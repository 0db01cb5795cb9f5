# The bench photodiode feeds about 25 uA of DC

The bench photodiode's 10 uS shunt returns to vdd, so with in near 0.33 V it carries about
15 uA into in on top of the 10 uA photocurrent. The replica did not see this current, which
raised x by 37 mV and I3 by 40 %.

Fix: a small PMOS added about one tenth of that current into the replica's input node. The
sink is now regulated from x (see the note on sink mismatch), which needs no such copy.
Note that this current follows vdd and the level of in, so it is a property of the bench
photodiode as specified.
