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
6 mV rms over mismatch at tt). This slow loop crosses unity near 0.31 MHz at tt (0.24 to
0.42 MHz over the corners), below Cy's coupling corner, so the transimpedance is flat from about 0.4 MHz up.

## Results

Every figure below was made by `bash .ci/run` on a clean clone of commit 6262dcb
(2026-12-22), in which `signoff run signoff/tia_core.toml` ended in SIGNOFF PASS and
`signoff run signoff/habfcg.toml` in SIGNOFF OPEN (the model is not built yet). In every
bench tia_core is simulated from its extracted layout (capacitance only, with M5's well
junction added at o), while bias and buffer are simulated from their schematics. signoff's
table calls such a run "on the schematic" because two of the three blocks have no layout.
The Source column says which block carries the figure. Rows marked stretch gate nothing.

| Row | Limit | tt | Worst of five corners | Source |
|---|---|---|---|---|
| transimpedance at 10 MHz, every code | ≥ 52 dBΩ | 58.6 dBΩ | 56.4 dBΩ (ff_cold) | extracted core |
| bandwidth after trim | ≥ 1.2 GHz | 2.82 GHz | 2.09 GHz (ss_hot) | extracted core |
| bandwidth after trim (stretch) | ≥ 1.6 GHz | 2.82 GHz | 2.09 GHz (ss_hot) | extracted core |
| peaking after trim | ≤ 1.5 dB | 0.44 dB | 0.71 dB (ff_cold) | extracted core |
| peaking at the untrimmed code 4 (reported) | none | 0.68 dB | 1.05 dB (ff_cold) | extracted core |
| input-referred noise, 1 MHz to 1.2 GHz, after trim | ≤ 1.0 µA | 0.592 µA | 0.678 µA (ff_hot) | extracted core |
| output DC level, every code | 0.3 to 1.1 V | 0.656 V | 0.639 to 0.688 V | schematic buffer |
| output level, lowest and highest over codes, 3σ of 30 samples | 0.3 to 1.1 V | 0.636 to 0.677 V | 0.620 to 0.711 V | schematic buffer |
| power | ≤ 10 mW (tt) | 4.10 mW | | extracted core, schematic bias and buffer |
| eye opening, whole circuit from power-up (typical) | ≥ 85 % | 97.9 % | | whole circuit |
| eye opening, whole circuit from power-up | ≥ 85 % | 97.9 % | 97.1 % (ff_cold) | whole circuit |
| phase margin of the FCG loop, every code | ≥ 45° | 80.6° | 79.9° (ff_hot) | extracted core |
| start-up, 10 ns and 100 µs ramps | ≤ 5 µs | 0.14 µs | 0.35 µs (ss_cold, 10 ns) | schematic bias |
| model bandwidth against the transistors | ≤ 10 % | not built | | model (pending) |
| model eye opening (stretch) | ≥ 60 % | not built | | model (pending) |

The project adds rows of its own, held the same way. The trim rows run at ff_cold, which
has the largest peaking step, and at ss_hot, which has the lowest bandwidth.

| Row | Limit | tt | Worst | Source |
|---|---|---|---|---|
| transimpedance at 10 MHz, lowest code, 3σ of 30 samples | ≥ 52 dBΩ | 57.9 dBΩ | 55.5 dBΩ (ff_cold) | extracted core |
| noise at code 7, 3σ of 30 samples | ≤ 1.0 µA | 0.616 µA | 0.699 µA (ff_hot) | extracted core |
| x − in, 3σ of 30 samples | ≥ 0.25 V | 0.584 V | 0.494 V (ff_hot) | extracted core |
| peaking after trim, 3σ of 30 samples | ≤ 1.5 dB | | 1.07 dB (ff_cold) | extracted core |
| bandwidth after trim, 3σ of 30 samples | ≥ 1.2 GHz | | 2.00 GHz (ss_hot) | extracted core |
| kept code, 3σ of 30 samples | 0.5 to 6.5 | | 1.65 to 5.42 (ss_hot) | extracted core |
| phase margin of the sink loop | ≥ 45° | 87.9° | 86.9° (ff_cold) | extracted core |
| phase margin of the buffer's level loop | ≥ 45° | 82.3° | 80.9° (ff_hot) | schematic buffer |
| reference current after the ramp over its steady-supply value | 0.98 to 1.02 | 1.000 | 1.000 | schematic bias |
| drift of out in the 400 ns before the PRBS record | ≤ 0.5 mV | 0.001 mV | 0.025 mV (ss_hot) | whole circuit |
| x − in of the core alone at code 4 (signoff/tia_core.toml) | ≥ 0.25 V | 0.686 V | 0.537 V (ff_hot) | extracted core |

Production trim keeps code 3 at every corner (overshoot target 10.5 %). At tt the DC levels
are in = 0.33 V, x − in = 0.61 V and o − in = 0.70 V. The plots below come from `make plots`
(doc/plots.py draws the first three from the tt runs of the trim and function benches on the
extracted core at commit 6262dcb, and layout/plot.py draws the layout).

![Transimpedance at every code, tt](doc/transimpedance_tt.png)
![Steps at every code, tt](doc/steps_tt.png)
![Eye at tt](doc/eye_tt.png)
![Layout of tia_core](doc/tia_core_layout.png)

Not yet built, and listed in signoff/pending: the real-number model and its planted fault,
the on-chip observation path for production test, and the datasheet. The wiring on in
misses the plan's budget and is listed there too.

### Crossings

`make crossings` runs the dc, startup, trim and slow-loop benches at the five crossings of
the specification's ranges that the locked corners leave out (ss at −40 °C with low R and C,
ff at 85 °C with high R and C, ff at 85 °C and 1.62 V, ss at −40 °C and 1.98 V, ff at −40 °C
and 1.62 V with high R and C), from crossings/habfcg_crossings.toml, outside CI. On the
extracted core at commit f2e2d4c every row was met at every crossing, and none came within
0.2 dB of a limit. The highest peaking after trim was 0.65 dB, at ss, −40 °C and 1.98 V.
doc/notes/crossings.md holds the table.

### CPU time

The CI run of commit 6262dcb took 35.5 CPU minutes (5.1 minutes on 8 cores). Of that, the
two configurations' checks took 265 s of wall time for the habfcg rows, 13 s for its fault,
and about 10 s for the drawn core. The mismatch runs (30 samples at five corners of the dc,
ac and noise benches, and at two corners of the lean trim bench) are most of it. One sample
of the lean trim bench took 15 CPU seconds on the extracted core (60 samples at ff_cold and
ss_hot, six at a time), against 21 CPU seconds for one tt run of the full trim bench.

## Use

| Command | What it does |
|---|---|
| `make check` | the test command that CI runs: unit tests, the layout, the open items, then `signoff run` on signoff/tia_core.toml and signoff/habfcg.toml |
| `make layout` | draws build/gds/tia_core.gds with layout/tia_core.py |
| `make sim` | the whole circuit at tt from power-up: production trim, then a PRBS7 eye; prints the kept code, the output level and the eye opening |
| `make crossings` | the crossing runs, written to doc/notes/crossings.md |
| `make plots` | the README's plots; needs matplotlib |

`bash .ci/run` installs what the checks use and runs `make check`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, installed with the machine image. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing stands in signoff/pending |
| ngspice 45 | every bench, with one thread a run |
| SKY130 PDK under `$PDK_ROOT` | device models, loaded by corner through signoff, and Magic's device generator |
| KLayout's Python module (`$PYTHON_EXE`) | layout/tia_core.py and layout/plot.py |
| Magic and netgen | the device generator that the layout script calls, and signoff's DRC, extraction and LVS |
| Python 3 with numpy and pytest | production trim, the project's measurements and their unit tests (installed by .ci/run in a virtual environment) |

## Blocks

| Block | File | Ports |
|---|---|---|
| habfcg | circuits/habfcg.spice | vdd vss in out trim2 trim1 trim0 |
| tia_core | circuits/tia_core.spice | vdd vss in o y yc sink sinkg trim2 trim1 trim0 icore |
| trim_array | circuits/trim_array.spice | hi lo trim2 trim1 trim0 vdd vss |
| buffer | circuits/buffer.spice | vdd vss in out ibuf level level_gate |
| bias | circuits/bias.spice | vdd vss icore ibuf |

Three loops are brought out as pairs of ports and joined at the top level, so that the loop
benches can place a probe in each with the loop closed: y and yc (the FCG loop), sink and
sinkg (the sink loop from x through its filter to M4), and level and level_gate (the buffer's
level loop).

## Layout

layout/tia_core.py draws the whole of tia_core with klayout.db. Each device is drawn once by
the kit's generator in Magic, cached under build/layout/, and copied into the cell, and the
script wires them with explicit paths. Matched groups sit in rows with their replicas in the
middle and dummies at the ends, M5 has its own deep n-well beside M1's drains, the trim units
are drawn alike side by side, and the long filter and bias resistors are straight segments
in series. The cell is 113.8 × 106.4 µm (12,108 µm² in the CI run of 6262dcb). signoff/tia_core.toml checks it with both DRC decks,
matches it against circuits/tia_core.spice, extracts its capacitance and holds one row on the
core alone.

Magic extracts M5's p-well to deep n-well junction at a third of the kit's pw2dn figure, so
the junction is added at o in circuits/habfcg.spice, outside the drawn cell, at 14.2 fF for
the drawn well of 24.58 µm² and 23.42 µm of edge. It is a capacitor scaled by the kit's
process factor for that junction, because the kit's element stalls transients (see the note
on the well junction's series resistance). The follower's well at out is added the same way
in the buffer. The wiring beyond the devices' own capacitance was measured once, outside CI,
by extracting the cell of commit b015f67 with and without its wires (see the note on the
wiring capacitance):

| Net | Wiring | Budget |
|---|---|---|
| o | 8.2 fF | 10 fF |
| yg | 2.9 fF | 15 fF |
| x | 9.6 fF | 10 fF |
| y | 5.7 fF | 10 fF |
| in | 18.2 fF | 15 fF (missed, listed in signoff/pending) |

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| fault_circuit | the start-up kick device's gate tied to its source | row startup_current |
| fault_layout | M5's deep n-well left out of the layout, so its p-well joins the substrate | LVS of signoff/tia_core.toml |

## Production trim

code = 4·trim2 + 2·trim1 + trim0, and code 4 is the untrimmed code. A high pin opens its
PMOS switch and adds its segment, so the gate resistance of M5 rises with the code. A fixed
segment (xrf, 2.1 µm of res_high_po_2p85) at M5's gate end sets where the range sits.

The trim runs at test conditions, that is the corner's process and passives at 1.8 V and
27 °C, because a part keeps the code it got on the tester. A photocurrent step from 0 to
20 µA (50 ps edge, 1 ps maximum step, fixed tolerances) is applied at codes 0, 1, 2 and up,
the overshoot (peak − final)/(final − initial) is read at out, and the last code whose
overshoot is at most the target is kept. The scan stops at the first code above the target.
trim_ok reads 0 when code 0 is already above the target (code 0 is kept), and when code 7 is
kept with its overshoot more than its own step (from code 6) under the target, since the
range has then run out. Every after-trim figure is taken at the corner's own supply and
temperature with the kept code. The rule lives in prodtest/trim.py and every after-trim bench
calls it unchanged. The lean trim bench of the mismatch rows (benches/trim_lean.py) keeps
one ngspice session open and steps only as far as the rule asks.

Under mismatch the trimmed parts spread evenly over the one code step below the peaking of a
part trimmed exactly to the target, so their mean plus 3σ is that peaking plus 0.37 of the
step's peaking. The target is set so that this stays at or below 1.2 dB at every corner. The
trim bench prints the highest such target (target_limit_pct) at each corner. On the extracted
core, at commit 6262dcb, it is 14.25 % at tt, 14.93 % at ss_cold, 15.88 % at ss_hot, 11.61 % at
ff_cold and 14.77 % at ff_hot. The target is 10.5 %, below the ff_cold limit, and xrf puts it
between the tt overshoots of codes 3 and 4 (8.70 % and 11.27 %), 0.7 of the way up, so that
the kept code of a 3σ part stays clear of both ends. The sink loop droops the step by about
1 % within the 5 ns window and the target includes it, so a tester must space its steps by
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
| benches/ | ngspice decks and the command benches (trim, trim_lean, function) |
| prodtest/ | production trim and the measurements (overshoot, bandwidth, peaking, eye) |
| layout/ | the layout script of tia_core and its plot |
| crossings/ | the crossing configuration and the script that writes its table |
| signoff/ | the configurations, the copy of the locked limits and the open items |
| tests/ | unit tests of the measurements, and faults/ with the planted faults |
| doc/ | the design review table, design notes and plots |
