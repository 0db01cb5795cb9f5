#!/usr/bin/env python3
"""Seeded trials of the production trim through the noisy tester at test conditions, at each end of the edge's tolerance.

Each trial is compared with the noiseless procedure at the nominal edge, so the distance
holds both the noise and the edge's error.
"""

import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from prodtest import measure, spice, tester, trim  # noqa: E402

TRIALS = 1000
SEED = 52


def edge_name(edge):
    # named by the 20 to 80 % rise time, as testers quote it, though the ramp is longer
    return f"{1e12 * edge * trim.RAMP_SHARE_20_80:.0f}ps"


def main():
    header, netlist, folder = spice.signoff_files()

    # one session: the density at the tester, then every code's step at each edge
    deck = folder / "trim_trials.sp"
    deck.write_text(trim.session_deck(header, netlist, ROOT, "production trim trials"))
    records = {}
    with spice.Session(deck) as session:
        session.command(*trim.noise_commands(folder))
        for edge in tester.edges():
            reading = replace(trim.THROUGH_PATH, label=f"path_{edge_name(edge)}")
            for code in trim.CODES:
                session.command(*trim.step_commands(code, folder, reading, edge))
                records[edge, code] = measure.uniform(*spice.read_wrdata(trim.step_file(folder, code, reading)))
    noisy = tester.NoisyTester(*trim.read_noise(folder))

    def noiseless(edge):
        return {code: trim.noiseless(*records[edge, code], code) for code in trim.CODES}

    nominal = noiseless(trim.STEP_EDGE)
    reference, _ = trim.pick(nominal, trim.PATH_TARGET)
    for code, value in nominal.items():
        print(f"path_overshoot_code{code}_pct = {100 * value:.4g}")
    print(f"path_margin_pts = {100 * min(abs(value - trim.PATH_TARGET) for value in nominal.values()):.4g}")
    print(f"reference_code = {reference}")
    print(f"reading_noise_uv = {1e6 * noisy.rms():.4g}")

    for index, edge in enumerate(tester.edges()):
        readings = noiseless(edge)
        shift = max(abs(readings[code] - nominal[code]) for code in trim.CODES)
        name = edge_name(edge)
        print(f"noiseless_code_{name} = {trim.pick(readings, trim.PATH_TARGET)[0]}")
        print(f"edge_shift_{name}_pts = {100 * shift:.4g}")

        kept = []
        for trial in range(TRIALS):
            read = noisy.reader(SEED, index, trial)
            code, _ = trim.pick(lambda each: read(*records[edge, each], each), trim.PATH_TARGET)
            kept.append(code)
        distance, neighbour = tester.code_distance(kept, reference)
        # printed once for each edge, so the row holds at every one
        print(f"code_distance = {distance}")
        print(f"one_code_away_{name}_pct = {100 * neighbour:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError, KeyError, ValueError) as error:
        print(f"trim trials bench failed: {error}", file=sys.stderr)
        sys.exit(1)
