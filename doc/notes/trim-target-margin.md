# Trim target left almost no margin to code 3

The first target, 12 %, sat midway between the tt overshoots of codes 3 and 4 (10.7 % and
13.7 %). Adding the estimated bottom-plate capacitance of Cy at yg (12 fF, which the kit's
MIM model leaves out) raised every overshoot by about 1.2 points, and code 3 then read
11.88 % at tt, 0.1 point under the target, while ss read 12.4 % and would have kept code 2.

Fix: the target is 13 %. Code 3 is kept at every corner, with 0.6 point of margin at ss
(12.37 %) and 0.7 point to code 4 at ff (13.67 %). Should ff keep code 4, its peaking is
1.36 dB at ff_cold, still inside the 1.5 dB limit.

The target was set again later from the residual under mismatch, on the extracted core (see
the note on the trim target from the residual).
