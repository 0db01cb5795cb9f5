#!/usr/bin/env python3
"""Production trim read at out and through the test path into testers of 0.7, 1.0 and 1.3 pF."""

import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from prodtest import measure, spice, trim  # noqa: E402

TESTERS_PF = (0.7, 1.0, 1.3)
LOADING_CODE = 4


def swing(folder, code, reading):
    time, value = spice.read_wrdata(trim.step_file(folder, code, reading))
    return measure.step_swing(time, value, trim.STEP_TIME, trim.SETTLE_WINDOW)


def main():
    header, netlist, folder = spice.signoff_files()

    deck = folder / "observation.sp"
    deck.write_text(trim.session_deck(header, netlist, ROOT, "production trim at out and through the test path",
                                      trim.AT_OUT.ten))
    with spice.Session(deck) as session:
        at_out, _, overshoots = trim.session_trim(session, folder, trim.AT_OUT)
        for code, value in overshoots.items():
            print(f"overshoot_code{code}_pct = {100 * value:.4g}")
        print(f"code_at_out = {at_out}")

        # the path's input loads out in test mode; how far that moves out's own reading
        loaded = replace(trim.AT_OUT, ten=1, label="out_test")
        session.command(*trim.step_commands(LOADING_CODE, folder, loaded))
        change = overshoots[LOADING_CODE] - trim.step_overshoot(folder, LOADING_CODE, loaded)
        print(f"test_mode_loading_pts = {100 * abs(change):.4g}")

        for tester in TESTERS_PF:
            reading = replace(trim.THROUGH_PATH, label=f"path{tester:g}pf")
            through, _, overshoots = trim.session_trim(session, folder, reading, [f"alterparam ctester={tester:g}p"])
            name = f"{tester:g}".replace(".", "p")
            for code, value in overshoots.items():
                print(f"tester_{name}pf_overshoot_code{code}_pct = {100 * value:.4g}")
            print(f"code_through_path_{name}pf = {through}")
            if tester == 1.0:
                print(f"path_gain = {swing(folder, LOADING_CODE, reading) / swing(folder, LOADING_CODE, loaded):.4g}")
            # printed once for each tester, so the row holds at every one
            print(f"code_error = {abs(through - at_out)}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError, KeyError, ValueError) as error:
        print(f"observation bench failed: {error}", file=sys.stderr)
        sys.exit(1)
