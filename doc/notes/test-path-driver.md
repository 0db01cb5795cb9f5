# First test-path drivers too slow or badly biased

The test path must read the step with the same code as out for a tester of 0.7 to 1.3 pF
AC-coupled into 50 ohm, within about 5.5 mW (the IP draws 4.1 mW at tt and may draw 10 mW in
test mode). Filtering the stored step records of the extracted core with one extra pole
lowers code 4's overshoot by 0.08, 0.36, 0.58 and 0.93 points at 20, 10, 8 and 6.4 GHz, and
code 3 is kept at every corner only while the target lies between 8.86 and 10.56 %. So the
path's own reading may move by under about 0.8 of a point over process and tester.

Two first cuts were simulated in scratch decks at tt, out driven at 0.656 V through 125 ohm:

- An lvt pfet follower (L 0.35 um, 40 to 80 um wide) fed by a pmos mirror, driving a 150 um
  lvt nmos follower. The pfet gives only 3 to 4 mS at 0.6 to 1 mA, the mirror's drain and
  the big follower's gate load its source, and the whole path reached only 2.4 to 3.1 GHz at
  1.0 pF. Its gate also hung 22 fF on out while off.
- An nmos common-source pre-driver with its gate on out. Its current is set by out's level
  against the device's threshold, and an lvt device at out's 0.656 V carries 43 uA at ss
  and 336 uA at ff for the same width, so the stage has no defined operating point.

Fix: out reaches the pre-driver through an nmos switch, so in mission mode only the switch's
off capacitance (4.4 fF) loads out, and the pre-driver can be a pfet_01v8 at L 0.15 um. A
resistor replaces its current source, which lowers the impedance at its source, and the
150 um lvt follower drives the tester through its sink resistor. Every current is cut by a
switch on ten, so the path needs no inverter. The first such cut (60 um pre-driver, 250 ohm
load) read 4.5 GHz at 1.0 pF and drew 3.9 mW at tt.

Its review then found that turning the path on loads out and lowers out's own overshoot by
up to 0.8 of a point at ss with low R and C, where a 1.3 pF tester then kept code 4 (case
39 of the design review). The pre-driver is now 30 um wide with a 570 ohm load, which cuts
that loading to 0.06 to 0.29 points and leaves the path at a gain of 0.24 to 0.27. The
targets were then set so that the path target lies in the middle of the readings between
codes 3 and 4 over tt, ss, ff and both crossings of passives against transistors, with
testers of 0.7 to 1.3 pF (prodtest/trim.py). The observation bench on the working tree
after the layout commit d75aa09 kept the same code through the path as at out everywhere,
with at least 0.38 of a point to spare, and the path draws 3.3 mW at tt in test mode.
