"""Production trim of the output inductor's gate resistor from the step overshoot."""

import numpy as np

from . import measure, spice

# Overshoot target of the trim rule, as a fraction. The trim bench prints target_limit_pct
# at every corner, the highest target whose top plus RESIDUAL_SHARE of a step stays within
# PEAKING_BUDGET_DB. On the extracted core the lowest is 11.6 % (ff_cold), and 10.5 % sits
# 0.7 of the way from code 3 to code 4 at tt, which leaves the kept code of a 3 sigma part
# room at both ends of the range (README, section Production trim, names the run).
TARGET = 0.105

# Test conditions: a part keeps the code it got on the tester.
TEST_VDD = 1.8
TEST_TEMP = 27

STEP_TIME = 0.5e-9
STEP_EDGE = 50e-12
STEP_STOP = 5e-9
MAX_STEP = 1e-12
SETTLE_WINDOW = 1e-9
STEP_OPTIONS = ".options reltol=1e-4 abstol=1e-12 vntol=1e-7"
STEP_LOW_UA = 0
STEP_HIGH_UA = 20

CODES = range(8)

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


def step_drive():
    return f"vdrive drive 0 pwl(0 {STEP_LOW_UA} {STEP_TIME} {STEP_LOW_UA} {STEP_TIME + STEP_EDGE} {STEP_HIGH_UA})"


def step_commands(code, folder):
    """Control lines of one step transient at a code, written to folder/step<code>.txt."""
    b2, b1, b0 = bits(code)
    return [
        f"alterparam b2={b2}", f"alterparam b1={b1}", f"alterparam b0={b0}", "reset",
        f"tran {MAX_STEP} {STEP_STOP} 0 {MAX_STEP}",
        f"wrdata {folder}/step{code}.txt v(out)",
    ]


def step_overshoot(folder, code):
    time, value = spice.read_wrdata(folder / f"step{code}.txt")
    return measure.overshoot(time, value, STEP_TIME, SETTLE_WINDOW)


def step_deck(header, netlist, root, folder):
    """Step transients at every code, at the test supply and temperature."""
    lines = [
        "* production trim steps",
        ".param b2=1 b1=0 b0=0",
        *spice.front_end(header, netlist, root, [f".temp {TEST_TEMP}", f".param supply={TEST_VDD}"],
                         "vsupply vdd 0 {supply}", [step_drive()]),
        STEP_OPTIONS,
        ".control",
    ]
    for code in CODES:
        lines += step_commands(code, folder)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def session_trim(session, folder, target=TARGET):
    """The rule on steps run one code at a time in an open session, only as far as it asks.

    The session's circuit is the step deck's, without its control block. Returns
    (code, ok, overshoots) with the codes that were measured.
    """
    overshoots = {}

    def tester(code):
        session.command(*step_commands(code, folder))
        overshoots[code] = step_overshoot(folder, code)
        return overshoots[code]

    code, ok = pick(tester, target)
    return code, ok, overshoots


def production_trim(header, netlist, root, folder, target=TARGET):
    """Run the steps, measure each overshoot and apply the rule. Returns (code, ok, overshoots)."""
    deck = folder / "trim_steps.sp"
    deck.write_text(step_deck(header, netlist, root, folder))
    spice.run(deck)
    overshoots = {code: step_overshoot(folder, code) for code in CODES}
    code, ok = pick(overshoots, target)
    return code, ok, overshoots


def _bracket_checked(overshoots, peakings):
    try:
        rise = [float(overshoots[code]) for code in CODES]
        peak = [float(peakings[code]) for code in CODES]
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasurementError(f"target: need overshoot and peaking at codes 0 to 7 ({error})") from error
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(peak))):
        raise measure.MeasurementError("target: an overshoot or peaking is not finite")
    if np.any(np.diff(rise) <= 0):
        raise measure.MeasurementError("target: the overshoot must rise with the code")
    return rise, peak


def peaking_at(target, overshoots, peakings):
    """(top, step): peaking of a part trimmed exactly to target, and the peaking step there.

    top interpolates peaking against overshoot between the kept code and the next one,
    and step is the peaking between those two codes.
    """
    rise, peak = _bracket_checked(overshoots, peakings)
    if not rise[0] <= target < rise[-1]:
        raise measure.MeasurementError(f"target: {target} lies outside the overshoots of codes 0 to 7")
    code = max(each for each in CODES if rise[each] <= target)
    share = (target - rise[code]) / (rise[code + 1] - rise[code])
    step = peak[code + 1] - peak[code]
    return peak[code] + share * step, step


def highest_target(overshoots, peakings, budget=PEAKING_BUDGET_DB):
    """Highest target whose top plus RESIDUAL_SHARE of its step stays within budget.

    The figure rises within each pair of codes and can jump where the step grows, so the
    first target at which it reaches the budget is returned. Where it never does, the
    overshoot of code 7 is returned, which bounds the answer from below.
    """
    rise, peak = _bracket_checked(overshoots, peakings)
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
