# Level-loop pull-up in triode at slow, cold, low R and C

At ss, -40 C and 1.62 V with low resistors and capacitors, the buffer's level-loop pull-up
xmp2 had vds 0.121 V against a vdsat of 0.157 V. That crossing lies outside the locked
corners, and at ss_cold it kept only 29 mV of room.

The drain of xmp2 sits two gate-source voltages above ground (xmlev and the replica xmrep),
so its vds is smallest where those are largest and the supply is lowest. A 10/0.5 device at
25 uA needs about 0.16 V there.

Fix: xmp0, xmp1 and xmp2 were made four times wider (5 um fingers, so 8, 24 and 8 of them),
which keeps the 1:3:1 ratios and the output level. vdsat of xmp2 fell to 0.088 V at the
crossing, where vds is 0.117 V. The extra gate capacitance on pbias (0.37 pF at tt) was taken
out of xc2, which went from 2 pF to 1.7 pF, so the pbias filter keeps its 0.9 us.

At the crossing the level loop now has 23 dB of loop gain and 85 degrees of phase margin,
against 32 to 38 dB at the five corners. Output level over mismatch stays within 0.62 to
0.72 V (3 sigma of 30 samples, five corners).
