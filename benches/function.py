#!/usr/bin/env python3
"""The whole front end from power-up: production trim, then a PRBS7 eye at the corner with the kept code.

The part powers up in test mode and ten falls before the record, as a part leaves test.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from prodtest import measure, spice, trim  # noqa: E402

RAMP = 1e-6
AVERAGE_UA = 10
HIGH_UA = 20
SETTLE = 20e-6
BIT_TIME = 800e-12
EDGE = 80e-12
BITS = 254
SKIPPED_BITS = 16
MAX_STEP = 20e-12
TEST_END = 15e-6
TEN_EDGE = 1e-9


def drive_points(bits):
    """PWL of the photocurrent in microamperes: 10 uA while the bias settles, then the pattern."""
    points = [(0, AVERAGE_UA), (SETTLE - EDGE, AVERAGE_UA)]
    level = AVERAGE_UA
    for index, bit in enumerate(bits):
        start = SETTLE + index * BIT_TIME - EDGE / 2
        target = HIGH_UA * bit
        if target != level:
            points += [(start, level), (start + EDGE, target)]
            level = target
    points.append((SETTLE + len(bits) * BIT_TIME, level))
    return points


def pace_points(start, stop):
    """A triangle with a corner every MAX_STEP, so the simulator steps no wider than that in the record."""
    count = int(round((stop - start) / MAX_STEP))
    return [(start + index * MAX_STEP, 1e-3 * (index % 2)) for index in range(count + 1)]


def pwl_lines(points):
    return ["+ " + " ".join(f"{time:.9g} {value:g}" for time, value in points[i:i + 6]) for i in range(0, len(points), 6)]


def power_up_deck(header, netlist, folder, code, bits):
    b2, b1, b0 = trim.bits(code)
    stop = SETTLE + len(bits) * BIT_TIME
    record = SETTLE - 2 * BIT_TIME
    drive = [
        "vdrive drive 0 pwl(",
        *pwl_lines(drive_points(bits)),
        "+ )",
        "* The power-up is left to the simulator's error control. This idle source has",
        "* a corner every 20 ps in the record, so the eye is simulated at a 20 ps step.",
        "vpace pace 0 pwl(",
        *pwl_lines(pace_points(record, stop)),
        "+ )",
        "rpace pace 0 1k",
    ]
    lines = [
        "* power-up and PRBS7",
        f".param b2={b2} b1={b1} b0={b0}",
        *spice.front_end(header, netlist, ROOT, [".param supply={vdd}"], f"vsupply vdd 0 pwl(0 0 {RAMP:g} {{supply}})", drive,
                         enable=[f"vten tendrive 0 pwl(0 0 {RAMP:g} {{supply}} {TEST_END:g} {{supply}} {TEST_END + TEN_EDGE:.9g} 0)",
                                 "rten tendrive ten 1k"]),
        ".options reltol=1e-4",
        ".control",
        "save v(out)",
        f"tran {MAX_STEP:g} {stop:.9g} 0 10n",
        f"meas tran settled_out_v avg v(out) from={SETTLE - 200e-9:.9g} to={SETTLE - EDGE:.9g}",
        f"meas tran earlier_out_v avg v(out) from={SETTLE - 600e-9:.9g} to={SETTLE - 400e-9:.9g}",
        f"wrdata {folder}/prbs.txt v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, folder = spice.signoff_files()

    code, ok, _ = trim.lean_trim(header, netlist, ROOT, folder)
    print(f"trim_code = {code}")
    print(f"trim_ok = {int(ok)}")

    bits = measure.prbs7(BITS)
    deck = folder / "power_up.sp"
    deck.write_text(power_up_deck(header, netlist, folder, code, bits))
    log = spice.run(deck, minutes=25)
    levels = {}
    for line in log.splitlines():
        name, _, rest = line.partition("=")
        if name.strip() in ("settled_out_v", "earlier_out_v") and rest.split():
            levels[name.strip()] = float(rest.split()[0])
    if len(levels) != 2:
        raise measure.MeasurementError(f"power-up: output levels before the record not measured ({sorted(levels)})")
    print(f"out_v = {levels['settled_out_v']:.4g}")
    # drift of out over the 400 ns before the record: the bias must have settled
    print(f"pre_record_drift_mv = {1e3 * abs(levels['settled_out_v'] - levels['earlier_out_v']):.4g}")

    time, value = spice.distinct_times(*spice.read_wrdata(folder / "prbs.txt"))
    keep = time >= SETTLE - BIT_TIME
    eye = measure.eye_opening(time[keep] - SETTLE, value[keep], bits, BIT_TIME, SKIPPED_BITS)
    print(f"eye_pct = {eye:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError, KeyError, ValueError) as error:
        print(f"function bench failed: {error}", file=sys.stderr)
        sys.exit(1)
