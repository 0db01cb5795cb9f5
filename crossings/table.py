#!/usr/bin/env python3
"""Collect the crossing runs of signoff sim into doc/notes/crossings.md."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "habfcg_crossings.toml"
NEAR_DB = 0.2


def configuration(path):
    """Corners and rows of a configuration, with the files it includes."""
    data = tomllib.loads(path.read_text())
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = configuration(ROOT / name)
        corners, rows = corners + more_corners, rows + more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def table_rows(path):
    """Row text, limit, worst value, unit and status from the table.md that signoff sim leaves.

    A table in another layout, or a line that is not a row of eight cells, stops the script,
    so that a row can never drop out of the crossing table unseen.
    """
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != HEADER:
        raise SystemExit(f"crossings: {path} is not a signoff table with at least one row")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8 or not cells[0]:
            raise SystemExit(f"crossings: {path}: cannot read the line {line!r}")
        about, limit, worst, unit, _, _, _, status = cells
        found[about] = (limit, worst, unit, status)
    return found


def margin_db(limit, worst, unit):
    """Distance of a figure in dB from its nearest bound, or None for other units and unbounded rows."""
    bounds = [float(x) for x in re.findall(r"at (?:least|most) ([-\d.eE+]+)", limit)]
    if not unit.startswith("dB") or not bounds:
        return None
    return min(abs(float(worst) - bound) for bound in bounds)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit("crossings: git rev-parse failed")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise SystemExit("crossings: git status failed")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def main():
    runs, target = Path(sys.argv[1]), Path(sys.argv[2])
    corners, rows = configuration(CONFIG)
    locked = {corner["name"] for corner in configuration(ROOT / "signoff" / "habfcg.toml")[0]}
    crossings = [corner for corner in corners if corner["name"] not in locked]

    results = {}
    for corner in crossings:
        table = runs / corner["name"] / "spec" / "table.md"
        if not table.exists():
            raise SystemExit(f"crossings: {table} is missing, so the run at {corner['name']} failed")
        results[corner["name"]] = table_rows(table)

    lines = [
        "# Crossings of the specification's ranges",
        "",
        "The locked corners pair slow transistors with high resistors and capacitors and the low supply,",
        "and fast transistors with low ones and the high supply. The crossings below pair them the other",
        "way. They run outside CI from crossings/habfcg_crossings.toml (`make crossings`), on the dc,",
        "startup, trim and slow-loop benches without mismatch, and this file is written from those runs.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in crossings:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} |")
    lines += ["", f"Run on commit {commit()}.", ""]

    lines.append("| Row | Limit | " + " | ".join(corner["name"] for corner in crossings) + " |")
    lines.append("|---|---|" + "---|" * len(crossings))
    flagged = []
    closest = None
    for row in rows:
        about = row.get("about", row["name"])
        seen = [results[corner["name"]].get(about) for corner in crossings]
        if not any(seen):
            continue
        limit = next(entry[0] for entry in seen if entry)
        unit = next(entry[2] for entry in seen if entry)
        cells = []
        for corner, entry in zip(crossings, seen):
            if entry is None:
                cells.append("not run")
                continue
            _, worst, _, status = entry
            mark = ""
            if "missed" in status or "not measured" in status:
                mark = f" ({status.split(',')[0]})"
                flagged.append(f"{row['name']} at {corner['name']}: {status}")
            elif (margin := margin_db(limit, worst, unit)) is not None:
                if closest is None or margin < closest[0]:
                    closest = (margin, row["name"], corner["name"])
                if margin <= NEAR_DB:
                    mark = f" (within {NEAR_DB} dB)"
                    flagged.append(f"{row['name']} at {corner['name']}: {worst} {unit} against {limit}")
            cells.append(f"{worst}{mark}")
        label = f"{row['name']} ({unit})" if unit else row["name"]
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")

    lines.append("")
    if flagged:
        lines.append("Rows that miss, or come within 0.2 dB of a limit:")
        lines.append("")
        lines += [f"- {entry}" for entry in flagged]
    else:
        lines.append("Every row is met at every crossing, and none comes within 0.2 dB of a limit.")
    if closest:
        margin, name, where = closest
        lines += ["", f"The closest figure in dB is {name} at {where}, {margin:.2f} dB from its limit."]
    target.write_text("\n".join(lines) + "\n")
    if any("not measured" in entry for entry in flagged):
        raise SystemExit("crossings: a row was not measured at some crossing; see " + str(target))


if __name__ == "__main__":
    main()
