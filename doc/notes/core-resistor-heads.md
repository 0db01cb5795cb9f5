# One long replica resistor was not ten R2

Each res_high_po instance carries a fixed head resistance (about 115 ohm on the 2.85 um
width), so one resistor ten times as long as R2 is not ten times R2, and the replica's
current was off.

Fix: the replica resistor is ten R2 units in series.
