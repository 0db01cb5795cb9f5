# Follower sink too large for the hot corners

The first follower sink (50/0.5 um, then 30/0.3 um) put enough drain capacitance and noise on
out to pull the buffer's bandwidth to 4.8 GHz at the hot corners, and its noise alone was
59 uV rms at the output.

Fix: a 20/0.5 um sink with smaller drain area and a higher overdrive (Vdsat about 0.29 V),
which gives 6.0 to 8.7 GHz into 150 fF over the corners.
