# The lvt cascode left the follower in triode at 1.62 V

The follower's drain was first cascoded by an lvt nfet in its own p-well, gate filtered off
vdd. At ss_cold the follower needs 0.82 V of vgs to lift out to 0.69 V, and the cascode took
0.75 V, so the follower's drain sat at 0.87 V with 0.19 V across it, under its overdrive.
Making the cascode five times wider gained only 80 mV.

Fix: a native nfet (nfet_03v3_nvt, 80 um by 0.5 um) with its gate about 0.3 V below vdd. The
gate is a 10 kohm drop carrying a 25 uA copy of the buffer's reference, filtered by 450 kohm
and 2 pF. A native device with its gate at vdd would itself leave saturation, since its
threshold is near zero. The follower now has 0.56 V across it at ss_cold and 0.95 V at ff_hot,
and the cascode 0.37 to 0.39 V. The follower's term in the supply budget fell from about
-20 dB to -34 dB. The extra branch draws 25 uA.
