# Trim room for more capacitance at o

The first circuit kept code 3 with its trim centred on 5 fF estimated at o, and 20 fF more
moved the kept code to 7. On the extracted core (with M5's well junction at o, xrf of 2.1 um
and the 10.5 % target) code 3 is kept at every corner, and we ran the trim bench once more
with a 20 fF capacitor added at o to see how much layout error the range can take. The
capacitor was in the working tree only, on commit b015f67, and is not part of the design.

| Corner | Kept code | Overshoot of code 7 (%) | Bandwidth (GHz) | Peaking (dB) |
|---|---|---|---|---|
| tt | 7 | 9.77 | 2.36 | 0.72 |
| ss_cold | 7 | 9.27 | 1.98 | 0.61 |
| ss_hot | 7 | 9.27 | 1.79 | 0.44 |
| ff_cold | 7 | 9.85 | 3.15 | 1.05 |
| ff_hot | 7 | 9.85 | 2.63 | 0.65 |

Every after-trim figure still met its limit, and trim_ok stayed 1 because code 7 lies less
than its own step (about 1.5 points) under the target. 20 fF at o is therefore about the end
of the range. Without it, the extracted core keeps code 3 with code 4 about 0.8 point above
the target at tt, so the nominal part has about three codes of room upward.
