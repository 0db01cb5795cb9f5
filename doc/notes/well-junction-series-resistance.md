# Kit's well junction stalled the trim steps

With the kit's sky130_fd_pr__model__parasitic__diode_pw2dn placed for M5's well at o
(area 24, perim 22) and for the follower's well at out (area 69.5, perim 33.5), the trim
bench failed at tt. The code 2 step stopped at 4.83 ns with "Timestep too small" (trouble
with node trim2). With only one of the two elements in place the steps ran, but the final
level at out moved by up to 2 mV against the same junction drawn as a capacitor, on a step
of about 18 mV.

The element's capacitance is right. On its own in .ac (well junction bench) area and perim
are in um^2 and um, and at tt it gives 0.3824 fF/um^2 and 0.3743 fF/um at zero bias. Its
series resistance is written as rs = 900e-12 and ngspice divides it by the area, so the
junction hangs behind about 4e-11 ohm. A conductance of 1e10 S or more cannot meet the
current tolerance of Newton's iteration, so every transient through it is at the mercy of
rounding. The same step with rs = 0 in a copy of the model ran and agreed with the capacitor
to seven digits.

Fix: both junctions stand as capacitors of the element's own figure at the node's level at
tt, with the deep n-well at 1.8 V: 14.2 fF at o (1.02 V) for M5's drawn well of 24.58 um^2
and 23.42 um of edge, and 28.0 fF at out (0.66 V) for the follower's well. Each is scaled by
the kit's process factor for this junction (sw_func_pw_dnw_cj, 0.79 at ff and 1.21 at ss),
so the process corners move it as they move the element. The figures come from the well
junction bench (`signoff sim crossings/habfcg_crossings.toml well_junction`) at commit f2118f9. The temperature shift is lost. With
o held at 1.02 V the element gives 10.3 fF at ff_cold and 18.4 fF at ss_hot, where the
scaled capacitor gives 11.2 and 17.2 fF.

The capacitor at o now adds only the part of the junction that Magic does not extract (see
the note "M5's well junction counted twice at o").
