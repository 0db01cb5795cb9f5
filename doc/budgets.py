#!/usr/bin/env python3
"""Writes doc/budgets.md, the gain and noise budgets, from the runs that `make budgets` makes."""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

GAIN_CORNERS = ("tt", "ff_cold")
NOISE_CORNERS = ("tt", "ff_hot")
KEPT_CODE = 3
CODES = 8
# the product of the stages against the ac bench's figure, in dB
PRODUCT_TOLERANCE_DB = 0.01
# the groups' sum of squares against ngspice's total, as a fraction
SUM_TOLERANCE = 0.005

FIGURE = re.compile(r"^(\S+) = (\S+)$")
DEVICE_NOISE = re.compile(r"^inoise_total[._](\S+)$")

GAIN_FIGURES = ("input_ohm", "x_gain", "x_phase_deg", "y_gain", "y_phase_deg", "coupling_gain", "share_m1",
                "share_phase_deg", "zo_ohm", "zo_phase_deg", "buffer_gain", "buffer_phase_deg", "zt_dbohm")

# core instances of circuits/tia_core.spice by group, in the datasheet's order
CORE_GROUPS = (
    ("M4 (sink)", r"xm4_\d+"),
    ("M2 and R2", r"xm2_\d+|xr2"),
    ("M5 and trim_array", r"xm5|xtrim"),
    ("M6 and R3", r"xm6|xr3"),
    ("M1 and M3", r"xm1_\d+|xm3_\d+"),
    ("bias lines, filters and replicas", r"xmi|xmn1|xmp[01]|xm1d_\d+|xm2d_\d+|xr2c|xrd|xrr|xry|xrf[xsc]"),
)
BLOCKS = {"xbias": "bias block", "xbuffer": "buffer", "xtest": "test path, off"}
PHOTODIODE = "photodiode shunt and series resistance (bench)"
BENCH_PINS = "pin drives (bench)"
BENCH_GROUPS = (PHOTODIODE, BENCH_PINS)


class BudgetError(RuntimeError):
    """A run is missing or its log cannot be read, so no budget is written."""


def figures(path):
    """Every `name = value` line of a run log, as name -> list of the printed strings."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"{path}: {error}") from error
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{path}: {name} reads {text!r}") from None
    if not math.isfinite(value):
        raise BudgetError(f"{path}: {name} reads {text!r}")
    return value


def numbers(path, found, name, count):
    printed = found.get(name, [])
    if len(printed) != count:
        raise BudgetError(f"{path}: {name} printed {len(printed)} times, expected {count}")
    return [number(path, name, text) for text in printed]


def gain_budget(gain_log, ac_log):
    """Stage figures of the gain run, their product and its check against the ac bench at the kept code."""
    found = figures(gain_log)
    stages = {name: numbers(gain_log, found, name, 1)[0] for name in GAIN_FIGURES}
    ac_dbohm = numbers(ac_log, figures(ac_log), "zt_dbohm", CODES)[KEPT_CODE]
    product = stages["share_m1"] * stages["zo_ohm"] * stages["buffer_gain"]
    if product <= 0:
        raise BudgetError(f"{gain_log}: the stages multiply to {product:g} ohm")
    stages["product_ohm"] = product
    stages["product_dbohm"] = 20 * math.log10(product)
    stages["ac_dbohm"] = ac_dbohm
    stages["error_db"] = stages["product_dbohm"] - ac_dbohm
    if abs(stages["error_db"]) > PRODUCT_TOLERANCE_DB:
        raise BudgetError(f"{gain_log}: the stages give {stages['product_dbohm']:.3f} dBOhm, "
                          f"the ac bench {ac_dbohm:.3f} dBOhm at code {KEPT_CODE}")
    return stages


def device_noise(noise_log):
    """The total and every device's integrated input-referred noise (uA rms) of one .noise run."""
    found = figures(noise_log)
    total = numbers(noise_log, found, "noise_ua", 1)[0]
    names = {match.group(1): printed for name, printed in found.items() if (match := DEVICE_NOISE.match(name))}
    devices = {}
    for name, printed in names.items():
        # a name that extends another by ".part" or "_part" is one of its noise sources (thermal, 1/f, drain)
        if {name.rsplit(mark, 1)[0] for mark in "._" if mark in name} & names.keys():
            continue
        if len(printed) != 1:
            raise BudgetError(f"{noise_log}: {name} printed {len(printed)} times")
        devices[name] = number(noise_log, name, printed[0])
    if not devices:
        raise BudgetError(f"{noise_log}: no device contributions (the noise analysis needs points per summary)")
    return total, devices


def group_of(device):
    parts = device.split(".")
    # flattened devices carry their element letter in front of the path
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if parts[0] == "xpd":
        return PHOTODIODE
    if parts[0] != "xdut":
        return BENCH_PINS
    if len(parts) < 3:
        return "habfcg top level"
    block, instance = parts[1], parts[2]
    if block == "xcore":
        for label, pattern in CORE_GROUPS:
            if re.fullmatch(pattern, instance):
                return label
        raise BudgetError(f"core device {device} belongs to no group (is this run on the schematic?)")
    return BLOCKS.get(block, f"{block} block")


def noise_budget(noise_log):
    """Noise power of each group in uA^2, and ngspice's total in uA, checked against each other."""
    total, devices = device_noise(noise_log)
    groups = {}
    for device, value in devices.items():
        label = group_of(device)
        groups[label] = groups.get(label, 0.0) + value ** 2
    summed = math.sqrt(sum(groups.values()))
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise BudgetError(f"{noise_log}: the groups add up to {summed:.4g} uA, ngspice's total is {total:.4g} uA")
    return total, groups


def group_order(groups):
    core = [label for label, _ in CORE_GROUPS] + list(BLOCKS.values())
    others = sorted(set(groups) - set(core) - set(BENCH_GROUPS))
    return [*core, *others, *BENCH_GROUPS]


def run_log(runs, folder, bench, corner):
    return Path(runs) / folder / "spec" / bench / corner / "run.log"


def gain_table(budgets):
    rows = [
        ("input impedance, v(in) / i_ph", "Ω", lambda s: f"{s['input_ohm']:.1f}"),
        ("x gain, v(x) / v(in)", "V/V", lambda s: f"{s['x_gain']:.3f} at {s['x_phase_deg']:.1f}°"),
        ("y gain, v(y) / v(x)", "V/V", lambda s: f"{s['y_gain']:.3f} at {s['y_phase_deg']:.1f}°"),
        ("coupling into M1's gate, v(yg) / v(y)", "V/V", lambda s: f"{s['coupling_gain']:.3f}"),
        ("input share through M1 into o", "", lambda s: f"{s['share_m1']:.3f} at {s['share_phase_deg']:.1f}°"),
        ("impedance at o (M1 and M5)", "Ω", lambda s: f"{s['zo_ohm']:.0f} at {s['zo_phase_deg']:.1f}°"),
        ("buffer into 150 fF, v(out) / v(o)", "V/V",
         lambda s: f"{s['buffer_gain']:.3f} at {s['buffer_phase_deg']:.1f}°"),
        ("product of share, impedance and buffer", "dBΩ", lambda s: f"{s['product_dbohm']:.3f}"),
        (f"transimpedance from the ac bench, code {KEPT_CODE}", "dBΩ", lambda s: f"{s['ac_dbohm']:.3f}"),
        ("product less ac bench", "dB", lambda s: f"{round(s['error_db'], 4) + 0.0:.4f}"),
    ]
    lines = ["| Stage | Unit | " + " | ".join(GAIN_CORNERS) + " |", "|---|---|" + "---|" * len(GAIN_CORNERS)]
    for label, unit, cell in rows:
        lines.append(f"| {label} | {unit} | " + " | ".join(cell(budgets[corner]) for corner in GAIN_CORNERS) + " |")
    return lines


def noise_table(budgets, extracted):
    labels = group_order(set().union(*(groups for _, groups in budgets.values())))
    header = " | ".join(f"{corner} (µA) | {corner} share" for corner in NOISE_CORNERS)
    lines = [f"| Group | {header} |", "|---|" + "---|---|" * len(NOISE_CORNERS)]
    for label in labels:
        cells = []
        for corner in NOISE_CORNERS:
            total, groups = budgets[corner]
            power = groups.get(label, 0.0)
            cells.append(f"{math.sqrt(power):.4f} | {100 * power / total ** 2:.1f} %")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    summed = [math.sqrt(sum(budgets[corner][1].values())) for corner in NOISE_CORNERS]
    lines.append("| sum of the groups | " + " | ".join(f"{value:.4f} | " for value in summed) + " |")
    lines.append("| total from ngspice, schematic core | "
                 + " | ".join(f"{budgets[corner][0]:.4f} | 100 %" for corner in NOISE_CORNERS) + " |")
    lines.append("| total from ngspice, extracted core (noise row) | "
                 + " | ".join(f"{extracted[corner]:.4f} | " for corner in NOISE_CORNERS) + " |")
    return lines


def document(runs, commit):
    gains = {corner: gain_budget(run_log(runs, "gain", "budget_gain", corner), run_log(runs, "gain", "ac", corner))
             for corner in GAIN_CORNERS}
    noises = {corner: noise_budget(run_log(runs, "noise_schematic", "budget_noise", corner))
              for corner in NOISE_CORNERS}
    extracted = {}
    for corner in NOISE_CORNERS:
        log = run_log(runs, "noise", "budget_noise", corner)
        extracted[corner] = numbers(log, figures(log), "noise_ua", 1)[0]
    lines = [
        f"<!-- Generated by doc/budgets.py from the signoff sim runs in {runs}: budget_gain and ac at "
        f"{' and '.join(GAIN_CORNERS)} on the extracted core, budget_noise at {' and '.join(NOISE_CORNERS)} "
        f"on the schematic and the extracted core, at commit {commit}. Do not edit. -->",
        "# Gain and noise budgets",
        "",
        "The budgets split the transimpedance and the input-referred noise of habfcg at code "
        f"{KEPT_CODE}, the code that production trim keeps at every corner, among the "
        "stages and devices of the front end, with the bench photodiode and the 150 fF load of the limiting "
        "amplifier.",
        "",
        "## Gain at 10 MHz",
        "",
        "The gain budget is taken on the extracted core at tt and at ff_cold, the corner with the lowest "
        "transimpedance. The devices of the extracted core are renumbered, so every figure comes from node "
        "voltages. The impedance at o is v(o) per ampere of an AC test current into o, with the photocurrent's "
        "AC off, and at low frequency it is about 1/gm5. The input share is the current that, injected at o, "
        "gives the same v(o) as the photocurrent, that is v(o)/i_ph over the impedance at o. The x and y gains "
        "and the coupling set the gate drive of M1 against its source, which is why most of the photocurrent "
        "flows through M1. "
        "Share, impedance and buffer multiply to the transimpedance, and the ac bench's figure at the same code "
        f"is given beside it (they must agree within {PRODUCT_TOLERANCE_DB} dB). Phases are against the stage's input.",
        "",
        *gain_table(gains),
        "",
        "## Noise from 1 MHz to 1.2 GHz",
        "",
        "The noise budget is taken with .noise, input-referred, at tt and at ff_hot, the corner with the most "
        "noise. Per-device figures need the devices' names, so the budget runs on the schematic of the core, "
        "and the extracted core's total is given below it. Each group is the root of the sum of its devices' "
        "squares, and its share is of the noise power. trim_array stands with M5 because it is M5's gate "
        "resistor. The bias lines include the filters of the sink's and M2's gates and M1's gate resistor. "
        "The bench parts are listed apart, because a real photodiode and tester bring their own.",
        "",
        *noise_table(noises, extracted),
        "",
    ]
    return "\n".join(lines)


def commit_of_tree():
    """The commit of the working tree, and whether it differs from it (the budget itself aside)."""
    git = ["git", "-C", str(ROOT)]
    try:
        head = subprocess.run([*git, "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run([*git, "status", "--porcelain", "--", ".", ":(exclude)doc/budgets.md"],
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise BudgetError(f"no git commit to name: {error}") from error
    return head.stdout.strip() + (" with local changes" if changes.stdout.strip() else "")


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: budgets.py RUNS OUTPUT.md")
    runs, output = arguments
    try:
        text = document(runs, commit_of_tree())
    except BudgetError as error:
        sys.exit(f"budgets: {error}")
    Path(output).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
