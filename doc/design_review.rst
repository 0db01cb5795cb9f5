Design review of the plan
=========================

The plan was reviewed before any circuit was designed. Each reviewer read only the
requirements and the plan and worked concrete cases through them by hand: headroom, range,
stability and start-up at the worst corner, the budgets, and the CPU time of the longest
runs. One further reader sized a rough circuit of its own to the first plan's currents and
ran it in ngspice at tt. The table keeps every fault that could be shown, the fix taken into
the plan, and the row, unit case or run that covers it now. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - With the buffer DC-coupled to o, out sits two lvt gate-source drops below vdd:
       about 0.2 to 0.4 V at tt and 0 to 0.2 V at ss_cold, under the 0.3 V floor.
     - high
     - o is AC-coupled to the follower gate through Cb (1 pF MIM); the gate is biased from a
       replica follower, so out is set from ground.
     - rows output_level, output_level_low_mismatch, output_level_high_mismatch
   * - 2
     - With a DC-coupled loop, in = vdd - Vgs6 - Vgs1 falls to 0.0 to 0.14 V at ss_cold (the
       sink leaves saturation) and x - in turns negative at ff_hot (M2 in triode).
     - high
     - y is AC-coupled to M1's gate through Cy; the gate is biased from a ground-referred
       replica so that in is about 0.3 V, and the sink copies the R2 branch,
       I4 = I1 + (vdd - Vgs3)/R2, so that I1, I2, I3 and x hold.
     - dc bench prints in_v and x_minus_in_v; corner look recorded in the notes
   * - 3
     - On the 100 us ramp a reference that tracks vdd is within 1 % only 9.2 to 9.5 us after
       the supply passes 90 %; a figure that settles before 90 % would print negative.
     - high
     - settle_us is taken on the beta multiplier's own reference current, which moves
       little with vdd, and floored at 0.
     - row startup at both ramps
   * - 4
     - The trim rule had no failure path. Code 0 can already overshoot 10 to 15 % from the x
       and y poles, and tester noise adds 3 to 10 points of overshoot.
     - high
     - Codes are scanned upward, the last code within target is kept, the scan stops at the
       first code above it, and code 0 with trim_ok = 0 is returned when none passes. The
       target comes from transistor .ac peaking. A tester, and the model with its noise,
       average 64 steps (the transistor steps in simulation are noiseless).
     - unit cases of the trim rule (code 0 above target, a non-monotonic overshoot, every
       code within target, unequal overshoots in both orders); rows bandwidth and peaking
   * - 5
     - The gate resistor's noise rises as the trim zero falls, to 0.36 to 0.82 uA rms with a
       5 to 7 fF Cgs5, against 0.40 uA budgeted.
     - medium
     - The term is budgeted at the highest code the rule can keep, Cgs5 is at least 20 fF
       (longer M5).
     - row noise; the trim bench also prints noise_code7_ua
   * - 6
     - The gain budget multiplied out to 53.6 dBOhm, and the mobility rise at -40 C costs
       about 1.5 dB more, leaving ff_cold near 52.0 dBOhm.
     - medium
     - 1/gm5 of at least 1 kOhm with M5 in its own p-well, and 56 dBOhm at tt.
     - row transimpedance at every code
   * - 7
     - Breaking the loop at M1's gate drops Cgs1 from y and doubles the y pole, so the phase
       margin reads about 18 degrees high.
     - medium
     - The loop is probed between y and yc with the loop closed, by double injection.
     - row loop_stability at every code
   * - 8
     - A model with a static input impedance misses the transistors' bandwidth by -8 % to
       +80 % across codes and shows no overshoot.
     - medium
     - Yin(s) carries the fitted x and y poles, and the comparison covers all eight codes.
     - row model_bandwidth, printed at all eight codes
   * - 9
     - A bandwidth taken from one noisy model step scatters by 6 to 9 %, so the 10 % row can
       fail by chance.
     - medium
     - The model's bandwidth comes from its noiseless frequency response.
     - row model_bandwidth; the model testbench's known single pole; the bandwidth unit
       cases with a known filter
   * - 10
     - CPU time was undercounted at 70 to 110 minutes against a 30 minute aim.
     - medium
     - 5 ns step windows from the operating point, one power-up transient at a 20 ps
       maximum step, faults aimed at short benches, and one timed tt run of every bench.
     - bench times in the README
   * - 11
     - A code picked at every corner hides temperature drift: 0.27 dB of peaking at 27 C
       becomes 0.99 dB at -40 C.
     - high
     - Production trim runs at test conditions (the corner's process and passives, 1.8 V,
       27 C), and every after-trim figure is taken at the corner's own supply and
       temperature with that code.
     - trim and function benches; rows bandwidth, peaking, noise, function
   * - 12
     - Trim switches swamp a 3 fF M5 gate: large switches hold every code under target,
       small ones leave code 0 above it, and medium ones make the 3-to-4 step go backwards.
     - high
     - Cgs5 of at least 20 fF, and the switches are placed where their capacitance is small
       against it.
     - trim bench prints the overshoot at every code; unit case with a non-monotonic overshoot
   * - 13
     - Bias-line noise reaches the input through the sink and through vcg; an unfiltered
       1:10 mirror alone took the total to 1.00 uA.
     - medium
     - Every bias line is RC-filtered (corner at or below 200 kHz, time constant at most
       1 us), with mirror ratios no worse than 1:10.
     - row noise; noise_code7_ua
   * - 14
     - Replicas in a separate bias block miss the core by the drain-voltage shift of an
       lvt threshold (30 to 60 mV), which moves I3 by about 3.4 mA/V.
     - medium
     - The replicas live beside their devices in tia_core and buffer, at the same drain
       voltage, and bias supplies only reference currents.
     - dc bench levels at five corners and with mismatch
   * - 15
     - The model's eye depends on the noise band and the record length.
     - medium
     - Noise is injected over the model's whole bandwidth with the transistors' .noise
       density, and the eye is taken over 1016 bits with a fixed seed.
     - row model_eye (stretch)
   * - 16
     - The transistor eye row could not fail: a first-order 0.4 GHz amplifier still scores
       82 % against a 50 % bar.
     - medium
     - The function rows ask for 85 %.
     - rows function_typical and function
   * - 17
     - The overshoot moves by about one code step with the maximum time step, the edge and
       the bias impedance.
     - medium
     - The step fixes its edge (50 ps), maximum step (1 ps) and tolerances, and the target
       is set with the bias as built.
     - prodtest constants; trim bench
   * - 18
     - The reference paper's stage equations carry a sign slip, so the zero cancels a pole
       exactly only at R = 1/gm5.
     - low
     - The model and datasheet use the corrected denominator
       gm + s(Cgs + CL) + s^2 R Cgs CL; the target comes from simulation.
     - row model_bandwidth; the model testbench's known zero and pole pair
   * - 19
     - A fixed 10 uA source in the bench photodiode would add under a step or a PRBS.
     - low
     - The photocurrent is the bench photodiode's drive input, replaced by the step or PRBS.
     - every bench

A second reading of the plan against the specification, again without simulation, added
the cases below. Cases 20 and 21 were run on the first circuit before they were entered
here. Case 22 was fixed later by the test path.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 20
     - The mismatch rows see only the buffer, since Cb isolates out from the core. A
       threshold mismatch between the sink and its single-finger replica moves I2, and x
       moves by R2 times that. The first circuit showed x with a sigma of 86 mV at tt.
     - medium
     - Project rows hold the core itself under fixed-seed mismatch at every corner:
       transimpedance at 10 MHz (at least 52 dBOhm), noise at code 7 (at most 1.0 uA) and
       x - in (at least 0.25 V), each at 3 sigma.
     - rows transimpedance_mismatch, noise_mismatch, input_stage_headroom_mismatch
   * - 21
     - The start-up figure passes when the beta multiplier never starts, because the
       current then settles at leakage within nanoseconds.
     - high
     - The start-up bench runs a second copy of the circuit on a steady supply, and the
       final reference current must lie within 2 % of that conducting point.
     - row startup_current at both ramps
   * - 22
     - Production trim reads the overshoot at out, an on-chip node that a tester cannot
       load without moving its pole to about 0.7 GHz, so the rule would climb to a code
       that peaks too much once the probe is gone.
     - high
     - Production test observes out through test_buffer, an on-chip path to the pad tout
       that is off in mission mode. The trim benches carry it and the tester, and the
       target is set through it (cases 35 and 39).
     - rows observation_code, test_path_load, test_path_idle_current,
       test_path_mission_shift

The fix for case 20 changed the architecture: the sink now takes its gate from x through
the 0.8 us filter instead of from a 1:10 replica of the input stage. A reviewer who had no
part in the change read the requirements, the plan and the change, and worked cases through
it by hand. Its findings and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 23
     - I3 = 0.6 I4 does not hold, since M4 runs at about 0.3 V of drain voltage and M3 at
       about 1.1 V, and I3 follows the supply and R2 (estimated 0.30 mA at ss_cold and
       about 0.6 mA at ff_hot).
     - medium
     - No change. The replica it replaced gave the same corner spread (0.31 to 0.64 mA),
       and the rows that I3 feeds hold at every corner. The ratio is a measured property
       and the notes say so.
     - rows transimpedance, bandwidth, noise, power, loop_stability
   * - 24
     - Settling after power-up takes up to 10 or 11 us when the references arrive late,
       against the 2 us that the plan assumed, and leftover drift shows in the eye.
     - medium
     - The PRBS record starts 20 us after the supply ramp, and a project row fails the
       function bench when out drifts by more than 0.5 mV in the 400 ns before it. The row
       caught 1.4 mV at ss_cold with the record at 14 us, from the buffer's bias chain.
     - row function_settled
   * - 25
     - The new loop has no stability or start-up check of its own in CI.
     - medium
     - tia_core brings the loop's break out as sink and sinkg, and the buffer its level
       loop's break as level and level_gate; the top level joins them, and a loop bench
       places a probe in each with the loop closed.
     - rows sink_loop_stability, level_loop_stability
   * - 26
     - The loop adds droop inside the 5 ns step window, which raises the overshoot reading
       by about 0.6 points, and a tester repeating steps quickly sees less of it.
     - low
     - The target is set from this bench with the bias as built, and it lies 0.85 points
       above code 3 and 1.7 below code 4 at tt. A tester must space its steps so that each
       starts settled (20 us or more).
     - trim bench; production trim section of the README
   * - 27
     - The bias-line rule (corner at most 200 kHz, time constant at most 1 us) cannot hold
       at every corner, since the kit's resistor and capacitor corners spread the RC from
       0.58 to 1.06 us.
     - low
     - The rule is held at nominal. Noise and settling are checked at the corners instead.
     - rows noise, noise_mismatch, startup, function_settled

Review of the first circuit
---------------------------

A reviewer who had no part in the design read the netlists and benches of the first circuit,
simulated it at the five corners and at three crossings, and added parts of the layout's
load at o by hand. Independent AC and noise decks, written apart from the project's benches,
reproduced the tt figures (58.66 dBOhm, 3.91 GHz, 0.68 dB, 0.586 uA). Five crossing runs on
the schematic met every row, and ss at -40 C and 1.98 V gave the highest peaking after trim
(1.04 dB, 1.57 dB untrimmed). The faults it could show:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 28
     - The trim has no room for the layout's load at o. With 20 fF added at o, the overshoot
       of code 3 at test conditions falls from 12.4 to 3.9 % (ss) and from 10.8 to 3.8 %
       (ff), about 2.5 code steps, and code 7 is kept. With 30 fF every code stays under the
       13 % target and the trim controls nothing.
     - medium
     - The trim is centred on the extracted core, with M5's well junction in place. The
       fixed part of the string (xrf, at the M5 gate end) is sized so that the tt target
       falls between codes 3 and 4.
     - trim bench on the extracted core at five corners; the run with 20 fF more at o is
       kept in the notes (trim room at o)
   * - 29
     - The rule reports success when it runs out of range at the top. With 30 fF at o it
       printed trim_code = 7 and trim_ok = 1 while code 7 was still 4.4 points under the
       target.
     - medium
     - trim_ok = 0 also when code 7 is kept and its overshoot lies more than one code step
       under the target.
     - unit cases of the trim rule
   * - 30
     - Mismatch is the variation that the trim corrects, and no row held it. At ff_cold over
       30 samples the overshoot of code 3 spans 4.1 to 15.8 % (sigma 2.1 points), the kept
       code 2 to 7, and peaking after trim 0.79 to 1.23 dB (about 1.42 dB at 3 sigma). Held
       at code 4 the samples reach 2.39 dB.
     - medium
     - Project rows at 3 sigma of 30 samples on peaking and bandwidth after trim, and the
       device group that dominates the spread is reduced at its cause.
     - rows peaking_mismatch and bandwidth_mismatch at ff_cold and ss_hot; the replicas of
       M1 and M2 that set most of the spread were made four times larger
   * - 31
     - The buffer's level-loop pull-up xmp2 leaves saturation at ss, -40 C, low R and C
       (vds 0.121 V against vdsat 0.157 V), and the level loop's gain falls from about 21
       to 5.7.
     - low
     - xmp0, xmp1 and xmp2 are made four times wider together (ratios kept), so xmp2 has
       vdsat 0.088 V against vds 0.117 V at that crossing, with 23 dB of loop gain.
     - dc and loop_level at the crossing ss_cold_low_rc (make crossings); row
       level_loop_stability
   * - 32
     - The bias PMOS cascode xmpc2 is in triode at ff_hot (vds 0.138 V against vdsat
       0.163 V), while the design note said the headroom had been fixed.
     - low
     - xrp is shortened from 11 to 7 um (about 0.16 V of cascode offset), which leaves xmpc2
       vds 0.227 V against vdsat 0.155 V at ff_hot. The design note is corrected.
     - dc operating points at the five corners and the crossings, recorded in the note on
       the bias cascodes
   * - 33
     - The start-up row's conducting point comes from a second copy of the same circuit on a
       steady supply. If the start-up fails, that copy may also sit at zero current, and the
       ratio reads 1.0 with both copies dead.
     - medium
     - A planted fault ties the kick device's gate to its source. startup_current catches
       it at 9 of the 10 corner and ramp points (leakage starts the circuit at ff_hot on the
       100 us ramp), and the steady copy stayed at its conducting point, so no lower bound
       on the reference was added.
     - fault fault_circuit; rows startup and startup_current

Review of the plan after the first circuit
------------------------------------------

One reader who had no part in the plan read the requirements and the whole plan with its
section on the work after the first circuit, and worked cases through it by hand on the
stored tt step records.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 34
     - Cutting mismatch alone cannot bring peaking after trim to 1.2 dB at 3 sigma. The trim
       spreads parts evenly over the one code step below the peaking of a part trimmed
       exactly to the target. At ff_cold that top is about 1.26 dB and a step 0.46 dB, so
       the mean plus 3 sigma is the top plus 0.37 of a step (1.43 dB), whatever the spread.
     - high
     - The target is set so that the top plus 0.37 of a step stays at or below 1.2 dB at
       every corner, and the unit resistor is centred on it.
     - row peaking_mismatch; the trim bench prints the top, the step and the highest
       target that meets 1.2 dB (target_limit_pct) at every corner
   * - 35
     - The test path's pole sits at the core's own bandwidth. 50 Ohm into 1 pF is 3.2 GHz
       and 25 Ohm is 6.4 GHz. Through them code 3 reads 6.0 or 10.1 % instead of 11.9 %,
       and a 1.3 pF tester keeps code 4 where 1.0 pF keeps 3.
     - high
     - test_buffer reaches out through an nmos switch and drives the pad from an lvt
       follower behind a small pfet pre-driver, so its reading moves by under half a point
       between 0.7 and 1.3 pF. The targets are set so that the path's reading sits in the
       middle of the window between codes 3 and 4 (review of the test path, case 39), and
       the IP draws 7.4 mW at tt in test mode.
     - rows observation_code (0.7, 1.0 and 1.3 pF), test_mode_power
   * - 36
     - M5's p-well to deep n-well junction is missing from the extracted o. Magic puts
       0.12 fF/um^2 of area on it, while the kit's pw2dn model has 0.38 fF/um^2 and
       0.37 fF/um of sidewall, about 14 fF against 3 fF (two codes) for M5's well.
     - high
     - M5's junction, sized from the drawn well at the kit's pw2dn figure, sits at o in the
       top level outside the drawn cell, and the follower's replaces its estimate at out.
       Both are capacitors scaled by the kit's process factor for that junction, because the
       kit's element stalls transients (note on the well junction's series resistance).
     - well junction bench (the kit's element alone in .ac); every row on the extracted
       core
   * - 37
     - Two codes of room at both ends is out of reach with three bits. A spread of about one
       code (sigma) puts 3 sigma parts at codes 0.5 to 6.5 around a centre of 3.5.
     - medium
     - The goal is that no 3 sigma part clips: the kept code stays within 0.5 to 6.5 at
       3 sigma at every mismatch corner, and the mismatch is reduced at its cause until it
       does.
     - row trim_code_mismatch
   * - 38
     - CI passes 60 CPU minutes with the trim mismatch rows run on the full trim bench.
     - medium
     - A lean trim bench for the mismatch rows steps only up to the first code above the
       target and runs .ac only at the kept code, without .noise.
     - bench trim_lean; CI CPU minutes in the README

Review of the test path
-----------------------

The production-test observation path (test_buffer, from out to the pad tout, on while ten is
high) changed the architecture, so one reader with no part in it reviewed its plan and
benches before it was built. The reader simulated the planned block in scratch decks with
the extracted core at test conditions (1.8 V, 27 C, the corner's process and passives) and
with the tester modelled as 0.7 to 1.3 pF, AC-coupled through 100 nF into 50 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 39
     - The planned path (60 um pfet pre-driver, 250 Ohm load) keeps code 4 through the path
       at ss with low R and C and a 1.3 pF tester, where out keeps code 3: code 4 reads
       8.94 % against a path target of 8.955 %. Turning the path on loads out and lowers its
       own overshoot by up to 0.82 points, which the plan's budget left out.
     - high
     - The pre-driver is halved to 30 um with a 570 Ohm load, which cuts the loading to
       0.06 to 0.29 points. The target at out (9.2 %) is chosen so that the path target
       (8.65 %) lies in the middle of the path readings between codes 3 and 4 over tt, ss,
       ff and both crossings of passives against transistors (8.27 to 9.09 %).
     - rows observation_code, test_mode_loading; the observation bench in make crossings
   * - 40
     - With a tester attached, tout floats at about 1.7 V in mission mode, so the tester's
       DC block charges there. When ten rises only the path's sink resistor pulls it down
       (about 62 us with 100 nF), and a step 19 us after ten rose moved tout by 0.5 mV
       instead of 4.6 mV.
     - medium
     - The trim procedure waits 400 us after ten rises for a 100 nF block (six time
       constants), and ten times as long for 1 uF. The wait is written in the production
       trim's code and in the datasheet.
     - row test_entry_wait
   * - 41
     - The code row at five corners runs two identical pairs, because production trim runs
       at test conditions, and misses the two crossings of passives against transistors,
       where case 39 failed.
     - low
     - The row runs at tt, ss_cold and ff_cold, with the reason, and make crossings runs the
       observation bench at every crossing.
     - configuration; crossings table
   * - 42
     - The planned rows on out's level and its shift with ten high cannot fail, because the
       path only hangs a MOS gate on out, and nothing holds the path's own bias: at ss_cold's
       own conditions the pre-driver falls to 80 uA.
     - low
     - The shift row was dropped (the figure is still printed). out's level with ten high
       stays as a row, and a row on the path's gain at test conditions holds its bias.
     - rows output_level_test_mode, test_path_gain
   * - 43
     - If the trim bench read its target figures (target_limit_pct, the peaking at the
       target) from the path's steps, they would mix path and out readings: at tt, 9.7 %
       against the path readings puts a part 0.74 of a step above code 3 instead of 0.39.
     - low
     - The trim bench runs the steps at out as well and takes every target figure from them;
       only the kept code comes from the path.
     - trim bench; unit cases of path_target

Checked and found sound: headroom of every path device at test conditions (pre-driver 0.51
to 1.06 mA, follower 1.26 to 1.66 mA, switches at 23 to 28 mV); mission mode at every
corner (no device above 1.98 V, 5.1 nA at ff_hot, 4.1 to 4.7 fF on out); no peaking from out
to the pad at any corner or tester; the dip on out when ten falls (4.7 to 7.5 mV for about
1 ns) leaves out and the buffer's gate settled to 0.1 uV within 5 us; 7.99 mW at tt in test
mode for the planned sizes.

Review of the design as built
-----------------------------

With every row of the specification signed off, a reviewer who had no part in the design
read the netlists, the layout script, the extracted core and the CI run's decks and logs,
and ran single-corner decks of its own on the CI's extracted cells. Its independent AC and
noise decks reproduced the signoff table at all five corners (for example ff_cold 56.42
dBOhm, 3.82 GHz and 0.69 dB at code 3, with the noise within 0.4 %). The faults it could
show, and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 44
     - out follows the supply. At tt and code 3, 1 V of AC on vdd gave 0.98 V at out at
       1 MHz, 1.10 V at 100 MHz and 1.54 V at 1 GHz, because M5's drain and its whole gate
       string, the photodiode's 200 fF and both p-well junctions returned to vdd. With about
       856 Ohm of transimpedance each millivolt of supply noise was about 1.3 uA at the
       input, more than the whole noise row.
     - high
     - M5's gate string and the trim switches' n-wells hang from vtrim, filtered off vdd in
       bias (186 kOhm and 2 pF). The photodiode returns through its own pin vpd, fed from
       vdd through two RC sections to vss (51 MHz). The follower's drain sits under a
       native cascode. R2 and R3 stay on vdd. On the schematic the gain fell from -9.5 to
       -12.4 dB at tt. In CI, on the extracted core, ff_hot reaches -10.3 dB and ff_cold
       -11.4 dB against the project's -12 dB, after four recorded attempts (case 49).
     - row supply_rejection (supply bench, five corners), which stands in signoff/pending
       with its best figure; the note on the supply paths holds the budget and the attempts
   * - 45
     - The trim was centred on a netlist that missed M5's gate resistance. M5 was one 7 um by
       0.6 um finger contacted at one end through one licon, hiding about 357 Ohm at tt and
       458 Ohm at high resistors, where a code step is about 220 Ohm. M6 hid about 630 Ohm in
       series with R3. M5's well junction was also counted twice, Magic's part and the kit's
       whole figure.
     - high
     - M5 is five 1.4 um fingers and M6 four 1 um fingers, each gate strapped at both ends
       (M5 through two licons at each end). M5 now hides 11.6 Ohm at tt and 16.3 Ohm at high
       resistors, M6 32 to 43 Ohm, under 4 % of R3. The top level adds only the part of M5's
       well junction that Magic misses. The trim was centred again (xrf 6.6 um, target
       8.1 % at out).
     - the notes on the gate resistance and on the well junction counted twice; rows
       peaking_mismatch, bandwidth_mismatch and trim_code_mismatch on the redrawn core
   * - 46
     - The tester could not resolve the code. At test conditions the step at the tester is
       about 4.5 mV, a code moves its overshoot by about 0.09 mV and the circuit's own noise
       there is 0.22 mV rms. With 64 averages and the record's raw maximum about a fifth of
       the trials kept the wrong code, a single shot kept code 0 in 299 of 300, and a 100 ps
       edge moved the readings by as much as the margin.
     - high
     - The peak is read from a quartic fitted to the record around its highest point, which
       noise does not bias. The tester's figures are stated once (edge 50 +/- 15 ps, 0.3 mV
       rms to 8 GHz, 4096 averages), the lean mismatch bench trims each sample through that
       noise at a drawn edge, and a trials bench runs the procedure 1000 times at each edge.
     - unit cases of the peak estimate and the noise; row trim_code_distance (trim_trials
       bench at tt, ss_cold and ff_cold); the mismatch rows of the lean trim bench
   * - 47
     - On a fresh clone `make sim` stopped, because build/gds/tia_core.gds exists only once
       `make layout` has run.
     - medium
     - make sim and make plots draw the core first when its GDS is missing or older than
       its script.
     - a run of make sim on a fresh clone with an empty HOME, timed in the README
   * - 48
     - signoff's table says "met on the schematic" for every row, because bias, buffer and
       test_buffer are not drawn, and the specification's rows ask for extracted
       transistors.
     - medium
     - Not built yet. The three blocks and the whole IP are drawn with the next piece of
       work, each with its own analog configuration.
     - open: listed in signoff/pending

Review of the plan after the specification
------------------------------------------

One reader who had no part in the plan read the requirements, the plan's section on the
work after the specification, rows 44 to 48 and the netlists as built, and worked the cases
by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 49
     - Filtering M6's gate string with M5's makes the supply gain worse. Above the sink loop
       about 0.81 vdd/R2 flows through M2 and M1 into o (-8 dB at tt from R2 alone), and R3
       on vdd lifts y against M3's -1.5 x, which cancels about 60 % of that. R2 itself
       carries 0.4 to 0.55 mA and cannot be filtered.
     - high
     - Only M5's string is filtered, and R3 stays on vdd with R2. Every path is budgeted at
       every corner. The core's R2, R3 and M6 group alone is -7.2 dB at ff_hot, so -12 dB is
       out of reach single-ended with the core as it is. The row stays open with its best
       figure until the limiting amplifier's reference output closes it.
     - row supply_rejection; the path budget in the note on the supply paths
   * - 50
     - Up to 10 fF of top-level wiring at o was seen by no trim row, and 20 fF at o had moved
       the kept code by 2.5 steps.
     - high
     - 10 fF stands at o in the top level as a marked estimate (subcircuit o_loads, also
       used by the block benches), and the trim was centred with it in place. The whole
       IP's extraction replaces it when the IP is drawn.
     - trim, trim_lean and observation benches; the IP's own trim rows come with the next
       piece of work
   * - 51
     - Power-down with light on: the photodiode's current has nowhere to go, and in would
       rise past vdd.
     - high
     - Not built yet. The power-down pin, its pd-gated path from in to vss and its rows come
       with the next piece of work.
     - open: listed in signoff/pending
   * - 52
     - A wrong-code rate measures where three nominal readings land, not silicon. Mismatch
       spreads real parts over a whole step, so a few percent keep a neighbour code at any
       averaging, at a cost of about a tenth of a code of peaking.
     - medium
     - The mismatch rows carry the tester's noise and edge, the averages are sized so that
       the top, 0.37 of a step and the noise's share stay within 1.2 dB (trim bench,
       peaking_budget_db), and the trials row asks only that no trial keeps a code two or
       more away.
     - rows trim_code_distance, peaking_mismatch, bandwidth_mismatch and trim_code_mismatch
   * - 53
     - Deep n-wells tied through the gate string's slow filter are weakly tied: 16 uA of
       substrate current through 80 kOhm or more pulls the well down by volts and can fire
       the p-well, deep n-well, substrate thyristor. The trim switches' n-wells on vdd
       forward-bias their p+ on the filtered string when vdd falls faster than the filter.
     - high
     - M5's deep n-well stays on vdd, and the follower's too. The trim switches' n-wells sit
       on vtrim with the string they switch.
     - LVS of signoff/tia_core.toml (vtrim and vdd are separate nets in the drawn core); the
       note on the supply paths

Review of the trim and supply work
----------------------------------

One reviewer who had no part in the work read the netlists, benches, notes and CI logs of
the trim and supply work and ran its own decks on the CI's cells.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 54
     - The trim's centre moves with the passives, which the locked corners never pair the
       other way with the process. At test conditions ss with low resistors and capacitors
       crossed the target at code 5.55, and ff with high ones at 3.10, so a slow part with
       low resistors could run out of codes under mismatch.
     - high
     - The string's fixed part is a PMOS held on, whose resistance follows the transistors
       and not the sheet. The needed gate resistance rises only as about the square root of
       the sheet, so a fixed part of about half the total holds the crossing near code 3.5
       at every corner and at both pairings. Each passive's share is in the note on the
       trim over the passives, and the crossing table was run again.
     - rows trim_code_passives, peaking_passives and bandwidth_passives of
       signoff/habfcg_passives.toml (30 samples at ss_cold_low_rc and ff_hot_high_rc); the
       crossing table
   * - 55
     - The supply gain was bought at the band's 1 MHz edge. Below it the IP still passes
       signal, and at tt the gain from vdd to out was -7.1 dB at 160 kHz.
     - medium
     - The supply bench sweeps from 10 kHz and the row counts from 100 kHz. vtrim's corner
       moved up to 0.7 MHz, which gains about 1 dB below 1 MHz. A lower corner loses the
       cancellation of the core's own term, which peaks near 0.3 MHz, so the row stays open
       single-ended. The datasheet gives the gain and the allowed ripple by band.
     - row supply_rejection (pending); the note on the supply paths; the datasheet
   * - 56
     - The datasheet described the part before vpd, so a board wired from it would return
       the photodiode to vdd, and a tester following it would use too few averages and the
       wrong target.
     - high
     - vpd is in the pin table as the photodiode's only return, with what a return to vdd
       costs and the largest photocurrent at 1.62 V. The procedure's constants are taken
       from prodtest.
     - tests/test_datasheet.py
   * - 57
     - No bench had vpd's own bond wire, which every assembled part has, and it raises the
       overshoot by about half a point at tt.
     - medium
     - The bench photodiode returns through vpd's 1 nH wire and 60 fF pad in every bench and
       in the model, and the trim is centred with it.
     - every bench; model rows
   * - 58
     - 4096 averages cost 0.66 s a part, and the edge was 0 to 100 % in prodtest while
       testers quote 20 to 80 %.
     - medium
     - prodtest gives the edge as 50 +/- 15 ps from 20 to 80 % and drives the ramp it
       implies (83 +/- 25 ps). After the re-centring 1024 averages (0.16 s a part) keep the
       peaking budget and the code-distance row at every edge.
     - trim and trim_trials benches; row trim_code_distance; the note on the number of
       averages
   * - 59
     - A step record in the wrong time unit made the resampling ask for terabytes and crash.
     - low
     - prodtest refuses a record whose span is not that of a step, with its own error,
       before it builds the grid.
     - tests/test_measure.py and tests/test_tester.py

Where the built design departs from the reviewed plan
-----------------------------------------------------

The plan as reviewed and the circuit as built differ in these points, each covered by the
rows named in the tables above or in the README:

- The sink is regulated from x through a 0.8 us filter instead of a 1:10 replica of the
  input stage (cases 20 and 23 to 27).
- tia_core brings the sink loop's break out as sink and sinkg, and the buffer its level
  loop's break as level and level_gate. The top level joins them, so that the loop benches
  can probe each loop closed.
- The buffer's gate resistor is 900 kOhm, not 400 kOhm, because it is also the gate line's
  filter, and out settles about 18 us after power-up at ss instead of 2 us.
- The bias-line filter rule holds at nominal only (case 27).
- The bench photodiode's 10 uS shunt carries about 15 uA of DC into in.
- The well junctions of M5 and the follower stand as capacitors of the kit's pw2dn figure,
  scaled by its process factor, because the kit's element stalls transients (case 36).
- The replicas of M1 and M2 are four times larger (120 uA into M1's replica), to cut the
  trim's spread under mismatch, and the trim string has a fixed part at M5's gate end
  that centres it on the extracted core. The fixed part was 6.6 um of poly after M5 was
  redrawn (case 45) and is now a PMOS held on, 3.6 um wide, so that the crossing holds over
  the passives (case 54).
- habfcg has two more pins, ten and tout, for the test path (cases 35 and 39 to 43).
- habfcg has one more pin, vpd, the photodiode's filtered return, and tia_core a port vtrim
  for the trim string's filtered rail (case 44).
- The buffer's follower and its replica have their drains under a native cascode (case 44).
