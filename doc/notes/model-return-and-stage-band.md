# Model kept a neighbour code once the trim sat near a code boundary

After the quiet rails were added and the trim was centred again, the model's production trim
kept a different code from the transistors'. Three faults added up.

The model had no return filter. Once the photodiode returned through vpd, the filter's last
capacitor sat in series with the diode's 200 fF, and the model's bandwidth read 7.8 to
13.1 % high at tt (row model_bandwidth allows 10 %). The model now carries the filter as two
more states of its input network, and its impulse record is 25 ns long, since the filter's
slow tail had not died out in 10 ns.

The filter first stood at its nominal values. Its time constants of 1 to 3 ns still move the
level of the last nanosecond of the 5 ns step, so at ss (high R and C) the model read the
overshoot about one point low. The model bench now reads the filter's resistance at 1 MHz
and its last capacitor at 30 GHz from an .ac of bias alone, and scales the nominal values by
them (about +13 % and +15 % at ss, -14 % and -9 % at ff).

The fit of M5's stage ran up to 10 GHz. Above about 5 GHz the distributed gate string and
M1's drains pull the second-order fit off its peak, so the model's peaking read 0.1 to
0.2 dB low and its overshoot about one point low at every corner. With the fit taken up to
5 GHz the fitted Cgs5 rose from 8.6 to 16.6 fF at ff_cold, closer to the device's own, and
the stage's peaking is within 0.05 dB of the transistors'.

Fix, all three. The model bench at tt, ss_cold and ff_cold then keeps the transistors' code,
and its bandwidth stays within 5 % of the transistors' (working tree of 2026-12-22). The
trim's centring leaves the model only 0.1 to 0.3 point at tt and ff, because a nominal part
sits close to code 4 by design (see the note on the trim centred for the redrawn core).
