"""Production trim of the output inductor's gate resistor from the step overshoot."""

from dataclasses import dataclass

import numpy as np

from . import measure, spice

# Overshoot targets, as fractions. Production trim reads the step through the test path
# against PATH_TARGET. The rule at out in mission mode, against TARGET, is the reference
# that the path must agree with, and the model's trim uses it too. PATH_TARGET is the path's
# reading, at tt and a 1.0 pF tester, of a part whose overshoot at out is exactly TARGET,
# taken between codes 3 and 4 (path_target_pct of the trim bench).
# TARGET is held under the lowest target that the peaking budget allows with the tester's
# noise, 8.5 % at ff_cold with 1024 averages (target_limit_noisy_pct). The string's fixed
# part (xpf, a PMOS held on) then sets where the codes fall, and its width puts the
# crossing near code 3.5 at every corner and at the crossings of process and passives, so
# that the nearest codes read well clear of the target. Trim bench on the extracted core
# with xpf 3.6 um wide, CI run of commit fd85515.
TARGET = 0.081
PATH_TARGET = 0.0801

# Test conditions: a part keeps the code it got on the tester.
TEST_VDD = 1.8
TEST_TEMP = 27

STEP_TIME = 0.5e-9
STEP_STOP = 5e-9
# 4 ps reads at most 0.011 point above 1 ps at codes 3 and 4 (tt, ss_hot and ff_cold, at
# out and through the path), a two-hundredth of a code step, in 30 % of the time
MAX_STEP = 4e-12
SETTLE_WINDOW = 1e-9
STEP_OPTIONS = ".options reltol=1e-4 abstol=1e-12 vntol=1e-7"
STEP_LOW_UA = 0
STEP_HIGH_UA = 20

CODES = range(8)

# Tester and stimulus, as the datasheet quotes them. Testers quote the edge from 20 to 80 %
# (RISE_TIME), and the decks drive the linear ramp that gives it, 0 to 100 % in RISE_TIME
# / 0.6. STEP_EDGE and its tolerance are that ramp, and every deck and bench takes them.
# The tester's noise (V rms) is referred to its 50 ohm input and is white up to its
# bandwidth, where its front end is taken as flat. The circuit's own noise at the tester
# is counted up to the same bandwidth.
RISE_TIME = 50e-12
RISE_TIME_TOLERANCE = 15e-12
RAMP_SHARE_20_80 = 0.6
STEP_EDGE = RISE_TIME / RAMP_SHARE_20_80
STEP_EDGE_TOLERANCE = RISE_TIME_TOLERANCE / RAMP_SHARE_20_80
TESTER_NOISE = 0.3e-3
TESTER_BANDWIDTH = 8e9

# Steps averaged at each code, the fewest power of two that keeps the peaking budget at
# ff_cold with room for the spread estimate's own scatter (1.13 dB at 1024, 1.19 dB at 512)
# and the code distance at every edge. Eight codes at STEP_SPACING take 0.16 s a part.
AVERAGES = 1024

# steps at 20 us or more apart, so each starts settled
STEP_SPACING = 20e-6

# The tester's DC block charges to tout's idle level (about 1.7 V) while ten is low, and
# only the path's sink pulls it down once ten rises. The first step therefore waits
# ENTRY_WAIT for a block of ENTRY_BLOCK, and longer in proportion for a larger block.
ENTRY_WAIT = 400e-6
ENTRY_BLOCK = 100e-9

# The noise density at the tester is taken at this code, with the drive at the step's top
NOISE_CODE = 4

# Parts trimmed under mismatch spread evenly over the one code step below the peaking of
# a part trimmed exactly to the target, so their mean plus 3 sigma lies this share of
# the step's peaking above it: 3/sqrt(12) - 1/2.
RESIDUAL_SHARE = 3 / 12 ** 0.5 - 0.5
PEAKING_BUDGET_DB = 1.2


def pick(overshoots, target=TARGET):
    """(code, ok): scan codes upward, keep the last within target, stop at the first above.

    overshoots maps code to overshoot, or is a function of the code, so that a tester
    measures only the codes it needs. Code 0 above target gives (0, False), and so does
    code 7 kept more than one code step under the target, where the range ran out.
    """
    lookup = overshoots if callable(overshoots) else overshoots.get
    measured = {}
    kept = None
    for code in CODES:
        value = lookup(code)
        if value is None or not np.isfinite(value):
            raise measure.MeasurementError(f"trim: no overshoot at code {code}")
        measured[code] = value
        if value > target:
            break
        kept = code
    if kept is None:
        return 0, False
    top = CODES[-1]
    if kept == top:
        # The step is the last one, from code 6 to 7: the steps grow with the code, since
        # the loop's own overshoot flattens the low codes, so a mean over all codes would
        # understate it. A flat or falling top step counts as a step of zero.
        step = max(0.0, measured[top] - measured[top - 1])
        if target - measured[top] > step:
            return top, False
    return kept, True


def bits(code):
    if code not in CODES:
        raise measure.MeasurementError(f"trim: code {code} is not 0 to 7")
    return (code >> 2) & 1, (code >> 1) & 1, code & 1


@dataclass(frozen=True)
class Reading:
    """Where a step is read: the test enable, the node, the target and a file label."""

    ten: int
    node: str
    target: float
    label: str


# mission mode at out, and the tester's 50 ohm through the test path
AT_OUT = Reading(0, "v(out)", TARGET, "out")
THROUGH_PATH = Reading(1, "v(xtester.term)", PATH_TARGET, "path")


def step_drive():
    """The step source with its edge in the parameter edge.

    A transient starts from the ramp's value at time 0, while .noise takes its operating
    point at the dc value, the step's top.
    """
    return [f".param edge={STEP_EDGE:g}",
            f"vdrive drive 0 dc {STEP_HIGH_UA} ac 1 pwl(0 {STEP_LOW_UA} {STEP_TIME:g} {STEP_LOW_UA} "
            f"{{{STEP_TIME:g}+edge}} {STEP_HIGH_UA})"]


def step_file(folder, code, reading):
    return folder / f"step{code}_{reading.label}.txt"


def code_commands(code):
    """Control lines that set the trim pins' parameters to a code and reload the circuit."""
    b2, b1, b0 = bits(code)
    return [f"alterparam b2={b2}", f"alterparam b1={b1}", f"alterparam b0={b0}", "reset"]


def step_commands(code, folder, reading=THROUGH_PATH, edge=None):
    """Control lines of one step transient at a code, written to its step file.

    reset forgets every save, so the read node is saved after it. Storing only that node
    keeps the transient from writing every node of the netlist at every time point.
    """
    return [
        f"alterparam ten={reading.ten}",
        *([] if edge is None else [f"alterparam edge={edge:.6g}"]),
        *code_commands(code),
        f"save {reading.node}",
        f"tran {MAX_STEP} {STEP_STOP} 0 {MAX_STEP}",
        f"wrdata {step_file(folder, code, reading)} {reading.node}",
    ]


def noise_file(folder):
    return folder / "noise_tester.txt"


def noise_commands(folder):
    """Control lines of the output noise density at the tester's 50 ohm, at test conditions."""
    return [
        f"alterparam ten={THROUGH_PATH.ten}",
        *code_commands(NOISE_CODE),
        f"noise {THROUGH_PATH.node} vdrive dec 20 1meg {TESTER_BANDWIDTH:g}",
        "setplot previous",
        f"wrdata {noise_file(folder)} onoise_spectrum",
    ]


def read_noise(folder):
    """Frequency and output noise density (V/sqrt(Hz)) that noise_commands wrote."""
    frequency, density = spice.read_wrdata(noise_file(folder))
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise measure.MeasurementError("noise at the tester: the density is negative or not finite")
    return frequency, density


def noiseless(time, value, code):
    return measure.overshoot(time, value, STEP_TIME, SETTLE_WINDOW)


def step_overshoot(folder, code, reading=THROUGH_PATH, reader=noiseless):
    time, value = spice.read_wrdata(step_file(folder, code, reading))
    return reader(time, value, code)


def step_circuit(header, netlist, root, title, ten=THROUGH_PATH.ten):
    """Deck lines of the front end with the step drive at the test supply and temperature, without control."""
    return [
        f"* {title}",
        ".param b2=1 b1=0 b0=0",
        *spice.front_end(header, netlist, root, [f".temp {TEST_TEMP}", f".param supply={TEST_VDD}"],
                         "vsupply vdd 0 {supply}", step_drive(), ten=ten),
        STEP_OPTIONS,
    ]


def session_deck(header, netlist, root, title, ten=THROUGH_PATH.ten):
    """The step circuit as a deck for a session, whose control lines are sent one step at a time."""
    return "\n".join([*step_circuit(header, netlist, root, title, ten), ".end"]) + "\n"


def step_deck(header, netlist, root, folder, readings=(THROUGH_PATH,), noise=False):
    """Step transients at every code for each reading, at the test supply and temperature.

    With noise, the density at the tester follows (read_noise).
    """
    lines = [*step_circuit(header, netlist, root, "production trim steps", readings[0].ten), ".control"]
    for reading in readings:
        for code in CODES:
            lines += step_commands(code, folder, reading)
    if noise:
        lines += noise_commands(folder)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def session_trim(session, folder, reading=THROUGH_PATH, setup=(), reader=noiseless, edge=None):
    """The rule on steps run one code at a time in an open session, only as far as it asks.

    The session's circuit is the step deck's, without its control block, and setup holds
    control lines sent before each step (a tester's capacitance, say). reader turns a
    step record and its code into an overshoot, and edge sets the step's edge. Returns
    (code, ok, overshoots) with the codes that were measured.
    """
    overshoots = {}

    def tester(code):
        session.command(*setup, *step_commands(code, folder, reading, edge))
        overshoots[code] = step_overshoot(folder, code, reading, reader)
        return overshoots[code]

    code, ok = pick(tester, reading.target)
    return code, ok, overshoots


def lean_trim(header, netlist, root, folder, reading=THROUGH_PATH):
    """The rule in a session of its own, stepping only as far as it asks. Returns (code, ok, overshoots)."""
    deck = folder / "trim_lean_steps.sp"
    deck.write_text(session_deck(header, netlist, root, "production trim steps", reading.ten))
    with spice.Session(deck) as session:
        return session_trim(session, folder, reading)


def production_trim(header, netlist, root, folder, readings=(THROUGH_PATH,), noise=False):
    """Run the steps and apply the rule to the first reading. Returns (code, ok, overshoots).

    Every reading's steps are run at every code, and read_steps gives the others.
    """
    deck = folder / "trim_steps.sp"
    deck.write_text(step_deck(header, netlist, root, folder, readings, noise))
    spice.run(deck)
    overshoots = read_steps(folder, readings[0])
    code, ok = pick(overshoots, readings[0].target)
    return code, ok, overshoots


def read_steps(folder, reading):
    return {code: step_overshoot(folder, code, reading) for code in CODES}


def path_target(at_out, through_path, target=TARGET):
    """The path reading of a part whose overshoot at out is exactly target.

    Interpolates the path readings linearly against the readings at out, between the
    two codes whose readings at out bracket the target.
    """
    out, path = _rising_pair(at_out, through_path, "path target", "the overshoot at out")
    code, share = _bracket(out, target, "path target", "the overshoots at out")
    return path[code] + share * (path[code + 1] - path[code])


def _rising_pair(rising, other, what, name):
    """Two figures at codes 0 to 7 as lists; every value finite and the first one rising."""
    try:
        first = [float(rising[code]) for code in CODES]
        second = [float(other[code]) for code in CODES]
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasurementError(f"{what}: need both figures at codes 0 to 7 ({error})") from error
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise measure.MeasurementError(f"{what}: a figure is not finite")
    if np.any(np.diff(first) <= 0):
        raise measure.MeasurementError(f"{what}: {name} must rise with the code")
    return first, second


def _bracket(rise, target, what, name):
    """(code, share): the last code at or under target and the share of the way to the next."""
    if not rise[0] <= target < rise[-1]:
        raise measure.MeasurementError(f"{what}: {target} lies outside {name}")
    code = max(each for each in CODES if rise[each] <= target)
    return code, (target - rise[code]) / (rise[code + 1] - rise[code])


def peaking_at(target, overshoots, peakings):
    """(top, step): peaking of a part trimmed exactly to target, and the peaking step there.

    top interpolates peaking against overshoot between the kept code and the next one,
    and step is the peaking between those two codes.
    """
    rise, peak = _rising_pair(overshoots, peakings, "target", "the overshoot")
    code, share = _bracket(rise, target, "target", "the overshoots of codes 0 to 7")
    step = peak[code + 1] - peak[code]
    return peak[code] + share * step, step


def highest_target(overshoots, peakings, budget=PEAKING_BUDGET_DB):
    """Highest target whose top plus RESIDUAL_SHARE of its step stays within budget.

    The figure rises within each pair of codes and can jump where the step grows, so the
    first target at which it reaches the budget is returned. Where it never does, the
    overshoot of code 7 is returned, which bounds the answer from below.
    """
    rise, peak = _rising_pair(overshoots, peakings, "target", "the overshoot")
    for code in CODES[:-1]:
        step = peak[code + 1] - peak[code]
        start = peak[code] + RESIDUAL_SHARE * step
        if start > budget:
            return rise[code]
        slope = step / (rise[code + 1] - rise[code])
        if slope > 0:
            crossing = rise[code] + (budget - start) / slope
            if crossing < rise[code + 1]:
                return crossing
    return rise[-1]


def noise_share(spread, overshoots, peakings, target):
    """Peaking (dB) of three standard deviations of the reading, at the local slope of peaking against overshoot.

    spread is the reading's standard deviation, and the slope is that between the two
    codes whose overshoots bracket target, as in peaking_at.
    """
    rise, peak = _rising_pair(overshoots, peakings, "noise share", "the overshoot")
    code, _ = _bracket(rise, target, "noise share", "the overshoots of codes 0 to 7")
    return 3 * spread * (peak[code + 1] - peak[code]) / (rise[code + 1] - rise[code])
