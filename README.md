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
          vdd              vdd                      vtrim (filtered off vdd in bias)
           |                |  gate: R3 to vdd       |  gate: trim_array to vtrim (trim2..0)
           R2               M6 (lvt)                 M5 (lvt, own p-well), drain on vdd
           |                |                        |
 in --+-- M2 --- x --- M3 --- y == yc -- Cy -- yg     o -- Cb -- follower (lvt) -- out -- 150 fF
      |  (gate vcg)                          |        |          (gate from a replica, drain under a native cascode)
      |                                      +-- M1: gate yg, source in, drain o
      M4 sink (gate from x through an RC filter)
      |
     vss          bias: beta multiplier with start-up, sources icore (tia_core) and ibuf (buffer),
                  and the quiet rails vtrim (M5's gate string) and vpd (the photodiode's return)

          out -- switch (ten) -- pfet pre-driver -- lvt follower -- tout (test pad), test_buffer
```

Every DC level is set from ground rather than hung from vdd. The two AC couplings (Cy into
M1's gate, Cb into the follower) take one gate-source drop out of each stack, and replicas
fed with the bias block's reference currents set M1's gate and the follower's gate, so in
sits near 0.33 V and out near 0.65 V at every corner. The sink M4 takes its gate from x
through a 0.8 us RC filter. x then settles at the gate-source voltage of one sink finger,
which is also the finger of M3, and the ten sink fingers average their mismatch (x moves by
4.9 mV rms over the dc bench's 30 mismatch samples at tt). This slow loop crosses unity near
0.31 MHz at tt (0.23 to 0.42 MHz over the corners, loop_sink bench), below Cy's coupling
corner, so the transimpedance is flat from about 0.4 MHz up. These figures come from the CI
run of commit 43429dc.

The photodiode returns through its own pin vpd, which bias feeds from vdd through two RC
sections to vss (300 Ω and 1 pF, then 700 Ω and 3 pF, a 51 MHz corner), so that the supply
does not reach in through the photodiode's 200 fF. vpd sits about 25 mV below vdd. M5's
gate string hangs from vtrim, 56 kΩ and 4 pF off vdd. The string carries no DC current, so
the filter costs no headroom.

## Results

Every figure below was made by `bash .ci/run` on a clean clone of commit fd85515
(2026-12-22) with an empty HOME. `signoff run signoff/tia_core.toml` ended in SIGNOFF PASS,
`signoff run signoff/habfcg.toml` in SIGNOFF OPEN with 35 of 36 rows met and both faults
caught, and `signoff run signoff/habfcg_passives.toml` in SIGNOFF PASS. The one open row is
the project's supply-rejection row, which stands in signoff/pending (see "Supply" below).
Only SIGNOFF PASS is signed off, so habfcg is not signed off while that row is open. In
every bench tia_core is simulated from its extracted layout (capacitance only, with the part
of M5's well junction that Magic misses added at o), while bias, buffer and test_buffer are
simulated from their schematics. signoff's table calls such a run "on the schematic" because
three of the four blocks have no layout. The Source column says which block carries the
figure. Rows marked stretch gate nothing.

| Row | Limit | tt | Worst of five corners | Source |
|---|---|---|---|---|
| transimpedance at 10 MHz, every code | ≥ 52 dBΩ | 59.0 dBΩ | 56.8 dBΩ (ff_cold) | extracted core |
| bandwidth after trim | ≥ 1.2 GHz | 2.52 GHz | 1.91 GHz (ss_hot) | extracted core |
| bandwidth after trim (stretch) | ≥ 1.6 GHz | 2.52 GHz | 1.91 GHz (ss_hot) | extracted core |
| peaking after trim | ≤ 1.5 dB | 0.42 dB | 0.62 dB (ff_cold) | extracted core |
| peaking at the untrimmed code 4 (reported) | none | 0.70 dB | 0.97 dB (ff_cold) | extracted core |
| input-referred noise, 1 MHz to 1.2 GHz, after trim | ≤ 1.0 µA | 0.618 µA | 0.714 µA (ff_hot) | extracted core |
| output DC level, every code | 0.3 to 1.1 V | 0.655 V | 0.638 to 0.688 V | schematic buffer |
| output level, lowest and highest over codes, 3σ of 30 samples | 0.3 to 1.1 V | 0.634 to 0.677 V | 0.617 to 0.710 V | schematic buffer |
| power | ≤ 10 mW (tt) | 4.13 mW | | extracted core, schematic bias, buffer and test path |
| eye opening, whole circuit from power-up (typical) | ≥ 85 % | 97.4 % | | whole circuit |
| eye opening, whole circuit from power-up | ≥ 85 % | 97.4 % | 96.3 % (ff_cold) | whole circuit |
| phase margin of the FCG loop, every code | ≥ 45° | 81.9° | 81.9° (tt) | extracted core |
| start-up, 10 ns and 100 µs ramps | ≤ 5 µs | 0.73 µs | 0.98 µs (ss_hot, 10 ns) | schematic bias |
| model bandwidth against the transistors, every code | ≤ 10 % | 2.9 % | 4.9 % (ff_cold) | model |
| model eye opening (stretch) | ≥ 60 % | 72.3 % | 67.1 % (ff_hot) | model |
| gain from vdd to out, 100 kHz to 1.2 GHz, every code (project row, open) | ≤ −12 dB | −7.98 dB | −7.21 dB (ss_cold) | extracted core |

The project's own rows, the mismatch runs and the test path's rows are in the datasheet's
results table. Production trim keeps code 3 at every corner, through the test path as at
out. At tt the DC levels are in = 0.33 V, x − in = 0.61 V and o − in = 0.67 V. The start-up
row reads higher than in earlier runs because its bench used to misread the time (see the
note on the start-up bench's comparison). The plots below come from `make plots` on commit
a2a9305 (doc/plots.py draws the first four from the tt runs of the trim and function
benches and from the noise budget's runs, and layout/plot.py draws the layout).

![Transimpedance at every code, tt](doc/transimpedance_tt.png)
![Steps at every code, tt](doc/steps_tt.png)
![Eye at tt](doc/eye_tt.png)
![Input-referred noise density](doc/noise_density.png)
![Layout of tia_core](doc/tia_core_layout.png)

habfcg holds no logic (the trim code and ten are set at pins by the tester), so it has no logic testbench or flow.

### Supply

The supply bench (benches/supply.spice) puts AC on vdd with the photocurrent held at 10 µA
and sweeps from 10 kHz. At every code it prints the largest gain from vdd to out between
100 kHz and 1.2 GHz, the largest gain in four bands and the supply ripple that the noise row
allows in each band. The project row asks for −12 dB or less at every corner, and it is not
met. In the CI run of commit fd85515 the worst point lies between 100 and 190 kHz at every
corner, at −7.21 dB (ss_cold) to −8.57 dB (ff_hot). From 1 MHz up the gain is −11.8 dB at
tt and −10.4 dB at ff_hot. The datasheet gives every band and corner.

Below 1 MHz the core's own term (R2, R3 and M6, turned on with different phase by the sink
loop and Cy's corner) peaks at −3 to −4 dB near 0.3 to 0.4 MHz. M5's filtered string
cancels part of it, and vtrim's corner now sits at 0.7 MHz (56 kΩ, 4 pF), where it cancels
most. No filter on vtrim does better than about −7.6 dB at ss_cold. Five recorded attempts
(doc/notes/supply-paths.md) did not reach −12 dB single-ended, so the row stays in
signoff/pending with its best figure until the limiting amplifier's reference output is
built.

### Trim over process and passives

The locked corners pair slow transistors with high resistors and capacitors and fast ones
with low. The other two pairings moved the trim's centre by about two codes, because the
gate resistance that meets the target rises only as about the square root of the sheet
(see the note on the trim over the passives). The string's fixed part is therefore a PMOS
held on (xpf, 3.6 µm), whose resistance follows the transistors and not the sheet, and the
crossing sits near code 3.5 at every corner and at both pairings. signoff/habfcg_passives.toml
runs the lean mismatch trim (30 samples, the noisy tester) at ss, −40 °C and 1.62 V with low
R and C (ss_cold_low_rc) and at ff, 85 °C and 1.98 V with high R and C (ff_hot_high_rc),
with the trim at test conditions and the after-trim figures at the corner's own supply and
temperature. In the CI run of commit fd85515 the kept code stays within 1.15 to 4.99 at 3σ,
peaking at or under 0.96 dB and bandwidth at or over 2.11 GHz.

### Crossings

`make crossings` runs the dc, startup, trim, slow-loop and observation benches without
mismatch at the five crossings of the specification's ranges that the locked corners leave
out (ss at −40 °C with low R and C, ff at 85 °C with high R and C, ff at 85 °C and 1.62 V,
ss at −40 °C and 1.98 V, ff at −40 °C and 1.62 V with high R and C), from
crossings/habfcg_crossings.toml, outside CI. The table in doc/notes/crossings.md was made on
commit 3e99e47 with `make crossings JOBS=6`. Every row was met at every crossing, and none
came within 0.2 dB of a limit. The highest peaking after trim was 0.56 dB, at ss, −40 °C
and 1.98 V. Production trim kept code 3 at every crossing, and the code through the test
path equalled the code at out.

### CPU time

The CI run of commit fd85515 took 50.9 CPU minutes (49.2 user and 1.7 system) and 8.2
minutes on 8 cores. Each ngspice run uses one thread, so the span of file times in its run
folder gives its CPU time. Summed over that run:

| Bench | Runs | CPU minutes |
|---|---|---|
| dc | 155 | 8.4 |
| trim_lean, locked corners | 60 | 6.9 |
| ac | 155 | 6.0 |
| trim_lean, process and passives | 60 | 5.8 |
| model | 5, and 5 for its fault | 4.4 and 4.1 |
| function | 5 | 3.8 |
| trim_trials | 3 | 2.0 |
| noise | 150 | 1.9 |
| trim | 5 | 1.8 |
| observation | 3 | 1.3 |
| startup | 10, and 10 for its fault | 1.3 and 1.2 |
| the other seven benches | 27 | 1.3 |

The step transients of production trim dominate the trim, lean trim, trials, observation,
model and function benches. They run at a 4 ps maximum step, and the function and model
benches step only as far as the trim rule asks. The earlier CI run of commit 43429dc took
38.6 CPU minutes, before the passives' configuration was added.

## Use

| Command | What it does |
|---|---|
| `make check` | the test command that CI runs: unit tests, the layout, the open items, then `signoff run` on signoff/tia_core.toml, signoff/habfcg.toml and signoff/habfcg_passives.toml |
| `make layout` | draws build/gds/tia_core.gds with layout/tia_core.py |
| `make sim` | the whole circuit at tt from power-up: production trim, then a PRBS7 eye; prints the kept code, the output level and the eye opening; draws the core first when its GDS is missing |
| `make crossings` | the crossing runs, written to doc/notes/crossings.md |
| `make budgets` | the datasheet's gain and noise budgets, written to doc/budgets.md by doc/budgets.py |
| `make plots` | the README's and the datasheet's plots; needs matplotlib |

`bash .ci/run` installs what the checks use and runs `make check`.

`make sim` is the first command to try. On a fresh clone of commit ce9b90f with an empty
HOME it drew the core and ran the function bench in 50 s, keeping code 3 with a 97.4 % eye.
`make check` needs pytest and `make plots` matplotlib. `.ci/run` puts the first in a virtual
environment under build/venv, and `build/venv/bin/pip install matplotlib` adds the second
there (run it as `make plots PYTHON=build/venv/bin/python`).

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
115.9 × 105.4 µm (12,211 µm², layout of commit fd85515). signoff/tia_core.toml checks it with
both DRC decks, matches it against circuits/tia_core.spice, extracts its capacitance and
holds one row on the core alone.

The kit's MOS models carry no gate resistance and the extraction is capacitance only, so a
wide gate contacted at one end hides resistance that no run sees. M5 is therefore five
1.4 µm fingers and M6 four 1 µm fingers, each gate strapped at both ends (M5 through two
licons at each end). By the note on the hidden gate resistance, M5 hides 11.6 Ω at tt and
16.3 Ω at high resistors in series with the trim string, under a tenth of a code step, and
M6 32 to 43 Ω beside R3's 1 kΩ.

Magic extracts M5's p-well to deep n-well junction at about a third of the kit's pw2dn
figure (3.57 fF of 12.65 fF at tt for the drawn 23.18 µm² and 19.96 µm of edge), so
circuits/habfcg.spice adds only the difference at o, outside the drawn cell. It is a
capacitor scaled by the kit's process factor for that junction, because the kit's element
stalls transients (see the notes on the well junction). The follower's well at out is not
drawn yet and is added whole in the buffer. The wiring beyond the devices' own capacitance
was measured outside CI, by extracting the layout with and without its wires (see the note
on the wiring capacitance). o was measured again on the redrawn M5 (see the note on the well
junction counted twice). The other nets were measured on commit d75aa09, before M5 and M6
were redrawn, and not since:

| Net | Wiring | Budget | Layout |
|---|---|---|---|
| o | 7.3 fF | 10 fF | redrawn M5 |
| yg | 3.2 fF | 15 fF | d75aa09 |
| x | 7.6 fF | 10 fF | d75aa09 |
| y | 5.3 fF | 10 fF | d75aa09 |
| in | 10.5 fF | 15 fF | d75aa09 |

The top level will add up to 10 fF of wiring at o once the whole IP is drawn. Until then
that wire stands at o in circuits/habfcg.spice as a marked 10 fF estimate, and the trim is
centred with it in place.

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
part at M5's gate end sets where the range sits. It is a PMOS held on (xpf, 3.6 µm wide,
about 0.94 kΩ at tt), not poly, so that its share of the gate resistance follows the
transistors and not the sheet and the crossing holds over the passives' corners.

The trim runs at test conditions, that is the corner's process and passives at 1.8 V and
27 °C, because a part keeps the code it got on the tester. A photocurrent step from 0 to
20 µA is applied at codes 0, 1, 2 and up, the overshoot (peak − final)/(final − initial)
is read at the tester through the test path, and the last code whose overshoot is at most
the target is kept. The scan stops at the first code above the target. trim_ok reads 0 when
code 0 is already above the target (code 0 is kept), and when code 7 is kept with its
overshoot more than its own step (from code 6) under the target, since the range has then
run out. Every after-trim figure is taken at out in mission mode (ten low), at the corner's
own supply and temperature, with the kept code. The rule lives in prodtest/trim.py and every
after-trim bench calls it unchanged. The lean trim bench of the mismatch rows
(benches/trim_lean.py) keeps one ngspice session open and steps only as far as the rule
asks.

The tester is part of the procedure. Its constants (targets, step and edge, averages, tester
noise and bandwidth) are set once, in prodtest/trim.py, and the datasheet's production-trim
section lists them with the wait and the test time a part. The edge is given from 20 to
80 %, as testers quote it (50 ± 15 ps), and the benches drive the linear ramp it implies
(83 ± 25 ps). Each code's reading averages 1024 steps, 0.16 s a part (see the note on the
number of averages). The rule at out (TARGET, 8.1 %) is the reference that the path's
target (PATH_TARGET, 8.01 %) is taken from, and the model's trim uses it. The peak is read from a quartic fitted to the averaged record over
80 ps either side of its highest point, which noise does not bias (prodtest/measure.py), and
a record whose time span is not that of a step (times in nanoseconds read as seconds) is
refused with its own error. In the trim bench of the CI run of commit fd85515 the circuit's
own noise at the tester is 0.21 to 0.22 mV rms, and after averaging the reading of a code
has a standard deviation of 0.25 to 0.30 point, where a code moves the reading by about
2 points.

The path target is the path's reading, at tt with a 1.0 pF tester, of a part whose
overshoot at out is exactly 8.1 % (path_target_pct of the trim bench, 7.96 to 8.01 % over
the corners). In the CI run of commit fd85515 the kept code reads at most 6.91 % through
the path and the next code at least 8.53 % at tt, ss_cold and ff_cold with testers of 0.7
to 1.3 pF, so the code through the path equals the code at out with every tester. At tt
code 3 reads 6.89 % at out and code 4 9.20 %.

Under mismatch the trimmed parts spread evenly over the one code step below the peaking of a
part trimmed exactly to the target, so their mean plus 3σ is that peaking plus 0.37 of the
step's peaking. With three standard deviations of the reading's noise on top, that must stay
at or below 1.2 dB at every corner. The trim bench prints the sum (peaking_budget_db) and the
highest target that keeps it (target_limit_noisy_pct). In the CI run of commit fd85515 the
sum is 0.78 dB at tt, 0.79 and 0.59 dB at ss_cold and ss_hot, and 1.13 and 0.75 dB at
ff_cold and ff_hot, and the highest target is 8.5 % at ff_cold and 11.4 % or more
elsewhere. The lean trim bench trims each of 30 mismatch samples at ss_hot and ff_cold, and
at the two pairings of process and passives, through the tester's noise at an edge drawn
within its tolerance. At 3σ the kept code stays within 0.89 to 4.99, the peaking under
0.99 dB and the bandwidth above 1.72 GHz. The lowest bound, 0.89 at ss_hot, is 0.39 code
from the row's limit. The trials bench runs the procedure 1000 times at each end of the
edge's tolerance and at its middle, at tt, ss_cold and ff_cold. No trial keeps a code two
or more from the noiseless procedure's, and at most 13.8 % keep a neighbour (ff_cold, the
slowest edge, where code 4 reads 0.61 point above the path's target). The sink loop droops
the step by about 1 % within the 5 ns window and the target includes it.

## Test path

test_buffer carries out to the pad tout while ten is high. An nmos switch (8 µm) connects out
to a 30 µm pfet follower with a 570 Ω load, which lifts the level by its gate-source voltage,
and a 150 µm lvt follower with a 570 Ω sink drives the pad. Every current runs through a
switch on ten, so in mission mode the path draws only leakage (5 nA at ff_hot), hangs 4.1
to 4.8 fF on out and leaves out's level where it was (CI run of commit fd85515, as the rest
of this paragraph). In test mode the IP draws 7.44 mW at
tt, the path reads the step at about a quarter of its size at the tester's 50 Ω, and out's
own overshoot moves by at most 0.15 point at test conditions.

A tester's DC block charges to tout's mission-mode level (about 1.7 V) while ten is low,
and only the path's sink pulls it down once ten rises. The first step must therefore wait
400 µs after ten rises for a 100 nF block, and ten times as long for 1 µF (row
test_entry_wait).

## Model

model/habfcg_model.sv is a real-number SystemVerilog model (Icarus Verilog) of the front end
with its bench photodiode, both bond wires and vpd's return filter. It integrates the
photodiode, bond wires and input node with Yin(s) = gm2(s) + s·Cin + (gm1 + s·Cgs1)(1 + A(s)),
where A(s) carries the x and y poles and M1's gate coupling, then M5's stage with the
corrected impedance (1 + sRCgs5)/(gm5 + s(Cgs5 + CL) + s²RCgs5CL) and its gate resistance
per code, the buffer as a pole and a zero with its input coupling, and the output level.
The two couplings matter to the trim, because the tester reads the overshoot against the
last nanosecond of a 5 ns record, over which each lets out sag by about half a percent (see
the note on the model's step overshoot). Input-referred noise comes from seeded random numbers shaped like
the transistors' .noise density (white plus a part rising with f²) over the model's whole
bandwidth. The model bench (benches/model.py) runs block benches on the transistors at the
corner, with the loop opened at y and yc, fits the parameters (model/fit.py), runs the model
and compares its noiseless bandwidth with the transistors' at all eight codes. Its own
production trim reads the model's steps through prodtest's tester with the same averages and
the model's own noise, with the rule of prodtest/trim.py and the target at out. The model
has no test path, so the tester's own noise is left out there. model/habfcg_model_tb.sv
checks the model against a known pole, a known zero and pole pair and the DC level at every
code, and fails on any unknown or NaN output.

## Bench photodiode

benches/photodiode.spice holds the bench's photodiode: a current source with 200 fF,
10 µS and 20 Ω, returned to vpd, behind a 1 nH bond wire with a Q of 30 at 1.2 GHz
(0.251 Ω) and a 60 fF pad. Its photocurrent is a drive voltage in microamperes (10 µA DC by
default, replaced by a step or a PRBS). Note that the 10 µS shunt also carries about 15 µA
of DC into in, since in sits about 1.4 V below vpd. The photodiode returns to vpd through
vpd's own 1 nH bond wire and 60 fF pad in every bench, as on every assembled part, and the
trim is centred with it in place. The same file holds the limiting amplifier's 150 fF input and the tester's input at
tout: a probe and pad of 1.0 pF (0.7 to 1.3 pF in the observation bench), AC-coupled through
100 nF into 50 Ω. Every bench drives ten through 1 kΩ, low unless the bench is in test mode,
like the trim pins.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| benches/ | ngspice decks and the command benches (trim, trim_lean, function, observation, model) |
| prodtest/ | production trim and the measurements (overshoot, bandwidth, peaking, eye) |
| model/ | the real-number model, its runs and testbench, and its parameter fit |
| layout/ | the layout script of tia_core and its plot |
| crossings/ | the crossing configuration, the corners of the two pairings of process and passives (shared with signoff/habfcg_passives.toml) and the script that writes the crossing table |
| signoff/ | the configurations, the copy of the locked limits and the open items |
| tests/ | unit tests of the measurements, and faults/ with the planted faults |
| doc/ | the datasheet, the design review table, the budgets and their script, design notes and plots |
