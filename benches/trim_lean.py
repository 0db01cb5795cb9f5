#!/usr/bin/env python3
"""Production trim through the noisy tester up to the first code above the target, then .ac at the kept code, for the mismatch rows."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from prodtest import measure, spice, tester, trim  # noqa: E402

REFERENCE_HZ = 10e6
AVERAGE_UA = 10


def session_deck(header, netlist):
    """The front end at test conditions while test = 1, at the corner's own supply once test = 0.

    The drive steps 0 to 20 uA while test = 1 and holds 10 uA with ac 1 once test = 0. The
    steps are read through the test path (ten = 1), the response at out (ten = 0). While
    test = 1 the dc value is the step's top, where .noise takes its operating point.
    """
    start = trim.STEP_TIME
    drive = [f".param edge={trim.STEP_EDGE:g}",
             f"vdrive drive 0 dc {{{AVERAGE_UA}*(1-test)+{trim.STEP_HIGH_UA}*test}} ac 1 "
             f"pwl(0 {{{trim.STEP_LOW_UA}*test}} {start:g} {{{trim.STEP_LOW_UA}*test}} "
             f"{{{start:g}+edge}} {{{trim.STEP_HIGH_UA}*test}})"]
    conditions = [f".temp {trim.TEST_TEMP}", ".param test=1", f".param supply={{test*{trim.TEST_VDD}+(1-test)*vdd}}"]
    lines = [
        "* lean production trim and after-trim response",
        ".param b2=1 b1=0 b0=0",
        *spice.front_end(header, netlist, ROOT, conditions, "vsupply vdd 0 {supply}", drive, ten=1),
        trim.STEP_OPTIONS,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, folder = spice.signoff_files()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    # a run without mismatch gets an empty seed, and its tester draws take seed 0
    seed = int(os.environ["SIGNOFF_SEED"] or 0)

    # the sample's own noise at the tester, then its steps at an edge drawn within tolerance
    deck = folder / "trim_lean.sp"
    deck.write_text(session_deck(header, netlist))
    with spice.Session(deck) as session:
        session.command(*trim.noise_commands(folder))
        noisy = tester.NoisyTester(*trim.read_noise(folder))
        edge = tester.sample_edge(seed)
        code, ok, overshoots = trim.session_trim(session, folder, reader=noisy.reader(seed), edge=edge)

        # reset restores the deck's .temp, so the corner's temperature is set after it
        session.command("alterparam test=0", "alterparam ten=0", *trim.code_commands(code),
                        f"option temp={temperature:g}", "ac dec 100 1meg 30g",
                        f"wrdata {folder}/ac_kept.txt vm(out)")

    bandwidth, peaking = measure.response(*spice.read_wrdata(folder / "ac_kept.txt"), REFERENCE_HZ)
    for each, value in overshoots.items():
        print(f"overshoot_code{each}_pct = {100 * value:.4g}")
    # the drawn edge as testers quote it, 20 to 80 % of the ramp
    print(f"rise_time_ps = {1e12 * trim.RAMP_SHARE_20_80 * edge:.4g}")
    print(f"trim_code = {code}")
    print(f"trim_ok = {int(ok)}")
    print(f"bw_ghz = {bandwidth / 1e9:.5g}")
    print(f"peaking_db = {peaking:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError, KeyError, ValueError) as error:
        print(f"lean trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
