#!/usr/bin/env python3
"""Production trim through the test path, then bandwidth, peaking and noise at out with the kept code."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from prodtest import measure, spice, tester, trim  # noqa: E402

REFERENCE_HZ = 10e6
NOISE_FROM_HZ = 1e6
NOISE_TO_HZ = 1.2e9
UNTRIMMED = 4
NOISY_CODE = 7
SPREAD_DRAWS = 400
SPREAD_SEED = 46


def after_trim_deck(header, netlist, folder, code):
    """.ac at every code and .noise at the kept code and code 7, at the corner's own vdd and temperature."""
    lines = [
        "* after-trim response and noise",
        ".param b2=0 b1=0 b0=0",
        *spice.front_end(header, netlist, ROOT, [".param supply={vdd}"], "vsupply vdd 0 {supply}",
                         ["vdrive drive 0 dc 10 ac 1"]),
        ".control",
    ]

    for each in trim.CODES:
        lines += [*trim.code_commands(each), "ac dec 100 1meg 30g", f"wrdata {folder}/ac_code{each}.txt vm(out)"]
    for label, chosen in (("kept", code), ("noisy", NOISY_CODE)):
        # drive is in microamperes per volt, so inoise_total reads in microamperes;
        # the integrated noise is the current plot right after .noise
        lines += [*trim.code_commands(chosen), f"noise v(out) vdrive dec 100 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}",
                  f"echo noise_{label}_ua = $&inoise_total"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, folder = spice.signoff_files()

    # the steps at out in mission mode are the reference that sets both targets
    code, ok, through_path = trim.production_trim(header, netlist, ROOT, folder, (trim.THROUGH_PATH, trim.AT_OUT),
                                                  noise=True)
    overshoots = trim.read_steps(folder, trim.AT_OUT)
    for each in trim.CODES:
        print(f"overshoot_code{each}_pct = {100 * overshoots[each]:.4g}")
        print(f"path_overshoot_code{each}_pct = {100 * through_path[each]:.4g}")
    print(f"trim_code = {code}")
    print(f"trim_ok = {int(ok)}")

    deck = folder / "after_trim.sp"
    deck.write_text(after_trim_deck(header, netlist, folder, code))
    log = spice.run(deck)

    responses = {each: measure.response(*spice.read_wrdata(folder / f"ac_code{each}.txt"), REFERENCE_HZ) for each in trim.CODES}
    bandwidth, peaking = responses[code]
    untrimmed = responses[UNTRIMMED][1]
    noise = spice.printed(log, ("noise_kept_ua", "noise_noisy_ua"))

    for each, (_, each_peaking) in responses.items():
        print(f"peaking_code{each}_db = {each_peaking:.4g}")

    print(f"bw_ghz = {bandwidth / 1e9:.5g}")
    print(f"peaking_db = {peaking:.4g}")
    print(f"peaking_untrimmed_db = {untrimmed:.4g}")
    print(f"noise_ua = {noise['noise_kept_ua']:.5g}")
    print(f"noise_code7_ua = {noise['noise_noisy_ua']:.5g}")

    # Where the target sits: the top and step behind the 3 sigma peaking under mismatch, the
    # noise's share on top of them, and the highest target that keeps their sum within budget
    # here. The noise's share is three standard deviations of the averaged reading at the
    # kept code, through the slope of peaking against the path's reading at its target.
    # They judge no row, so a part whose range misses the target still gets its after-trim
    # figures, and the target figures are left out.
    peakings = {each: each_peaking for each, (_, each_peaking) in responses.items()}
    density = trim.read_noise(folder)
    own = tester.NoisyTester(*density, averages=1, tester_noise=0)
    noisy = tester.NoisyTester(*density)
    time, value = spice.read_wrdata(trim.step_file(folder, code, trim.THROUGH_PATH))
    spread = noisy.spread(time, value, SPREAD_DRAWS, SPREAD_SEED)
    print(f"circuit_noise_at_tester_mv = {1e3 * own.rms():.4g}")
    print(f"reading_noise_pts = {100 * spread:.4g}")
    try:
        print(f"path_target_pct = {100 * trim.path_target(overshoots, through_path):.4g}")
        print(f"path_margin_pts = {100 * min(abs(each - trim.PATH_TARGET) for each in through_path.values()):.4g}")
        print(f"target_limit_pct = {100 * trim.highest_target(overshoots, peakings):.4g}")
        top, step = trim.peaking_at(trim.TARGET, overshoots, peakings)
        share = trim.noise_share(spread, through_path, peakings, trim.PATH_TARGET)
        limit = trim.highest_target(overshoots, peakings, trim.PEAKING_BUDGET_DB - share)
    except measure.MeasurementError as error:
        print(f"target figures left out: {error}", file=sys.stderr)
        return
    print(f"peaking_top_db = {top:.4g}")
    print(f"peaking_step_db = {step:.4g}")
    print(f"peaking_residual_db = {top + trim.RESIDUAL_SHARE * step:.4g}")
    print(f"peaking_noise_db = {share:.4g}")
    print(f"peaking_budget_db = {top + trim.RESIDUAL_SHARE * step + share:.4g}")
    print(f"target_limit_noisy_pct = {100 * limit:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
