# habfcg datasheet

habfcg is the transimpedance front end of the optical receiver of a 1.25 Gb/s link, in
SKY130 at 1.8 V. It takes the current of a 200 fF photodiode, bonded through 1 nH onto a
60 fF pad, and drives the limiting amplifier's 150 fF input with about 58 dBΩ over 2 to
4 GHz. The core is a feedforward common-gate TIA after "Feedforward common-gate
transimpedance amplifier circuit based on a CMOS active inductor in parallel" (Infrared and
Laser Engineering, 2022, Sections 1 and 2). Its two common-source stages are loaded by lvt
NMOS active inductors, and the gate resistor of the output inductor (M5) is a 3-bit
res_high_po array whose code is set at pins after production trim. A beta multiplier with
start-up biases the core, an lvt source follower drives the output, and a test path carries
the output to a test pad while a tester trims the part.

## Block diagram

```
             vdd                  vdd                   vdd
              |                    |  R3                  |  trim_array (trim2..0)
              R2                   M6                     M5
              |                    |                      |
 in ---+---- M2 ---- x ---- M3 ---- y ---- Cy ---- yg     o ---- Cb ---- follower ---- out
       |   (gate vcg)                         |           |                (150 fF, limiting amplifier)
       |                                      +-- M1: gate yg, source in, drain o
       M4 sink (gate from x, filtered)
       |
      vss        bias: beta multiplier with start-up, reference currents to the core and buffer

       out ---- switch (ten) ---- pfet pre-driver ---- lvt follower ---- tout (test pad)
```

Photocurrent enters at in. M2 and R2 turn the input voltage into x, M3 and M6 invert it
into y, and y drives M1's gate through Cy, so that M1 carries most of the photocurrent into
o. The active inductor M5 gives 1/gm5 (about 1.2 kΩ at tt) at low frequency, and its gate
resistance sets a zero that cancels the dominant pole at o. The trim code sets how far that
zero sits below the pole, and with it the peaking. Every DC level is set from ground, so in
sits near 0.33 V and out near 0.66 V at every corner.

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

The trim pins and ten are CMOS levels (0 V or vdd), driven through 1 kΩ in every testbench.

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 to 1.98 V, 1.8 V typical |
| temperature | −40 to 85 °C |
| photodiode | 200 fF, 10 µS, 20 Ω in series, returned to vdd |
| bond wire and pad | 1 nH with a Q of 30 at 1.2 GHz (0.251 Ω), 60 fF pad |
| photocurrent | 10 µA average; signals of 20 µA peak to peak |
| load at out | 150 fF (limiting amplifier's input) |
| tester at tout | probe and pad of 0.7 to 1.3 pF, AC-coupled into 50 Ω |
| production trim | 1.8 V and 27 °C |

## Results

Every figure below comes from `bash .ci/run` on a clean clone of commit c5e57f7, in which
both sign-off configurations ended in SIGNOFF PASS. Only SIGNOFF PASS is signed off, so
every row of this table stands signed off. Stretch rows are printed and gate nothing. The
corners are tt (1.8 V, 27 °C), ss at 1.62 V with high R and C at −40 and 85 °C, and ff at
1.98 V with low R and C at −40 and 85 °C. Min and Max are over the five corners, or over the
3σ bounds of 30 fixed-seed mismatch samples where the row says so. After-trim figures are
taken at the code that production trim keeps, which is code 3 at every corner.

The Source column names what carries the figure. "Extracted" means that tia_core is
simulated from its extracted layout (capacitance only) with the bias, buffer and test path
from their schematics, "schematic" that the figure rests on a block that has no layout, and
"model" that it comes from the real-number model.

| Parameter | Conditions | Min | Typ (tt) | Max | Limit | Source |
|---|---|---|---|---|---|---|
| transimpedance at 10 MHz | every code | 56.4 dBΩ | 58.6 dBΩ | 60.3 dBΩ | ≥ 52 | extracted |
| transimpedance at 10 MHz | lowest code, 3σ | 55.3 dBΩ | 57.7 dBΩ | 61.0 dBΩ | ≥ 52 | extracted |
| −3 dB bandwidth | after trim | 2.09 GHz | 2.82 GHz | 3.82 GHz | ≥ 1.2 (stretch 1.6) | extracted |
| −3 dB bandwidth | after trim, 3σ at ss_hot and ff_cold | 1.89 GHz | | 4.61 GHz | ≥ 1.2 | extracted |
| peaking | after trim | 0.22 dB | 0.42 dB | 0.69 dB | ≤ 1.5 | extracted |
| peaking | after trim, 3σ at ss_hot and ff_cold | 0.09 dB | | 0.85 dB | ≤ 1.5 | extracted |
| peaking | untrimmed code 4 | 0.37 dB | 0.66 dB | 1.03 dB | reported | extracted |
| input-referred noise, 1 MHz to 1.2 GHz | after trim | 0.506 µA | 0.592 µA | 0.678 µA | ≤ 1.0 | extracted |
| input-referred noise, 1 MHz to 1.2 GHz | code 7, 3σ | 0.494 µA | | 0.701 µA | ≤ 1.0 | extracted |
| output DC level | every code | 0.639 V | 0.656 V | 0.688 V | 0.3 to 1.1 | schematic buffer |
| output DC level | every code, 3σ | 0.620 V | | 0.711 V | 0.3 to 1.1 | schematic buffer |
| output DC level | test mode, code 4 | 0.639 V | 0.656 V | 0.688 V | 0.3 to 1.1 | schematic buffer |
| x − in (M2's drain-source voltage) | 3σ | 0.494 V | | 0.729 V | ≥ 0.25 | extracted |
| supply power | mission mode | | 4.10 mW | | ≤ 10 at tt | extracted and schematic |
| supply power | test mode | | 7.41 mW | | ≤ 10 at tt | extracted and schematic |
| eye opening, whole circuit from power-up | PRBS7, 20 µA, 1.25 Gb/s | 97.1 % | 97.9 % | 98.4 % | ≥ 85 | extracted |
| drift of out before the eye record | 400 ns | 0 mV | 0.001 mV | 0.025 mV | ≤ 0.5 | extracted |
| phase margin, FCG loop | every code | 79.9° | 80.6° | 90.2° | ≥ 45 | extracted |
| phase margin, sink loop | | 86.9° | 87.9° | 90.1° | ≥ 45 | extracted |
| phase margin, buffer's level loop | | 80.9° | 82.3° | 84.3° | ≥ 45 | schematic buffer |
| start-up, reference within 1 % | 10 ns and 100 µs ramps | 0 µs | 0.14 µs | 0.35 µs | ≤ 5 | schematic bias |
| reference after the ramp over its steady value | both ramps | 1.000 | 1.000 | 1.000 | 0.98 to 1.02 | schematic bias |
| kept trim code | 3σ at ss_hot and ff_cold | 0.92 | | 5.68 | 0.5 to 6.5 | extracted |
| code through the test path − code at out | 0.7, 1.0, 1.3 pF, at test conditions | 0 | 0 | 0 | 0 | extracted and schematic |
| test path's current, mission mode | | 0.006 nA | 0.07 nA | 5.1 nA | ≤ 1 µA | schematic test path |
| test path's load on out, mission mode | 1 GHz | 4.06 fF | 4.44 fF | 4.79 fF | ≤ 20 | schematic test path |
| shift of out by the test path, mission mode | | 0 mV | 0 mV | 0 mV | ≤ 10 | schematic test path |
| change of out's overshoot when the path turns on | code 4, test conditions | 0.02 pt | 0.06 pt | 0.10 pt | ≤ 0.5 | extracted and schematic |
| step at the tester over the step at out | code 4, 1.0 pF, test conditions | 0.246 | 0.261 | 0.269 | ≥ 0.2 | extracted and schematic |
| first step after ten rises, against a settled part | 400 µs wait, 100 nF block | | 0.006 % | | ≤ 1 | extracted and schematic |
| model bandwidth against the transistors | every code | 0.07 % | 4.9 % at code 3 | 5.9 % | ≤ 10 | model |
| model eye opening | PRBS7, 20 µA, 1016 bits, noise | 68.8 % | 74.5 % | 80.0 % | ≥ 60 (stretch) | model |
| model transimpedance at 10 MHz | every code | 56.4 dBΩ | 58.5 dBΩ | 60.1 dBΩ | ≥ 52 | model |
| model's trim code − transistors' trim code | | 0 | 0 | 0 | 0 | model |

Where a row says 3σ, Typ is left out, because the figure is the mean less or plus three
standard deviations of the samples at each corner, and Min and Max are the lowest and
highest of those bounds. For the transimpedance at 3σ, Typ gives the lower bound at tt.

## Production trim and the test path

A part keeps the code it gets on the tester, so the trim runs at 1.8 V and 27 °C. The
tester raises ten, which connects out to tout through the test path, and waits before the
first step, because its DC block has charged to tout's idle level (about 1.7 V) and only
the path's sink pulls it down: 400 µs for a block of 100 nF, and ten times as long for
1 µF. It then applies photocurrent steps from 0 to 20 µA (50 ps edge), spaced by 20 µs or
more so that each starts settled, and averages 64 of them at each code. The overshoot is
(peak − final)/(final − initial), with the final level taken over the last nanosecond of a
5 ns record.

The codes are scanned upward from 0. The last code whose overshoot through the path is at
most 8.65 % is kept, and the scan stops at the first code above it. The part fails trim
(trim_ok = 0) when code 0 is already above the target, or when code 7 is kept with its
overshoot more than its own step (from code 6) under the target. The tester then drops ten
and sets the kept code at the trim pins.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| overshoot at out, tt (%) | 2.28 | 4.38 | 6.50 | 8.35 | 10.91 | 12.75 | 14.79 | 16.39 |
| overshoot through the path, tt, 1.0 pF (%) | 2.22 | 4.17 | 6.11 | 7.95 | 10.06 | 11.94 | 13.95 | 15.61 |

The target through the path is the path's reading, at tt with a 1.0 pF tester, of a part
whose overshoot at out is exactly 9.2 %. Over tt, ss, ff and both crossings of passives
against transistors, with testers of 0.7 to 1.3 pF, code 3 reads 7.23 to 8.27 % through the
path and code 4 reads 9.09 to 10.50 %, so the target leaves at least 0.38 of a point on
either side. The target at out keeps the peaking of a 3σ part within 1.2 dB at every
corner: the trim bench's highest such target is 11.4 % at ff_cold and 14.0 % or more
elsewhere.

The test path (test_buffer) reaches out through an 8 µm nmos switch. A 30 µm pfet follower
with a 570 Ω load lifts the level, and a 150 µm lvt follower with a 570 Ω sink drives the
pad. Every current flows through a switch on ten, so with ten low the path draws only
leakage and hangs under 5 fF on out. With ten high it draws 3.3 mW at tt, delivers about a
quarter of out's step to the tester's 50 Ω, and moves the reading by under half a point
between a 0.7 pF and a 1.3 pF tester.

## Gain budget

The budget splits the transimpedance at 10 MHz, at code 3, on the extracted core (doc/budgets.md,
written by `make budgets` from runs on commit c5e57f7). The share is the part of the
photocurrent that M1 carries into o, and the impedance at o is set by M1 and M5 (about
1/gm5).

| Stage | tt | ff_cold (lowest transimpedance) |
|---|---|---|
| input impedance, v(in)/i_ph | 54.9 Ω | 45.4 Ω |
| x gain, v(x)/v(in) | 6.78 | 6.25 |
| y gain, v(y)/v(x) | −1.31 | −1.43 |
| coupling into M1's gate, v(yg)/v(y) | 0.962 | 0.958 |
| share through M1 into o | 0.816 | 0.827 |
| impedance at o (M1 and M5) | 1173 Ω | 930 Ω |
| buffer into 150 fF, v(out)/v(o) | 0.894 | 0.861 |
| transimpedance, product of the last three | 58.64 dBΩ | 56.43 dBΩ |

The product agrees with the ac bench within 0.0001 dB at both corners.

## Noise budget

The budget splits the input-referred noise from 1 MHz to 1.2 GHz at code 3 by device group,
from .noise at tt and at ff_hot, the noisiest corner. Per-device figures need the devices'
names, which the extraction renumbers, so the budget runs on the schematic of the core. The
extracted core's totals are 0.592 µA at tt and 0.678 µA at ff_hot, within 0.0002 µA of the
schematic's.

| Group | tt | share | ff_hot | share |
|---|---|---|---|---|
| M4 (sink) | 0.482 µA | 66 % | 0.557 µA | 68 % |
| M5 and trim_array | 0.274 µA | 22 % | 0.301 µA | 20 % |
| M2 and R2 | 0.123 µA | 4 % | 0.139 µA | 4 % |
| M1 and M3 | 0.101 µA | 3 % | 0.112 µA | 3 % |
| buffer | 0.097 µA | 3 % | 0.111 µA | 3 % |
| bias lines, filters and replicas | 0.065 µA | 1 % | 0.097 µA | 2 % |
| M6 and R3 | 0.061 µA | 1 % | 0.065 µA | 1 % |
| bias block | 0.006 µA | 0 % | 0.009 µA | 0 % |
| test path (off) | 0.000 µA | 0 % | 0.000 µA | 0 % |
| bench photodiode and pin drives | 0.022 µA | 0 % | 0.024 µA | 0 % |
| total | 0.592 µA | | 0.678 µA | |

The sink dominates, and about half of each sink finger's noise is flicker noise, which is
why the density in the plot below falls steeply up to about 100 MHz.

## Model

model/habfcg_model.sv is a real-number SystemVerilog model for integrators. It integrates
the photodiode, bond wire and input node with Yin(s) = gm2(s) + s·Cin + (gm1 + s·Cgs1)(1 + A(s)),
where A(s) carries the x and y poles, then M5's stage with the impedance
(1 + sRCgs5)/(gm5 + s(Cgs5 + CL) + s²RCgs5CL) and the gate resistance R of each code, then the
buffer pole and the output level. Input-referred noise is added to the photocurrent from
seeded random numbers shaped like the transistors' .noise density. The model bench takes
every parameter from block benches on the transistors at the same corner. At tt, in the CI
run of commit c5e57f7, it finds:

| Parameter | tt |
|---|---|
| gm1, Cgs1 | 1.46 mS, 9.1 fF |
| gm2 below and above its lag pole (2.7 GHz) | 3.9 and 6.0 mS |
| input node capacitance | 56 fF |
| loop gain A(0), x and y poles | 8.8, 2.7 and 8.6 GHz |
| gm5, Cgs5, CL (effective fit) | 0.93 mS, 8.0 fF, 86 fF |
| gate resistance, codes 0 to 7 | 4.97, 5.41, 5.95, 6.31, 7.11, 7.49, 7.98, 8.32 kΩ |
| buffer gain and pole | 0.888, 7.0 GHz |
| output level | 0.656 V |
| noise, white part and corner of the f² part | 16.5 pA/√Hz, 3.8 GHz |

Its bandwidth lies within 5.9 % of the transistors' at every code and corner, and runs
0 to 6 % high. Its production trim keeps code 3 at every corner, as the transistors do.

## Curves

All curves are at tt unless marked, from `make plots` on commit c5e57f7.

![Transimpedance at every code](transimpedance_tt.png)

![Step at every code](steps_tt.png)

![Eye of the whole circuit after power-up and trim](eye_tt.png)

![Input-referred noise density at tt and ff_hot](noise_density.png)

![Layout of tia_core](tia_core_layout.png)
