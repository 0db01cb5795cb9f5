# Power-up transient took five minutes and had not settled

The first function bench ran its whole power-up at a 20 ps maximum step (ngspice also limits
the step to tstep unless a larger maximum is given), which took 290 s at tt, and it started
the PRBS 6 us after power-up. The output was still 0.19 V below its final level then, because
the buffer's bias passes three RC filters in series and the core's bias two, and the eye read
-4 %.

Fix: the PRBS starts 14 us after the supply ramp, when out is within 1 mV of its final level.
The power-up is left to the simulator's error control, and an idle bench source with a corner
every 20 ps keeps the step at 20 ps or less during the record. The bench now takes about 70 s
at tt and the eye is 99 %.

A later project row checks that out drifts by at most 0.5 mV in the 400 ns before the record.
At ss_cold and ss_hot it read 1.4 and 1.2 mV with the record at 14 us: the core settles
within 6 us, but the buffer's sink bias passes three RC filters in series, each about 1.2 us
with high resistors and capacitors, and took until about 18 us. The record now starts 20 us
after the ramp, where the drift is below 0.03 mV at every corner. A faster buffer bias (one
filter at the consuming end of each chain) would shorten the power-up, and is left for later.
