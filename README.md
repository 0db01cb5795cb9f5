# habfcg

habfcg is the transimpedance front end of the optical receiver in a 1.25 Gb/s link chip, in
SKY130 at 1.8 V. It turns the current of a 200 fF photodiode, bonded through 1 nH onto a
60 fF pad, into a voltage for the limiting amplifier's 150 fF input. The core is a
feedforward common-gate (FCG) TIA after "Feedforward common-gate transimpedance amplifier
circuit based on a CMOS active inductor in parallel" (Infrared and Laser Engineering, 2022,
Sections 1 and 2). Both of its common-source stages are loaded by an lvt NMOS active
inductor, and the gate resistor of the output inductor is a 3-bit res_high_po trim array
whose code is set at pins by a production-test procedure that reads the step overshoot.

```
          vdd              vdd                      vdd
           |                |  gate: R3 to vdd       |  gate: trim_array to vdd (trim2..0)
           R2               M6 (lvt)                 M5 (lvt, own p-well)
           |                |                        |
 in --+-- M2 --- x --- M3 --- y == yc -- Cy -- yg     o -- Cb -- follower (lvt) -- out -- 150 fF
      |  (gate vcg)                          |        |          (gate from a replica)
      |                                      +-- M1: gate yg, source in, drain o
      M4 sink (gate from x through an RC filter)
      |
     vss          bias: beta multiplier with start-up, sources icore (tia_core) and ibuf (buffer)
```

Every DC level is set from ground rather than hung from vdd. The two AC couplings (Cy into
M1's gate, Cb into the follower) take one gate-source drop out of each stack, and replicas
fed with the bias block's reference currents set M1's gate and the follower's gate, so in
sits near 0.33 V and out near 0.65 V at every corner. The sink M4 takes its gate from x
through a 0.8 us RC filter. x then settles at the gate-source voltage of one sink finger,
which is also the finger of M3, and the ten sink fingers average their mismatch (x moves by
6 mV rms over mismatch at tt). This slow loop crosses unity near 0.34 MHz, below Cy's
coupling corner, so the transimpedance is flat from about 0.4 MHz up.

## Results

Every figure below comes from the schematic (SPICE netlists with estimated wire loads, no
layout extracted yet) and was made by `bash .ci/run` on a clean clone of commit f33edcf
(2026-12-21), whose `signoff run signoff/habfcg.toml` ended in SIGNOFF OPEN. Rows marked stretch gate nothing.

| Row | Limit | tt | Worst of five corners | Source |
|---|---|---|---|---|
| transimpedance at 10 MHz, every code | ≥ 52 dBΩ | 58.7 dBΩ | 56.4 dBΩ (ff_cold) | schematic |
| bandwidth after trim | ≥ 1.2 GHz | 3.92 GHz | 2.95 GHz (ss_hot) | schematic |
| bandwidth after trim (stretch) | ≥ 1.6 GHz | 3.92 GHz | 2.95 GHz (ss_hot) | schematic |
| peaking after trim | ≤ 1.5 dB | 0.68 dB | 0.90 dB (ff_cold) | schematic |
| peaking at the untrimmed code 4 (reported) | none | 1.03 dB | 1.36 dB (ff_cold) | schematic |
| input-referred noise, 1 MHz to 1.2 GHz, after trim | ≤ 1.0 µA | 0.586 µA | 0.673 µA (ff_hot) | schematic |
| output DC level, every code | 0.3 to 1.1 V | 0.655 V | 0.637 to 0.687 V | schematic |
| output level, lowest and highest over codes, 3σ of 30 samples | 0.3 to 1.1 V | 0.631 to 0.682 V | 0.614 to 0.715 V | schematic |
| power | ≤ 10 mW (tt) | 3.68 mW | | schematic |
| eye opening, whole circuit from power-up (typical) | ≥ 85 % | 97.7 % | | schematic |
| eye opening, whole circuit from power-up | ≥ 85 % | 97.7 % | 97.0 % (ff_cold) | schematic |
| phase margin of the FCG loop, every code | ≥ 45° | 78.8° | 78.8° (tt) | schematic |
| start-up, 10 ns and 100 µs ramps | ≤ 5 µs | 0.14 µs | 0.35 µs (ss_cold, 10 ns) | schematic |
| model bandwidth against the transistors | ≤ 10 % | not built | | model (pending) |
| model eye opening (stretch) | ≥ 60 % | not built | | model (pending) |

The project adds rows of its own, held the same way:

| Row | Limit | tt | Worst of five corners | Source |
|---|---|---|---|---|
| transimpedance at 10 MHz, lowest code, 3σ of 30 samples | ≥ 52 dBΩ | 57.4 dBΩ | 54.9 dBΩ (ff_cold) | schematic |
| noise at code 7, 3σ of 30 samples | ≤ 1.0 µA | 0.620 µA | 0.703 µA (ff_hot) | schematic |
| x − in, 3σ of 30 samples | ≥ 0.25 V | 0.580 V | 0.490 V (ff_hot) | schematic |
| reference current after the ramp over its steady-supply value | 0.98 to 1.02 | 1.000 | 1.000 | schematic |
| drift of out in the 400 ns before the PRBS record | ≤ 0.5 mV | 0.001 mV | 0.025 mV (ss_hot) | schematic |

Production trim keeps code 3 at every corner (overshoot target 13 %). At tt the DC levels
are in = 0.33 V, x − in = 0.61 V and o − in = 0.70 V. The plots below come from `make plots`
(doc/plots.py draws them from the tt runs of the trim and function benches).

![Transimpedance at every code, tt](doc/transimpedance_tt.png)
![Steps at every code, tt](doc/steps_tt.png)
![Eye at tt](doc/eye_tt.png)

Not yet built, and listed in signoff/pending: the real-number model, the layout of tia_core
(so every figure is from the schematic, and nothing is from an extracted layout yet), the
planted faults, the on-chip observation path for production test, the crossing runs, the
datasheet, and stability benches of the two slow local loops.

### CPU time

One tt run of each bench at commit f33edcf (`signoff sim signoff/habfcg.toml BENCH --corner
tt --samples 0`) took, in CPU seconds: ac 4.2, dc 4.0, noise 2.6, power 2.8, loop 5.4,
startup 13.9 (both ramps), trim 35, function 65. The whole CI run of commit f33edcf took 21.9 CPU minutes
(3.1 minutes on 8 cores), of which the three mismatch rows at five corners (450 runs) are
about half.

## Use

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at tt from power-up: production trim, then a PRBS7 eye; prints the kept code, the output level and the eye opening |
| `make check` | the test command that CI runs: unit tests, the open items, then `signoff run signoff/habfcg.toml` |

`bash .ci/run` installs what the checks use and runs `make check`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, installed with the machine image. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing stands in signoff/pending |
| ngspice 45 | every bench, with one thread a run |
| SKY130 PDK under `$PDK_ROOT` | device models, loaded by corner through signoff |
| Python 3 with numpy and pytest | production trim, the project's measurements and their unit tests (installed by .ci/run in a virtual environment) |

## Blocks

| Block | File | Ports |
|---|---|---|
| habfcg | circuits/habfcg.spice | vdd vss in out trim2 trim1 trim0 |
| tia_core | circuits/tia_core.spice | vdd vss in o y yc trim2 trim1 trim0 icore |
| trim_array | circuits/trim_array.spice | hi lo trim2 trim1 trim0 vdd vss |
| buffer | circuits/buffer.spice | vdd vss in out ibuf |
| bias | circuits/bias.spice | vdd vss icore ibuf |

y and yc are joined at the top level; the loop bench opens them to place its probe.

## Production trim

code = 4·trim2 + 2·trim1 + trim0, and code 4 is the untrimmed code. A high pin opens its
PMOS switch and adds its segment, so the gate resistance of M5 rises with the code.

The trim runs at test conditions, that is the corner's process and passives at 1.8 V and
27 °C, because a part keeps the code it got on the tester. A photocurrent step from 0 to
20 µA (50 ps edge, 1 ps maximum step, fixed tolerances) is applied at codes 0, 1, 2 and up,
the overshoot (peak − final)/(final − initial) is read at out, and the last code whose
overshoot is at most the target is kept. The scan stops at the first code above the target.
When code 0 is already above it, code 0 is kept and trim_ok reads 0. Every after-trim figure
is then taken at the corner's own supply and temperature with the kept code. The rule lives
in prodtest/trim.py and every after-trim bench calls it unchanged.

The target is 13 %. It was set from the trim bench at tt (`signoff sim
signoff/habfcg.toml trim --corner tt`, commit f33edcf), which prints the overshoot and the
.ac peaking at every code: codes 3 and 4 overshoot by 11.88 % and 15.13 % and peak by
0.68 dB and 1.03 dB. A target between them keeps code 3, which leaves about 0.8 dB of room
for the drift from 27 °C to the cold and low-supply corners. The sink loop droops the step by about 1 %
within the 5 ns window, and the target includes it, so a tester must space its steps by
20 µs or more so that each starts settled.

Note that the tester cannot load out as the bench reads it. The on-chip path through which
production test observes out is not designed yet, and it stands in signoff/pending. Once it
exists, its load belongs in the trim bench and the target must be set through it.

## Bench photodiode

benches/photodiode.spice holds the bench's photodiode: a current source with 200 fF,
10 µS and 20 Ω, returned to vdd, behind a 1 nH bond wire with a Q of 30 at 1.2 GHz
(0.251 Ω) and a 60 fF pad. Its photocurrent is a drive voltage in microamperes (10 µA DC by
default, replaced by a step or a PRBS). Note that the 10 µS shunt also carries about 15 µA
of DC into in, since in sits about 1.5 V below vdd.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| benches/ | ngspice decks and the two command benches (trim, function) |
| prodtest/ | production trim and the measurements (overshoot, bandwidth, peaking, eye) |
| signoff/ | the configuration, the copy of the locked limits and the open items |
| tests/ | unit tests of the measurements; cases/, fixtures/ and faults/ as they come |
| doc/ | the design review table and design notes |
