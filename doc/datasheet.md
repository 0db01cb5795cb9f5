# habfcg datasheet

habfcg is the transimpedance front end of the optical receiver of a 1.25 Gb/s link, in
SKY130 at 1.8 V. It takes the current of a 200 fF photodiode, bonded through 1 nH onto a
60 fF pad, and drives the limiting amplifier's 150 fF input with 57 to 61 dBΩ and 1.9 to
3.5 GHz of bandwidth after trim. The core is a feedforward common-gate TIA after
"Feedforward common-gate transimpedance amplifier circuit based on a CMOS active inductor
in parallel" (Infrared and Laser Engineering, 2022, Sections 1 and 2). Its two common-source stages are loaded by lvt
NMOS active inductors, and the gate resistor of the output inductor (M5) is a 3-bit
res_high_po array whose code is set at pins after production trim. A beta multiplier with
start-up biases the core, an lvt source follower drives the output, and a test path carries
the output to a test pad while a tester trims the part. The photodiode returns through its
own pin, vpd, which the IP filters off the supply.

## Block diagram

```
             vdd                  vdd                   vdd
              |                    |  R3 to vdd           |  gate: trim_array (trim2..0) to vtrim
              R2                   M6                     M5
              |                    |                      |
 in ---+---- M2 ---- x ---- M3 ---- y ---- Cy ---- yg     o ---- Cb ---- follower ---- out
       |   (gate vcg)                         |           |                (150 fF, limiting amplifier)
       |                                      +-- M1: gate yg, source in, drain o
       M4 sink (gate from x, filtered)
       |
      vss        bias: beta multiplier with start-up, reference currents to the core and buffer,
                 vtrim (56 kΩ and 4 pF off vdd) and vpd (the photodiode's return, two RC sections off vdd)

       out ---- switch (ten) ---- pfet pre-driver ---- lvt follower ---- tout (test pad)
```

Photocurrent enters at in. M2 and R2 turn the input voltage into x, M3 and M6 invert it
into y, and y drives M1's gate through Cy, so that M1 carries most of the photocurrent into
o. The active inductor M5 gives 1/gm5 (about 1.2 kΩ at tt) at low frequency, and its gate
resistance sets a zero that cancels the dominant pole at o. The trim code sets how far that
zero sits below the pole, and with it the peaking. Every DC level is set from ground, so in
sits near 0.33 V and out near 0.66 V at every corner.

Two rails inside the IP keep the supply away from the signal. M5's gate string carries no DC
current and hangs from vtrim, 56 kΩ and 4 pF off vdd. The photodiode returns through vpd,
which bias feeds from vdd through 300 Ω and 1 pF, then 700 Ω and 3 pF, each capacitor to vss
(a 51 MHz corner). vpd sits about 25 mV below vdd. The follower's drain sits under a native
cascode whose gate is filtered off vdd.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| in | input | photodiode anode through the bond wire; sits at about 0.33 V and sinks the photocurrent |
| out | output | to the limiting amplifier; about 0.66 V DC, drives 150 fF |
| trim2, trim1, trim0 | input | trim code, code = 4·trim2 + 2·trim1 + trim0; a high pin adds its segment of M5's gate resistance; code 4 is the untrimmed code |
| ten | input | test enable; high turns the test path on |
| tout | output | test pad; carries out to a tester while ten is high; floats near 1.7 V while ten is low |
| vpd | output | the photodiode's cathode and its only return, filtered off vdd on chip, about 25 mV below vdd |

The trim pins and ten are CMOS levels (0 V or vdd), driven through 1 kΩ in every testbench.

### Photodiode return

The photodiode must return to vpd and to nothing else. Returned to vdd, it couples the
supply straight into in through its own capacitance, and the step and the supply gain both
suffer. We ran the supply and trim benches at tt with the photodiode's return moved from
vpd to vdd, both on the working tree of 2026-12-22 while the string's fixed part was still
poly, and compared them with the same benches as wired:

| Figure at tt | Returned to vpd | Returned to vdd |
|---|---|---|
| gain from vdd to out, 1 MHz to 1.2 GHz, code 3 | −12.5 dB | +3.7 dB (at 1.2 GHz) |
| peaking at code 3 | 0.33 dB | 0.77 dB |
| overshoot at out, code 3 | 6.43 % | 10.21 % |
| code kept by production trim | 3 | 1 |

Every code's overshoot at out rose by 3.6 to 4.0 points, so production trim kept a code two
steps lower. A part must therefore be trimmed with the photodiode returned as it will be in
use.

vpd falls with the average photocurrent, because the current flows through the return
filter's 1 kΩ. It drops 0.83 V per mA at ff and 1.16 V per mA at ss_hot, while in rises by
only about 20 mV up to 0.6 mA. At 1.62 V and 10 µA, in sits at 0.25 to 0.34 V and vpd at
1.593 to 1.601 V. The photodiode keeps at least 0.5 V of reverse bias at 1.62 V while the
average photocurrent stays at or below 0.67 mA, the limit at ss_hot (0.75 mA at ss_cold,
0.78 mA at tt, above 0.8 mA at ff). These figures come from a DC sweep of the photocurrent
from 0 to 0.8 mA at code 3 on the dc bench's deck at 1.62 V, at tt and at ss and ff at both
temperatures, on the working tree of 2026-12-22, and count the 20 Ω of the photodiode and
its bond wires.

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 to 1.98 V, 1.8 V typical |
| temperature | −40 to 85 °C |
| photodiode | 200 fF, 10 µS, 20 Ω in series, returned to vpd |
| bond wire and pad | 1 nH with a Q of 30 at 1.2 GHz (0.251 Ω), 60 fF pad |
| photocurrent | 10 µA average; signals of 20 µA peak to peak |
| load at out | 150 fF (limiting amplifier's input) |
| tester at tout | probe and pad of 0.7 to 1.3 pF, AC-coupled into 50 Ω |
| production trim | 1.8 V and 27 °C |

## Results

Every figure below comes from `bash .ci/run` on a clean clone of commit fd85515. There
`signoff run signoff/tia_core.toml` ended in SIGNOFF PASS, `signoff run
signoff/habfcg.toml` in SIGNOFF OPEN (35 of 36 rows met, both faults caught, and the
project's supply-rejection row missed, which stands in signoff/pending), and `signoff run
signoff/habfcg_passives.toml` in SIGNOFF PASS. Only SIGNOFF PASS is
signed off, so habfcg is not signed off while that row is open. Stretch rows are printed
and gate nothing. The corners are tt (1.8 V, 27 °C), ss at 1.62 V with high R and C at −40
and 85 °C, and ff at 1.98 V with low R and C at −40 and 85 °C. Min and Max are over the five
corners, or over the 3σ bounds of 30 fixed-seed mismatch samples where the row says so.
After-trim figures are taken at the code that production trim keeps, code 3 at every
corner. The rows marked "process and passives" run at ss, −40 °C and 1.62 V with low R and
C, and at ff, 85 °C and 1.98 V with high R and C, the two pairings that the corners above
leave out.

The Source column names what carries the figure. "Extracted" means that tia_core is
simulated from its extracted layout (capacitance only) with the bias, buffer and test path
from their schematics, "schematic" that the figure rests on a block that has no layout, and
"model" that it comes from the real-number model.

| Parameter | Conditions | Min | Typ (tt) | Max | Limit | Source |
|---|---|---|---|---|---|---|
| transimpedance at 10 MHz | every code | 56.8 dBΩ | 59.0 dBΩ | 60.7 dBΩ | ≥ 52 | extracted |
| transimpedance at 10 MHz | lowest code, 3σ | 55.7 dBΩ | 58.1 dBΩ | 61.2 dBΩ | ≥ 52 | extracted |
| −3 dB bandwidth | after trim | 1.91 GHz | 2.52 GHz | 3.46 GHz | ≥ 1.2 (stretch 1.6) | extracted |
| −3 dB bandwidth | after the noisy trim, 3σ at ss_hot and ff_cold | 1.73 GHz | | 4.23 GHz | ≥ 1.2 | extracted |
| −3 dB bandwidth | after the noisy trim, 3σ, process and passives | 2.11 GHz | | 3.19 GHz | ≥ 1.2 | extracted |
| peaking | after trim | 0.29 dB | 0.42 dB | 0.62 dB | ≤ 1.5 | extracted |
| peaking | after the noisy trim, 3σ at ss_hot and ff_cold | 0.11 dB | | 0.99 dB | ≤ 1.5 | extracted |
| peaking | after the noisy trim, 3σ, process and passives | 0.11 dB | | 0.96 dB | ≤ 1.5 | extracted |
| peaking | untrimmed code 4 | 0.52 dB | 0.70 dB | 0.97 dB | reported | extracted |
| input-referred noise, 1 MHz to 1.2 GHz | after trim | 0.524 µA | 0.618 µA | 0.714 µA | ≤ 1.0 | extracted |
| input-referred noise, 1 MHz to 1.2 GHz | code 7, 3σ | 0.517 µA | | 0.735 µA | ≤ 1.0 | extracted |
| output DC level | every code | 0.638 V | 0.655 V | 0.688 V | 0.3 to 1.1 | schematic buffer |
| output DC level | every code, 3σ | 0.617 V | | 0.710 V | 0.3 to 1.1 | schematic buffer |
| output DC level | test mode, code 4 | 0.638 V | 0.655 V | 0.688 V | 0.3 to 1.1 | schematic buffer |
| x − in (M2's drain-source voltage) | 3σ | 0.499 V | | 0.733 V | ≥ 0.25 | extracted |
| supply power | mission mode | | 4.13 mW | | ≤ 10 at tt | extracted and schematic |
| supply power | test mode | | 7.44 mW | | ≤ 10 at tt | extracted and schematic |
| gain from vdd to out, 100 kHz to 1.2 GHz | every code | −8.57 dB | −7.98 dB | −7.21 dB | ≤ −12, missed | extracted |
| eye opening, whole circuit from power-up | PRBS7, 20 µA, 1.25 Gb/s | 96.3 % | 97.4 % | 97.7 % | ≥ 85 | extracted |
| drift of out before the eye record | 400 ns | 0 mV | 0.001 mV | 0.027 mV | ≤ 0.5 | extracted |
| phase margin, FCG loop | every code | 81.9° | 81.9° | 89.1° | ≥ 45 | extracted |
| phase margin, sink loop | | 86.9° | 87.8° | 89.9° | ≥ 45 | extracted |
| phase margin, buffer's level loop | | 81.0° | 82.3° | 84.7° | ≥ 45 | schematic buffer |
| start-up, reference within 1 % | 10 ns and 100 µs ramps | 0 µs | 0.73 µs | 0.98 µs | ≤ 5 | schematic bias |
| reference after the ramp over its steady value | both ramps | 1.000 | 1.000 | 1.000 | 0.98 to 1.02 | schematic bias |
| out within 1 mV of its final level after a supply ramp | 10 ns and 100 µs ramps | 9.6 µs | 12.2 µs | 15.5 µs | reported | schematic bias and buffer |
| kept trim code | noisy trim, 3σ at ss_hot and ff_cold | 0.89 | | 4.78 | 0.5 to 6.5 | extracted |
| kept trim code | noisy trim, 3σ, process and passives | 1.15 | | 4.99 | 0.5 to 6.5 | extracted |
| code through the test path − code at out | 0.7, 1.0, 1.3 pF, at test conditions | 0 | 0 | 0 | 0 | extracted and schematic |
| largest code distance of a noisy trial | 1000 trials at each of 35, 50 and 65 ps, at test conditions | 0 | 1 | 1 | ≤ 1 | extracted and schematic |
| test path's current, mission mode | | 0.006 nA | 0.07 nA | 5.1 nA | ≤ 1 µA | schematic test path |
| test path's load on out, mission mode | 1 GHz | 4.06 fF | 4.44 fF | 4.79 fF | ≤ 20 | schematic test path |
| shift of out by the test path, mission mode | | 0 mV | 0 mV | 0 mV | ≤ 10 | schematic test path |
| change of out's overshoot when the path turns on | code 4, test conditions | 0.14 pt | 0.14 pt | 0.15 pt | ≤ 0.5 | extracted and schematic |
| step at the tester over the step at out | code 4, 1.0 pF, test conditions | 0.246 | 0.261 | 0.269 | ≥ 0.2 | extracted and schematic |
| first step after ten rises, against a settled part | 400 µs wait, 100 nF block | | 0.015 % | | ≤ 1 | extracted and schematic |
| model bandwidth against the transistors | every code | 0.01 % | 2.3 % at code 3 | 4.9 % | ≤ 10 | model |
| model eye opening | PRBS7, 20 µA, 1016 bits, noise | 67.1 % | 72.3 % | 78.5 % | ≥ 60 (stretch) | model |
| model transimpedance at 10 MHz | every code | 56.8 dBΩ | 59.0 dBΩ | 60.6 dBΩ | ≥ 52 | model |
| model's trim code − transistors' trim code | | 0 | 0 | 0 | 0 | model |

Where a row says 3σ, Typ is left out, because the figure is the mean less or plus three
standard deviations of the samples at each corner, and Min and Max are the lowest and
highest of those bounds. For the transimpedance at 3σ, Typ gives the lower bound at tt. The
mismatch rows of the trim run at ss_hot (the lowest bandwidth) and ff_cold (the largest
peaking step) among the locked corners, because 30 samples at every corner would exceed
CI's time, and at the two pairings of process and passives. The kept code's lower bound at
ss_hot, 0.89, is the closest of these figures to its limit.

## Supply

The supply bench puts AC on vdd with the photocurrent held at 10 µA DC and vpd bonded
through its own 1 nH wire and 60 fF pad. The largest gain from vdd to out over the trim
codes, by band, in the CI run of commit fd85515, is:

| Band | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 100 kHz to 1 MHz | −8.0 dB | −7.2 dB | −8.1 dB | −7.9 dB | −8.6 dB |
| 1 to 10 MHz | −11.8 dB | −13.5 dB | −12.6 dB | −11.9 dB | −10.4 dB |
| 10 to 100 MHz | −12.8 dB | −13.8 dB | −13.6 dB | −12.7 dB | −11.4 dB |
| 100 MHz to 1.2 GHz | −12.1 dB | −13.5 dB | −13.3 dB | −11.5 dB | −10.4 dB |
| where the worst lies | 139 kHz | 121 kHz | 106 kHz | 184 kHz | 160 kHz |

The project's limit of −12 dB from 100 kHz to 1.2 GHz is missed at every corner, and the
worst point lies between 100 and 200 kHz. There the core's slow loops leave R2's and R3's
terms uncancelled, and M5's filtered gate string cancels only part of them. From 1 MHz up
the limit is missed at tt by 0.2 dB and at both ff corners. The codes differ by at most
0.02 dB below 1 MHz and by up to 0.9 dB above 100 MHz, where code 7 is the worst.

Supply noise adds to the input-referred noise through this gain and the transimpedance. The
table gives the supply noise that, added in power to the circuit's own noise at code 7 (the
noisiest code), fills the noise row's 1.0 µA. It lists the white density from 1 MHz to
1.2 GHz and, for each band, the rms of white ripple confined to that band with the others
quiet. Values are the lowest over the codes, from the same run.

| Corner | Own noise at code 7 | White, 1 MHz to 1.2 GHz | 100 kHz to 1 MHz | 1 to 10 MHz | 10 to 100 MHz | 100 MHz to 1.2 GHz |
|---|---|---|---|---|---|---|
| tt | 0.620 µA | 90 nV/√Hz | 0.91 mV | 3.40 mV | 3.16 mV | 3.11 mV |
| ss_cold | 0.525 µA | 131 nV/√Hz | 1.21 mV | 4.69 mV | 4.24 mV | 4.57 mV |
| ss_hot | 0.579 µA | 132 nV/√Hz | 1.78 mV | 4.76 mV | 4.33 mV | 4.62 mV |
| ff_cold | 0.675 µA | 61 nV/√Hz | 0.41 mV | 2.38 mV | 2.29 mV | 2.11 mV |
| ff_hot | 0.716 µA | 58 nV/√Hz | 0.58 mV | 2.27 mV | 2.17 mV | 2.01 mV |

So vdd may carry at most 58 nV/√Hz of white noise from 1 MHz to 1.2 GHz (2.0 mV rms in
band). Ripple confined to one band may reach 2.3 mV rms from 1 to 10 MHz, 2.2 mV from 10 to
100 MHz and 2.0 mV from 100 MHz to 1.2 GHz. The noise row does not cover 100 kHz to 1 MHz.
The 0.41 mV given there carries the same measure below the row's band, and it is small
because the IP's own transimpedance falls there while the supply gain does not.

## Production trim and the test path

A part keeps the code it gets on the tester, so the trim runs at 1.8 V and 27 °C. The
tester raises ten, which connects out to tout through the test path, and waits before the
first step, because its DC block has charged to tout's idle level (about 1.7 V) and only
the path's sink pulls it down. The wait grows with the block, so a 1 µF block needs ten
times the wait in the table. The tester then applies photocurrent steps and averages them
at each code. The overshoot is (peak − final)/(final − initial), with the final level
taken over the end of the record and the peak read from a quartic fitted to the averaged
record over 80 ps either side of its highest point. A raw maximum would read high on a
noisy record.

| Constant | Value |
|---|---|
| step | 0 to 20 µA photocurrent |
| stimulus edge, 20 to 80 % | 50 ± 15 ps |
| record | 5 ns with the step at 0.5 ns, final level over the last 1 ns |
| step spacing | 20 µs or more |
| wait after ten rises | 400 µs for a 100 nF DC block |
| steps averaged at each code | 1024 |
| tester noise | 0.3 mV rms at its 50 Ω input, white to 8 GHz |
| target at out | 8.1 % |
| target through the path | 8.01 % |
| test time | 0.16 s a part (8 codes of 1024 steps at 20 µs) |

The edge is given from 20 to 80 %, as testers quote it. The benches drive the linear ramp
with that edge, which takes 1/0.6 of it from 0 to 100 %, so 50 ± 15 ps is a ramp of
83 ± 25 ps. A slower edge reads less overshoot. In the trim bench at tt (working tree of
2026-12-22), driving the 83 ps ramp in place of a 50 ps one lowered every code's reading by
0.17 to 0.29 point at out and 0.12 to 0.26 point through the path, and code 3 was kept with
either.

The step spacing lets each step start settled, and the test time follows from it and the
number of averages. That number is the fewest power of two that keeps the peaking of a 3σ
part at ff_cold, with the reading's noise, within 1.2 dB (1.13 dB, where 512 averages give
1.19 dB, too close to call against the scatter of the estimate), and keeps every noisy
trial within one code of the noiseless code at every edge. The runs are in the note on the
number of averages.

The codes are scanned upward from 0. The last code whose overshoot through the path is at
most the target through the path is kept, and the scan stops at the first code above it.
The part fails trim (trim_ok = 0) when code 0 is already above the target, or when code 7
is kept with its overshoot more than its own step (from code 6) under the target. The
tester then drops ten and sets the kept code at the trim pins.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| overshoot at out, tt (%) | 1.90 | 3.63 | 5.44 | 6.89 | 9.20 | 10.56 | 12.10 | 13.30 |
| overshoot through the path, tt, 1.0 pF (%) | 1.91 | 3.64 | 5.41 | 6.91 | 9.01 | 10.44 | 12.00 | 13.25 |

The target through the path is the path's reading, at tt with a 1.0 pF tester, of a part
whose overshoot at out is exactly 8.1 %. The figures here and in the table above come from
the CI run of commit fd85515. At tt, ss_cold and ff_cold, with testers of 0.7 to 1.3 pF,
the kept code reads at most 6.91 % through the path and the next code at least 8.53 %. The
circuit's own noise at the tester is 0.21 to 0.22 mV rms, and after 1024 averages a code's
reading has a standard deviation of 0.25 to 0.30 point. In 1000 seeded trials at each edge
no part kept a code two or more from the noiseless reading's code. At most 13.8 % kept a
neighbour (ff_cold with the slowest edge, where code 4 reads 0.61 point above the target).
The target keeps the peaking of a 3σ part, with the reading's noise, within 1.2 dB at every
corner (1.13 dB at ff_cold, the highest).

The test path (test_buffer) reaches out through an 8 µm nmos switch. A 30 µm pfet follower
with a 570 Ω load lifts the level, and a 150 µm lvt follower with a 570 Ω sink drives the
pad. Every current flows through a switch on ten, so with ten low the path draws only
leakage and hangs under 5 fF on out. With ten high the IP draws 7.44 mW at tt, the path
delivers about a quarter of out's step to the tester's 50 Ω, and the reading moves by at
most 0.12 point between a 0.7 pF and a 1.3 pF tester at the kept code.

## Gain budget

The budget splits the transimpedance at 10 MHz, at code 3, on the extracted core (doc/budgets.md,
written by `make budgets` from runs on commit a60a6c2, whose circuits are those of fd85515). The share is the part of the
photocurrent that M1 carries into o, and the impedance at o is set by M1 and M5 (about
1/gm5).

| Stage | tt | ff_cold (lowest transimpedance) |
|---|---|---|
| input impedance, v(in)/i_ph | 54.0 Ω | 45.4 Ω |
| x gain, v(x)/v(in) | 6.78 | 6.25 |
| y gain, v(y)/v(x) | −1.35 | −1.43 |
| coupling into M1's gate, v(yg)/v(y) | 0.962 | 0.958 |
| share through M1 into o | 0.808 | 0.818 |
| impedance at o (M1 and M5) | 1240 Ω | 981 Ω |
| buffer into 150 fF, v(out)/v(o) | 0.890 | 0.859 |
| transimpedance, product of the last three | 59.00 dBΩ | 56.78 dBΩ |

The product agrees with the ac bench within 0.0001 dB at both corners.

## Noise budget

The budget splits the input-referred noise from 1 MHz to 1.2 GHz at code 3 by device group,
from .noise at tt and at ff_hot, the noisiest corner. Per-device figures need the devices'
names, which the extraction renumbers, so the budget runs on the schematic of the core. The
extracted core's totals at code 3 are 0.618 µA at tt and 0.714 µA at ff_hot, within
0.001 µA of the schematic's.

| Group | tt | share | ff_hot | share |
|---|---|---|---|---|
| M4 (sink) | 0.504 µA | 67 % | 0.586 µA | 67 % |
| M5 and trim_array | 0.286 µA | 21 % | 0.321 µA | 20 % |
| M2 and R2 | 0.128 µA | 4 % | 0.146 µA | 4 % |
| M1 and M3 | 0.105 µA | 3 % | 0.117 µA | 3 % |
| buffer | 0.098 µA | 3 % | 0.116 µA | 3 % |
| bias lines, filters and replicas | 0.066 µA | 1 % | 0.098 µA | 2 % |
| M6 and R3 | 0.063 µA | 1 % | 0.067 µA | 1 % |
| bias block | 0.021 µA | 0 % | 0.029 µA | 0 % |
| test path (off) | 0.000 µA | 0 % | 0.000 µA | 0 % |
| bench photodiode and pin drives | 0.022 µA | 0 % | 0.024 µA | 0 % |
| total | 0.619 µA | | 0.715 µA | |

The sink dominates, and about half of each sink finger's noise is flicker noise, which is
why the density in the plot below falls steeply up to about 100 MHz. The bias block's
share includes the string's and vpd's filters.

## Model

model/habfcg_model.sv is a real-number SystemVerilog model for integrators. It integrates
the photodiode, both bond wires, vpd's return filter and input node with
Yin(s) = gm2(s) + s·Cin + (gm1 + s·Cgs1)(1 + A(s)), where A(s) carries the x and y poles
and M1's gate coupling, then M5's stage with the impedance
(1 + sRCgs5)/(gm5 + s(Cgs5 + CL) + s²RCgs5CL) and the gate resistance R of each code, then
the buffer as a pole and a zero followed by its input coupling, and the output level. Input-referred noise
is added to the photocurrent from seeded random numbers shaped like the transistors' .noise
density. The model bench takes every parameter from block benches on the transistors at the
same corner. At tt, in the CI run of commit fd85515, it finds:

| Parameter | tt |
|---|---|
| gm1, Cgs1, M1's drain transconductance | 1.43 mS, 9.5 fF, 1.62 mS |
| gm2 below and above its lag pole (2.7 GHz) | 3.9 and 6.0 mS |
| input node capacitance | 55 fF |
| loop gain A(0), x and y poles | 9.1, 2.8 and 8.3 GHz |
| gm5, Cgs5, CL (effective fit) | 0.88 mS, 18.4 fF, 90 fF |
| gate resistance, codes 0 to 7 | 3.53, 3.72, 3.94, 4.09, 4.43, 4.58, 4.77, 4.90 kΩ |
| buffer gain, pole and zero | 0.896, 5.7 GHz, 56 GHz |
| buffer's input coupling, M1's gate coupling | 173 kHz, 335 kHz |
| output level | 0.655 V |
| noise, white part and corner of the f² part | 17.3 pA/√Hz, 4.3 GHz |

Its bandwidth lies within 4.9 % of the transistors' at every code and corner. Its
production trim reads its steps through the same tester, with as many averages and its own
noise, and keeps the transistors' code at every corner.

## Curves

All curves are at tt unless marked, from `make plots` on commit a2a9305.

![Transimpedance at every code](transimpedance_tt.png)

![Step at every code](steps_tt.png)

![Eye of the whole circuit after power-up and trim](eye_tt.png)

![Input-referred noise density at tt and ff_hot](noise_density.png)

![Layout of tia_core](tia_core_layout.png)
