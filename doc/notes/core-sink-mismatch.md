# Sink replica mismatch moved x by 86 mV

With fixed-seed mismatch at tt, x had a sigma of 86 mV (0.80 to 1.13 V over 30 samples) and
I3 ranged from 118 to 735 uA. A run that offset each device group in turn showed the cause:
the single M4D finger that set the sink through its diode (61 mV of the sigma), then the M1
and M2 replica fingers. M4D had to stay an M3-sized finger to keep x at Vgs3, so larger
replica devices or a 1:5 ratio could only reach about 55 mV.

Fix: the replica branch was removed and the ten M4 fingers take their gate from x itself
through the 0.8 us filter. The sink settles where x is the Vgs of an M4 finger at I4/10,
which is the operating point the replica gave, and the ten fingers average their mismatch.
sigma(x) fell to 6.3 mV and I3 to 431 +- 20 uA. The loop has a DC gain of about 5 and
crosses unity near 0.34 MHz with 87 to 90 degrees of margin over the corners. It lifts the
lower corner of the transimpedance from 0.22 to 0.40 MHz, below the 1 MHz start of the noise
band. A two-stage filter in the same loop gave only 57 degrees and 1.2 dB of peaking at
0.3 MHz, so the single RC was kept.
