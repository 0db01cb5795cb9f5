# Model bandwidth off by 7 to 14 % with the plan's input form alone

The first model used Yin(s) = gm2 + (gm1 + sCgs1)(1 + A(s)) with a constant gm2, and took
M1's drain current into o as the same gm1(1 + A) that enters at its source. Against the
extracted core its bandwidth missed the transistors' by 7 to 14 % across codes and corners,
close to the 10 % row (first runs of the model bench on commit e8f0284 with the model
uncommitted; their logs were not kept).

Two things in the block benches did not fit that form. With the loop open, the input
admittance of the common-gate devices rises above a lag pole near M2's drain (2.7 GHz at tt,
1.9 to 4.3 GHz over the corners), so one conductance cannot fit it from 20 MHz to 10 GHz.
And the drain current of M1 into o, taken from its short-circuit parts (loop open, then in
held with yc driven), is about 13 % larger than the gm1 seen at its source (1.64 against
1.46 mS at tt, CI run of commit c5e57f7).

Fix: gm2 rises from gm2_low to gm2_high above a fitted lag pole (model/fit.py,
input_admittance), and M1's drain current uses its own gm1_drain (drain_transconductance).
The bandwidth error then fell to at most 5.9 % at every code and corner (CI run of commit
c5e57f7). M5's stage is fitted with gm5, Cgs5 and CL shared by every code and only R moving,
so Cgs5 comes out as an effective 8 fF at tt against the device's 21 fF; the fit's rms error
is under 1 %.
