"""The datasheet's production trim constants against prodtest's."""

import re
from pathlib import Path

import pytest

from prodtest import trim

DATASHEET = Path(__file__).resolve().parent.parent / "doc" / "datasheet.md"
SECTION = "## Production trim and the test path"
NUMBER = r"([0-9]+(?:\.[0-9]+)?)"

# Each line's pattern, and the constants in prodtest that its numbers must equal in the
# units the datasheet uses. A line that is missing, unknown or does not match fails.
LINES = {
    "step": (rf"{NUMBER} to {NUMBER} µA photocurrent",
             lambda: [trim.STEP_LOW_UA, trim.STEP_HIGH_UA]),
    "stimulus edge, 20 to 80 %": (rf"{NUMBER} ± {NUMBER} ps",
                                  lambda: [1e12 * trim.RISE_TIME, 1e12 * trim.RISE_TIME_TOLERANCE]),
    "record": (rf"{NUMBER} ns with the step at {NUMBER} ns, final level over the last {NUMBER} ns",
               lambda: [1e9 * trim.STEP_STOP, 1e9 * trim.STEP_TIME, 1e9 * trim.SETTLE_WINDOW]),
    "step spacing": (rf"{NUMBER} µs or more", lambda: [1e6 * trim.STEP_SPACING]),
    "wait after ten rises": (rf"{NUMBER} µs for a {NUMBER} nF DC block",
                             lambda: [1e6 * trim.ENTRY_WAIT, 1e9 * trim.ENTRY_BLOCK]),
    "steps averaged at each code": (rf"{NUMBER}", lambda: [trim.AVERAGES]),
    "tester noise": (rf"{NUMBER} mV rms at its 50 Ω input, white to {NUMBER} GHz",
                     lambda: [1e3 * trim.TESTER_NOISE, 1e-9 * trim.TESTER_BANDWIDTH]),
    "target at out": (rf"{NUMBER} %", lambda: [100 * trim.TARGET]),
    "target through the path": (rf"{NUMBER} %", lambda: [100 * trim.PATH_TARGET]),
    "test time": (rf"{NUMBER} s a part \({NUMBER} codes of {NUMBER} steps at {NUMBER} µs\)",
                  lambda: [len(trim.CODES) * trim.AVERAGES * trim.STEP_SPACING, len(trim.CODES),
                           trim.AVERAGES, 1e6 * trim.STEP_SPACING]),
}


def procedure_table():
    """{constant: value} from the constants' table of the production trim section."""
    text = DATASHEET.read_text(encoding="utf-8")
    assert SECTION in text, f"the datasheet has no section {SECTION!r}"
    lines = text.split(SECTION, 1)[1].split("\n## ", 1)[0].splitlines()
    assert "| Constant | Value |" in lines, "the production trim section has no constants' table"
    start = lines.index("| Constant | Value |")
    assert lines[start + 1] == "|---|---|", "the constants' table has no rule under its heading"
    table = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        assert len(cells) == 2, f"line {line!r} does not hold a constant and its value"
        assert cells[0] not in table, f"constant {cells[0]!r} is given twice"
        table[cells[0]] = cells[1]
    return table


def test_every_procedure_line_is_known_and_present():
    table = procedure_table()
    assert sorted(table) == sorted(LINES)


@pytest.mark.parametrize("name", sorted(LINES))
def test_procedure_constant_equals_prodtest(name):
    table = procedure_table()
    assert name in table, f"the datasheet's procedure has no line {name!r}"
    pattern, expected = LINES[name]
    found = re.fullmatch(pattern, table[name])
    assert found, f"line {name!r} reads {table[name]!r}, which does not parse as {pattern!r}"
    for text, constant in zip(found.groups(), expected(), strict=True):
        # the datasheet rounds to the digits it gives
        decimals = len(text.split(".")[1]) if "." in text else 0
        assert float(text) == pytest.approx(constant, abs=0.5 * 10 ** -decimals), f"line {name!r}, {text}"
