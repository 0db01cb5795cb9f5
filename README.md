# habfcg

habfcg is the transimpedance front end of the optical receiver in a 1.25 Gb/s link chip, in
SKY130 at 1.8 V. It turns the current of a 200 fF photodiode, bonded through 1 nH onto a
60 fF pad, into a voltage for the limiting amplifier's 150 fF input. The core is a
feedforward common-gate (FCG) TIA after "Feedforward common-gate transimpedance amplifier
circuit based on a CMOS active inductor in parallel" (Infrared and Laser Engineering, 2022,
Sections 1 and 2). Both of its common-source stages are loaded by an lvt NMOS active
inductor, and the gate resistor of the output inductor is a 3-bit res_high_po trim array
whose code is set at pins by a production-test procedure that reads the step overshoot
through an on-chip test path to the pad tout. doc/datasheet.md is the datasheet.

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

          out -- switch (ten) -- pfet pre-driver -- lvt follower -- tout (test pad), test_buffer
```

Every DC level is set from ground rather than hung from vdd. The two AC couplings (Cy into
M1's gate, Cb into the follower) take one gate-source drop out of each stack, and replicas
fed with the bias block's reference currents set M1's gate and the follower's gate, so in
sits near 0.33 V and out near 0.65 V at every corner. The sink M4 takes its gate from x
through a 0.8 us RC filter. x then settles at the gate-source voltage of one sink finger,
which is also the finger of M3, and the ten sink fingers average their mismatch (x moves by
4.5 mV rms over the dc bench's 30 mismatch samples at tt). This slow loop crosses unity near
0.31 MHz at tt (0.24 to 0.42 MHz over the corners, loop_sink bench), below Cy's coupling
corner, so the transimpedance is flat from about 0.4 MHz up. These figures come from the CI
run of commit 8148de3.

## Results

Every figure below was made by `bash .ci/run` on a clean clone of commit c5e57f7
(2026-12-22), in which `signoff run signoff/tia_core.toml` and `signoff run
signoff/habfcg.toml` both ended in SIGNOFF PASS. Only SIGNOFF PASS is signed off, so every
row below stands signed off. In every bench tia_core is simulated from its extracted layout
(capacitance only, with M5's well junction added at o), while bias, buffer and test_buffer
are simulated from their schematics. signoff's table calls such a run "on the schematic"
because three of the four blocks have no layout. The Source column says which block
carries the figure. Rows marked stretch gate nothing.

| Row | Limit | tt | Worst of five corners | Source |
|---|---|---|---|---|
| transimpedance at 10 MHz, every code | ≥ 52 dBΩ | 58.6 dBΩ | 56.4 dBΩ (ff_cold) | extracted core |
| bandwidth after trim | ≥ 1.2 GHz | 2.82 GHz | 2.09 GHz (ss_hot) | extracted core |
| bandwidth after trim (stretch) | ≥ 1.6 GHz | 2.82 GHz | 2.09 GHz (ss_hot) | extracted core |
| peaking after trim | ≤ 1.5 dB | 0.42 dB | 0.69 dB (ff_cold) | extracted core |
| peaking at the untrimmed code 4 (reported) | none | 0.66 dB | 1.03 dB (ff_cold) | extracted core |
| input-referred noise, 1 MHz to 1.2 GHz, after trim | ≤ 1.0 µA | 0.592 µA | 0.678 µA (ff_hot) | extracted core |
| output DC level, every code | 0.3 to 1.1 V | 0.656 V | 0.639 to 0.688 V | schematic buffer |
| output level, lowest and highest over codes, 3σ of 30 samples | 0.3 to 1.1 V | 0.636 to 0.677 V | 0.620 to 0.711 V | schematic buffer |
| power | ≤ 10 mW (tt) | 4.10 mW | | extracted core, schematic bias, buffer and test path |
| eye opening, whole circuit from power-up (typical) | ≥ 85 % | 97.9 % | | whole circuit |
| eye opening, whole circuit from power-up | ≥ 85 % | 97.9 % | 97.1 % (ff_cold) | whole circuit |
| phase margin of the FCG loop, every code | ≥ 45° | 80.6° | 79.9° (ff_hot) | extracted core |
| start-up, 10 ns and 100 µs ramps | ≤ 5 µs | 0.14 µs | 0.35 µs (ss_cold, 10 ns) | schematic bias |
| model bandwidth against the transistors, every code | ≤ 10 % | 4.9 % | 5.9 % (ss_hot) | model |
| model eye opening (stretch) | ≥ 60 % | 74.5 % | 68.8 % (ff_hot) | model |

The project's own rows, the mismatch runs and the test path's rows are in the datasheet's
results table. Production trim keeps code 3 at every corner, through the test path as at out.
At tt the DC levels are in = 0.33 V, x − in = 0.61 V and o − in = 0.69 V. The plots below
come from `make plots` (doc/plots.py draws the first four from the tt runs of the trim and
function benches and from the noise budget's runs, on commit c5e57f7, and layout/plot.py
draws the layout).

![Transimpedance at every code, tt](doc/transimpedance_tt.png)
![Steps at every code, tt](doc/steps_tt.png)
![Eye at tt](doc/eye_tt.png)
![Input-referred noise density](doc/noise_density.png)
![Layout of tia_core](doc/tia_core_layout.png)

habfcg holds no logic (the trim code and ten are set at pins by the tester), so it has no logic testbench or flow.

### Crossings

`make crossings` runs the dc, startup, trim, slow-loop and observation benches at the five
crossings of the specification's ranges that the locked corners leave out (ss at −40 °C with
low R and C, ff at 85 °C with high R and C, ff at 85 °C and 1.62 V, ss at −40 °C and 1.98 V,
ff at −40 °C and 1.62 V with high R and C), from crossings/habfcg_crossings.toml, outside CI.
On commit c5e57f7 every row was met at every crossing, and none came within 0.2 dB of a
limit. The highest peaking after trim was 0.63 dB, at ss, −40 °C and 1.98 V, and the code
through the test path equalled the code at out at every crossing. doc/notes/crossings.md
holds the table.

### CPU time

Three CI runs of the same circuits and benches on clean clones (the commits between them
change comments, docs, plots and one refactor of the trim helpers; the last two runs printed
the same figures) took 57.1 CPU minutes (commit c5e57f7), 61.3 (2b44b7e) and 65.2 (46d5ce0;
63.7 user and 1.5 system), and 9.7, 10.6 and 11.1 minutes on 8 cores. The specification's
aim of 30 minutes is met; the plan's budget of 60 CPU minutes was met in the first run only.
No cause of the spread was isolated. A bench runs slower on a fully loaded machine: the
model bench took 75 CPU seconds at tt run alone on commit 2b44b7e, and about 84 s a corner
in 46d5ce0's CI run. Each run uses one thread, so the times of its run folder give its CPU
time; summed over 46d5ce0's run, the lean trim bench took 18 minutes (60 mismatch runs of
about 18 s), the dc bench 7.5 (155 runs), the model bench 7.0 and again 6.9 for its fault,
the trim bench 5.9, the function bench 5.2, the ac bench 5.2 (155 runs), the observation
bench 3.7, the noise bench 1.6 and the rest under 2. Of the model bench's 75 s at tt, 23 s
are the eight step transients on the transistors that give the code it is compared with, 22
s the block runs that give its parameters, 17 s its 64 averaged noisy steps at eight codes
and 11 s its eye.

## Use

| Command | What it does |
|---|---|
| `make check` | the test command that CI runs: unit tests, the layout, the open items, then `signoff run` on signoff/tia_core.toml and signoff/habfcg.toml |
| `make layout` | draws build/gds/tia_core.gds with layout/tia_core.py |
| `make sim` | the whole circuit at tt from power-up: production trim, then a PRBS7 eye; prints the kept code, the output level and the eye opening |
| `make crossings` | the crossing runs, written to doc/notes/crossings.md |
| `make budgets` | the datasheet's gain and noise budgets, written to doc/budgets.md by doc/budgets.py |
| `make plots` | the README's and the datasheet's plots; needs matplotlib |

`bash .ci/run` installs what the checks use and runs `make check`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, installed with the machine image. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing stands in signoff/pending |
| ngspice 45 | every bench, with one thread a run |
| SKY130 PDK under `$PDK_ROOT` | device models, loaded by corner through signoff, and Magic's device generator |
| KLayout's Python module (`$PYTHON_EXE`) | layout/tia_core.py and layout/plot.py |
| Magic and netgen | the device generator that the layout script calls, and signoff's DRC, extraction and LVS |
| Icarus Verilog 13 (iverilog, vvp) | the real-number model and its self-checking testbench |
| Python 3 with numpy and pytest | production trim, the project's measurements and their unit tests (installed by .ci/run in a virtual environment) |

## Blocks

| Block | File | Ports |
|---|---|---|
| habfcg | circuits/habfcg.spice | vdd vss in out trim2 trim1 trim0 ten tout vpd |
| tia_core | circuits/tia_core.spice | vdd vss in o y yc sink sinkg trim2 trim1 trim0 icore vtrim |
| trim_array | circuits/trim_array.spice | hi lo trim2 trim1 trim0 vdd vss |
| buffer | circuits/buffer.spice | vdd vss in out ibuf level level_gate |
| bias | circuits/bias.spice | vdd vss icore ibuf vtrim vpd |
| test_buffer | circuits/test_buffer.spice | vdd vss in out ten |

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
in series, and in runs on a track across each of the three device rows. The cell is
113.8 × 105.4 µm (11,994 µm², layout of commit d75aa09). signoff/tia_core.toml checks it with
both DRC decks, matches it against circuits/tia_core.spice, extracts its capacitance and
holds one row on the core alone.

Magic extracts M5's p-well to deep n-well junction at a third of the kit's pw2dn figure, so
the junction is added at o in circuits/habfcg.spice, outside the drawn cell, at 14.2 fF for
the drawn well of 24.58 µm² and 23.42 µm of edge. It is a capacitor scaled by the kit's
process factor for that junction, because the kit's element stalls transients (see the note
on the well junction's series resistance). The follower's well at out is added the same way
in the buffer. The wiring beyond the devices' own capacitance was measured once, outside CI,
by extracting the layout of commit d75aa09 with and without its wires (see the note on the
wiring capacitance):

| Net | Wiring | Budget |
|---|---|---|
| o | 7.3 fF | 10 fF |
| yg | 3.2 fF | 15 fF |
| x | 7.6 fF | 10 fF |
| y | 5.3 fF | 10 fF |
| in | 10.5 fF | 15 fF |

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| fault_circuit | the start-up kick device's gate tied to its source | row startup_current |
| fault_layout | M5's deep n-well left out of the layout, so its p-well joins the substrate | LVS of signoff/tia_core.toml |
| fault_circuit_model | the buffer's coupling capacitor drawn 2.2 µm square instead of 22 µm (about 10 fF for 1 pF), so the follower's gate takes a fraction of o | row model_transimpedance: the model's fitted buffer gain falls and its transimpedance with it |

## Production trim

code = 4·trim2 + 2·trim1 + trim0, and code 4 is the untrimmed code. A high pin opens its
PMOS switch and adds its segment, so the gate resistance of M5 rises with the code. A fixed
segment (xrf, 2.1 µm of res_high_po_2p85) at M5's gate end sets where the range sits.

The trim runs at test conditions, that is the corner's process and passives at 1.8 V and
27 °C, because a part keeps the code it got on the tester. A photocurrent step from 0 to
20 µA (50 ps edge, 1 ps maximum step, fixed tolerances) is applied at codes 0, 1, 2 and up,
the overshoot (peak − final)/(final − initial) is read at the tester through the test path,
and the last code whose overshoot is at most the target is kept. The scan stops at the first
code above the target. trim_ok reads 0 when code 0 is already above the target (code 0 is
kept), and when code 7 is kept with its overshoot more than its own step (from code 6) under
the target, since the range has then run out. Every after-trim figure is taken at out in
mission mode (ten low), at the corner's own supply and temperature, with the kept code. The
rule lives in prodtest/trim.py and every after-trim bench calls it unchanged. The lean trim
bench of the mismatch rows (benches/trim_lean.py) keeps one ngspice session open and steps
only as far as the rule asks.

The rule has two targets. The one at out (9.2 %) is the reference that the path must agree
with, and the model's trim uses it. The one through the path (8.65 %) is the path's reading,
at tt with a 1.0 pF tester, of a part whose overshoot at out is exactly 9.2 %. Between codes
3 and 4 the path reads 7.23 to 8.27 % and 9.09 to 10.50 % over tt, ss, ff and both
crossings of passives against transistors, with testers of 0.7 to 1.3 pF (observation bench
on the circuit of commit 9ef4418), so 8.65 % leaves at least 0.38 of a point either way. At out it lies 0.85 of a point above code 3 at tt and
1.7 below code 4. The observation bench checks at tt, ss and ff that the code through the
path equals the code at out with each tester.

Under mismatch the trimmed parts spread evenly over the one code step below the peaking of a
part trimmed exactly to the target, so their mean plus 3σ is that peaking plus 0.37 of the
step's peaking. The target must keep this at or below 1.2 dB at every corner, and the trim
bench prints the highest target that does (target_limit_pct). In the CI run of c5e57f7 it is
14.0 % at tt, 14.7 % at ss_cold, 15.5 % at ss_hot, 11.4 % at ff_cold and 14.5 % at ff_hot,
all above 9.2 %. At 3σ of 30 samples the kept code stays within 0.92 to 5.68 and the peaking
after trim under 0.85 dB. The sink loop droops the step by about 1 % within the 5 ns window
and the target includes it, so a tester must space its steps by 20 µs or more so that each
starts settled.

## Test path

test_buffer carries out to the pad tout while ten is high. An nmos switch (8 µm) connects out
to a 30 µm pfet follower with a 570 Ω load, which lifts the level by its gate-source voltage,
and a 150 µm lvt follower with a 570 Ω sink drives the pad. Every current runs through a
switch on ten, so in mission mode the path draws only leakage (5 nA at ff_hot), hangs 4.1
to 4.8 fF on out and leaves out's level where it was. In test mode it draws 3.3 mW at tt
(7.4 mW for the IP), reads the step at about a quarter of its size at the tester's 50 Ω,
and lowers out's own overshoot by at most 0.10 of a point at the corners.

A tester's DC block charges to tout's mission-mode level (about 1.7 V) while ten is low,
and only the path's sink pulls it down once ten rises. The first step must therefore wait
400 µs after ten rises for a 100 nF block, and ten times as long for 1 µF (row
test_entry_wait).

## Model

model/habfcg_model.sv is a real-number SystemVerilog model (Icarus Verilog) of the front end
with its bench photodiode. It integrates the photodiode, bond wire and input node with
Yin(s) = gm2(s) + s·Cin + (gm1 + s·Cgs1)(1 + A(s)), where A(s) carries the x and y poles,
then M5's stage with the corrected impedance (1 + sRCgs5)/(gm5 + s(Cgs5 + CL) + s²RCgs5CL)
and its gate resistance per code, the buffer pole and the output level. Input-referred noise
comes from seeded random numbers shaped like the transistors' .noise density (white plus a
part rising with f²) over the model's whole bandwidth. The model bench (benches/model.py)
runs block benches on the transistors at the corner, with the loop opened at y and yc,
fits the parameters (model/fit.py), runs the model and compares its noiseless bandwidth with
the transistors' at all eight codes. Its own production trim reads 64 averaged noisy steps
with the rule of prodtest/trim.py and the target at out. model/habfcg_model_tb.sv checks the
model against a known pole, a known zero and pole pair and the DC level at every code, and
fails on any unknown or NaN output.

## Bench photodiode

benches/photodiode.spice holds the bench's photodiode: a current source with 200 fF,
10 µS and 20 Ω, returned to vdd, behind a 1 nH bond wire with a Q of 30 at 1.2 GHz
(0.251 Ω) and a 60 fF pad. Its photocurrent is a drive voltage in microamperes (10 µA DC by
default, replaced by a step or a PRBS). Note that the 10 µS shunt also carries about 15 µA
of DC into in, since in sits about 1.5 V below vdd. The same file holds the limiting
amplifier's 150 fF input and the tester's input at tout: a probe and pad of 1.0 pF (0.7 to
1.3 pF in the observation bench), AC-coupled through 100 nF into 50 Ω. Every bench drives
ten through 1 kΩ, low unless the bench is in test mode, like the trim pins.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| benches/ | ngspice decks and the command benches (trim, trim_lean, function, observation, model) |
| prodtest/ | production trim and the measurements (overshoot, bandwidth, peaking, eye) |
| model/ | the real-number model, its runs and testbench, and its parameter fit |
| layout/ | the layout script of tia_core and its plot |
| crossings/ | the crossing configuration and the script that writes its table |
| signoff/ | the configurations, the copy of the locked limits and the open items |
| tests/ | unit tests of the measurements, and faults/ with the planted faults |
| doc/ | the datasheet, the design review table, the budgets and their script, design notes and plots |
