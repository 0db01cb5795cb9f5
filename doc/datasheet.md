# habfcg datasheet

habfcg is the transimpedance front end of the optical receiver of a 1.25 Gb/s link, in
SKY130 at 1.8 V. It takes the current of a 200 fF photodiode, bonded through 1 nH onto a
60 fF pad, and drives the limiting amplifier's 150 fF input with 57 to 61 dBΩ and 1.9 to
3.4 GHz of bandwidth after trim. The core is a feedforward common-gate TIA after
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
                 vtrim (186 kΩ and 2 pF off vdd) and vpd (the photodiode's return, two RC sections off vdd)

       out ---- switch (ten) ---- pfet pre-driver ---- lvt follower ---- tout (test pad)
```

Photocurrent enters at in. M2 and R2 turn the input voltage into x, M3 and M6 invert it
into y, and y drives M1's gate through Cy, so that M1 carries most of the photocurrent into
o. The active inductor M5 gives 1/gm5 (about 1.2 kΩ at tt) at low frequency, and its gate
resistance sets a zero that cancels the dominant pole at o. The trim code sets how far that
zero sits below the pole, and with it the peaking. Every DC level is set from ground, so in
sits near 0.33 V and out near 0.66 V at every corner.

Two rails inside the IP keep the supply away from the signal. M5's gate string carries no DC
current and hangs from vtrim, 186 kΩ and 2 pF off vdd. The photodiode returns through vpd,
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
vpd to vdd, both on the working tree of 2026-12-22, and compared them with the same benches
as wired:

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

Every figure below comes from `bash .ci/run` on a clean clone of commit 43429dc. There
`signoff run signoff/tia_core.toml` ended in SIGNOFF PASS and `signoff run
signoff/habfcg.toml` in SIGNOFF OPEN: 35 of 36 rows met, both faults caught, and the
project's supply-rejection row missed (it stands in signoff/pending). Only SIGNOFF PASS is
signed off, so habfcg is not signed off while that row is open. Stretch rows are printed
and gate nothing. The corners are tt (1.8 V, 27 °C), ss at 1.62 V with high R and C at −40
and 85 °C, and ff at 1.98 V with low R and C at −40 and 85 °C. Min and Max are over the five
corners, or over the 3σ bounds of 30 fixed-seed mismatch samples where the row says so.
After-trim figures are taken at the code that production trim keeps, code 3 at tt and at
both ss corners and code 4 at both ff corners.

The Source column names what carries the figure. "Extracted" means that tia_core is
simulated from its extracted layout (capacitance only) with the bias, buffer and test path
from their schematics, "schematic" that the figure rests on a block that has no layout, and
"model" that it comes from the real-number model.

| Parameter | Conditions | Min | Typ (tt) | Max | Limit | Source |
|---|---|---|---|---|---|---|
| transimpedance at 10 MHz | every code | 56.8 dBΩ | 59.1 dBΩ | 60.7 dBΩ | ≥ 52 | extracted |
| transimpedance at 10 MHz | lowest code, 3σ | 55.9 dBΩ | 58.3 dBΩ | 61.4 dBΩ | ≥ 52 | extracted |
| −3 dB bandwidth | after trim | 1.87 GHz | 2.46 GHz | 3.38 GHz | ≥ 1.2 (stretch 1.6) | extracted |
| −3 dB bandwidth | after the noisy trim, 3σ at ss_hot and ff_cold | 1.72 GHz | | 3.77 GHz | ≥ 1.2 | extracted |
| peaking | after trim | 0.08 dB | 0.24 dB | 0.79 dB | ≤ 1.5 | extracted |
| peaking | after the noisy trim, 3σ at ss_hot and ff_cold | 0 dB | | 1.04 dB | ≤ 1.5 | extracted |
| peaking | untrimmed code 4 | 0.29 dB | 0.53 dB | 0.79 dB | reported | extracted |
| input-referred noise, 1 MHz to 1.2 GHz | after trim | 0.527 µA | 0.622 µA | 0.722 µA | ≤ 1.0 | extracted |
| input-referred noise, 1 MHz to 1.2 GHz | code 7, 3σ | 0.515 µA | | 0.740 µA | ≤ 1.0 | extracted |
| output DC level | every code | 0.638 V | 0.655 V | 0.688 V | 0.3 to 1.1 | schematic buffer |
| output DC level | every code, 3σ | 0.618 V | | 0.711 V | 0.3 to 1.1 | schematic buffer |
| output DC level | test mode, code 4 | 0.638 V | 0.655 V | 0.688 V | 0.3 to 1.1 | schematic buffer |
| x − in (M2's drain-source voltage) | 3σ | 0.494 V | | 0.735 V | ≥ 0.25 | extracted |
| supply power | mission mode | | 4.13 mW | | ≤ 10 at tt | extracted and schematic |
| supply power | test mode | | 7.44 mW | | ≤ 10 at tt | extracted and schematic |
| gain from vdd to out, 1 MHz to 1.2 GHz | every code | −14.05 dB | −12.05 dB | −10.32 dB | ≤ −12, missed | extracted |
| eye opening, whole circuit from power-up | PRBS7, 20 µA, 1.25 Gb/s | 96.3 % | 97.3 % | 97.9 % | ≥ 85 | extracted |
| drift of out before the eye record | 400 ns | 0 mV | 0.001 mV | 0.027 mV | ≤ 0.5 | extracted |
| phase margin, FCG loop | every code | 82.0° | 82.0° | 89.2° | ≥ 45 | extracted |
| phase margin, sink loop | | 86.9° | 87.8° | 89.9° | ≥ 45 | extracted |
| phase margin, buffer's level loop | | 81.0° | 82.3° | 84.7° | ≥ 45 | schematic buffer |
| start-up, reference within 1 % | 10 ns and 100 µs ramps | 0 µs | 0.14 µs | 0.35 µs | ≤ 5 | schematic bias |
| reference after the ramp over its steady value | both ramps | 1.000 | 1.000 | 1.000 | 0.98 to 1.02 | schematic bias |
| kept trim code | noisy trim, 3σ at ss_hot and ff_cold | 1.36 | | 6.04 | 0.5 to 6.5 | extracted |
| code through the test path − code at out | 0.7, 1.0, 1.3 pF, at test conditions | 0 | 0 | 0 | 0 | extracted and schematic |
| largest code distance of a noisy trial | 1000 trials at each of 35, 50 and 65 ps, at test conditions | 0 | 1 | 1 | ≤ 1 | extracted and schematic |
| test path's current, mission mode | | 0.006 nA | 0.07 nA | 5.1 nA | ≤ 1 µA | schematic test path |
| test path's load on out, mission mode | 1 GHz | 4.06 fF | 4.44 fF | 4.79 fF | ≤ 20 | schematic test path |
| shift of out by the test path, mission mode | | 0 mV | 0 mV | 0 mV | ≤ 10 | schematic test path |
| change of out's overshoot when the path turns on | code 4, test conditions | 0.12 pt | 0.13 pt | 0.15 pt | ≤ 0.5 | extracted and schematic |
| step at the tester over the step at out | code 4, 1.0 pF, test conditions | 0.246 | 0.261 | 0.269 | ≥ 0.2 | extracted and schematic |
| first step after ten rises, against a settled part | 400 µs wait, 100 nF block | | 0.009 % | | ≤ 1 | extracted and schematic |
| model bandwidth against the transistors | every code | 0.32 % | 4.9 % at code 3 | 6.1 % | ≤ 10 | model |
| model eye opening | PRBS7, 20 µA, 1016 bits, noise | 65.3 % | 72.8 % | 79.1 % | ≥ 60 (stretch) | model |
| model transimpedance at 10 MHz | every code | 56.7 dBΩ | 58.9 dBΩ | 60.5 dBΩ | ≥ 52 | model |
| model's trim code − transistors' trim code | | 0 | 0 | 0 | 0 | model |

Where a row says 3σ, Typ is left out, because the figure is the mean less or plus three
standard deviations of the samples at each corner, and Min and Max are the lowest and
highest of those bounds. For the transimpedance at 3σ, Typ gives the lower bound at tt. The
lower bound of the peaking after the noisy trim falls below zero at ss_hot (−0.06 dB) and is
shown as 0. The mismatch rows of the trim run at ss_hot (the lowest bandwidth) and ff_cold
(the largest peaking step) only, because 30 samples at every corner would exceed CI's time.

## Supply

The supply bench puts AC on vdd with the photocurrent held at 10 µA DC and vpd bonded
through its own 1 nH wire and 60 fF pad. The largest gain from vdd to out between 1 MHz and
1.2 GHz, in the CI run of commit 43429dc, is:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| every code (worst, code 7) | −12.05 dB | −13.49 dB | −13.33 dB | −11.40 dB | −10.32 dB |
| at the kept code | −12.53 dB | −13.61 dB | −13.45 dB | −12.55 dB | −11.35 dB |
| where the worst lies | 830 MHz | 130 MHz | 140 MHz | 1.15 GHz | 1.04 GHz |

The project's limit of −12 dB at every corner is missed at ff_cold and ff_hot. What is left
is mostly the core's own R2, R3 and M6 group, and R2 cannot be filtered, so the reference
output of the limiting amplifier's work is the step that closes it.

Supply noise adds to the input-referred noise through this gain and the transimpedance. The
supply bench prints the white noise density on vdd from 1 MHz to 1.2 GHz that, added in
power to the circuit's own noise at code 7 (the noisiest code), fills the noise row's
1.0 µA. The lowest over the codes:

| Corner | Own noise at code 7 | Allowed supply noise | In band rms |
|---|---|---|---|
| tt | 0.622 µA | 88 nV/√Hz | 3.0 mV |
| ss_cold | 0.526 µA | 128 nV/√Hz | 4.4 mV |
| ss_hot | 0.581 µA | 130 nV/√Hz | 4.5 mV |
| ff_cold | 0.678 µA | 60 nV/√Hz | 2.1 mV |
| ff_hot | 0.718 µA | 57 nV/√Hz | 2.0 mV |

So vdd may carry at most 57 nV/√Hz of white noise from 1 MHz to 1.2 GHz (2.0 mV rms in
band). Noise that is not white must be weighted by the gain above, which peaks between
100 MHz and 1.2 GHz.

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
| overshoot at out, tt (%) | 0.77 | 2.62 | 4.56 | 6.18 | 8.59 | 10.15 | 11.94 | 13.33 |
| overshoot through the path, tt, 1.0 pF (%) | 0.88 | 2.67 | 4.52 | 6.15 | 8.30 | 9.91 | 11.69 | 13.13 |

The target through the path is the path's reading, at tt with a 1.0 pF tester, of a part
whose overshoot at out is exactly 8.1 %. The figures here and in the table above come from
the CI run of commit 43429dc. At tt, ss_cold and ff_cold, with testers of 0.7 to 1.3 pF,
the kept code reads at most 7.40 % through the path and the next code at least 8.23 %. The
circuit's own noise at the tester is 0.21 to 0.23 mV rms, and after 4096 averages a code's
reading has a standard deviation of 0.13 to 0.15 point. In 1000 seeded trials at each edge
no part kept a code two or more from the noiseless reading's code, and at most 0.7 % kept a
neighbour. The target keeps the peaking of a 3σ part, with the reading's noise, within
1.2 dB at every corner (1.02 dB at ff_cold, the highest).

The test path (test_buffer) reaches out through an 8 µm nmos switch. A 30 µm pfet follower
with a 570 Ω load lifts the level, and a 150 µm lvt follower with a 570 Ω sink drives the
pad. Every current flows through a switch on ten, so with ten low the path draws only
leakage and hangs under 5 fF on out. With ten high the IP draws 7.44 mW at tt, the path
delivers about a quarter of out's step to the tester's 50 Ω, and the reading moves by at
most 0.12 point between a 0.7 pF and a 1.3 pF tester at the kept code.

## Gain budget

The budget splits the transimpedance at 10 MHz, at code 3, on the extracted core (doc/budgets.md,
written by `make budgets` from runs on commit 43429dc). The share is the part of the
photocurrent that M1 carries into o, and the impedance at o is set by M1 and M5 (about
1/gm5).

| Stage | tt | ff_cold (lowest transimpedance) |
|---|---|---|
| input impedance, v(in)/i_ph | 54.0 Ω | 45.4 Ω |
| x gain, v(x)/v(in) | 6.78 | 6.25 |
| y gain, v(y)/v(x) | −1.35 | −1.43 |
| coupling into M1's gate, v(yg)/v(y) | 0.962 | 0.958 |
| share through M1 into o | 0.808 | 0.818 |
| impedance at o (M1 and M5) | 1247 Ω | 988 Ω |
| buffer into 150 fF, v(out)/v(o) | 0.890 | 0.859 |
| transimpedance, product of the last three | 59.05 dBΩ | 56.83 dBΩ |

The product agrees with the ac bench within 0.0001 dB at both corners.

## Noise budget

The budget splits the input-referred noise from 1 MHz to 1.2 GHz at code 3 by device group,
from .noise at tt and at ff_hot, the noisiest corner. Per-device figures need the devices'
names, which the extraction renumbers, so the budget runs on the schematic of the core. The
extracted core's totals at code 3 are 0.622 µA at tt and 0.719 µA at ff_hot, within
0.001 µA of the schematic's.

| Group | tt | share | ff_hot | share |
|---|---|---|---|---|
| M4 (sink) | 0.506 µA | 66 % | 0.588 µA | 67 % |
| M5 and trim_array | 0.292 µA | 22 % | 0.327 µA | 21 % |
| M2 and R2 | 0.128 µA | 4 % | 0.147 µA | 4 % |
| M1 and M3 | 0.106 µA | 3 % | 0.118 µA | 3 % |
| buffer | 0.098 µA | 3 % | 0.117 µA | 3 % |
| bias lines, filters and replicas | 0.066 µA | 1 % | 0.098 µA | 2 % |
| M6 and R3 | 0.063 µA | 1 % | 0.068 µA | 1 % |
| bias block | 0.023 µA | 0 % | 0.032 µA | 0 % |
| test path (off) | 0.000 µA | 0 % | 0.000 µA | 0 % |
| bench photodiode and pin drives | 0.022 µA | 0 % | 0.024 µA | 0 % |
| total | 0.623 µA | | 0.720 µA | |

The sink dominates, and about half of each sink finger's noise is flicker noise, which is
why the density in the plot below falls steeply up to about 100 MHz. The bias block's
share includes the string's and vpd's filters.

## Model

model/habfcg_model.sv is a real-number SystemVerilog model for integrators. It integrates
the photodiode, bond wire, vpd's return filter and input node with
Yin(s) = gm2(s) + s·Cin + (gm1 + s·Cgs1)(1 + A(s)), where A(s) carries the x and y poles,
then M5's stage with the impedance (1 + sRCgs5)/(gm5 + s(Cgs5 + CL) + s²RCgs5CL) and the gate
resistance R of each code, then the buffer pole and the output level. Input-referred noise
is added to the photocurrent from seeded random numbers shaped like the transistors' .noise
density. The model bench takes every parameter from block benches on the transistors at the
same corner. At tt, in the CI run of commit 43429dc, it finds:

| Parameter | tt |
|---|---|
| gm1, Cgs1, M1's drain transconductance | 1.43 mS, 9.6 fF, 1.62 mS |
| gm2 below and above its lag pole (2.7 GHz) | 3.9 and 6.0 mS |
| input node capacitance | 55 fF |
| loop gain A(0), x and y poles | 9.1, 2.8 and 8.3 GHz |
| gm5, Cgs5, CL (effective fit) | 0.88 mS, 11.2 fF, 89 fF |
| gate resistance, codes 0 to 7 | 4.89, 5.21, 5.60, 5.87, 6.45, 6.73, 7.08, 7.33 kΩ |
| buffer gain and pole | 0.884, 6.5 GHz |
| output level | 0.655 V |
| noise, white part and corner of the f² part | 17.5 pA/√Hz, 4.0 GHz |

Its bandwidth lies within 6.1 % of the transistors' at every code and corner. Its
production trim reads its steps through the same tester, with as many averages and its own
noise, and keeps the transistors' code at every corner.

## Curves

All curves are at tt unless marked, from `make plots` on commit 43429dc.

![Transimpedance at every code](transimpedance_tt.png)

![Step at every code](steps_tt.png)

![Eye of the whole circuit after power-up and trim](eye_tt.png)

![Input-referred noise density at tt and ff_hot](noise_density.png)

![Layout of tia_core](tia_core_layout.png)
