# Buffer bias took 13 us to settle

Four RC filters in series on the buffer's bias path (three bias lines and a separate filter
on the gate line) took 13 us to settle after power-up, each about 0.9 us.

Fix: the separate gate-line filter was dropped, because Rb with Cb already filters the gate
bias at 174 kHz. The buffer now settles in about 9 us after a 1 us supply ramp (11.5 us at
ss_hot). Note that a 1 us filter needs about 4.6 us alone to reach 1 %, so settling of a few
microseconds per filtered line is inherent in the plan's filter rule.
