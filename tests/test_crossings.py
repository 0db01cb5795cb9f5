"""Known-answer tests of the crossing table's reading of signoff's table."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("crossing_table", Path(__file__).resolve().parent.parent / "crossings" / "table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

ROWS = [
    "| Peaking at the trimmed code | at most 1.5 | 0.6464 | dB | ss_cold_high_supply | 0.19 | 0.6464 | met on the schematic |",
    "| Output DC level, every trim code | at least 0.3, at most 1.1 | 0.61079 | V | ff_hot_high_rc | 0.61 | 0.71 | met on the schematic |",
]


def write(folder, lines):
    path = folder / "table.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rows_of_a_signoff_table(tmp_path):
    rows = table.table_rows(write(tmp_path, [table.HEADER, "|---|---|---|---|---|---|---|---|", *ROWS]))
    assert rows["Peaking at the trimmed code"] == ("at most 1.5", "0.6464", "dB", "met on the schematic")
    assert rows["Output DC level, every trim code"][1] == "0.61079"


def test_garbled_line_fails(tmp_path):
    with pytest.raises(SystemExit):
        table.table_rows(write(tmp_path, [table.HEADER, "|---|---|---|---|---|---|---|---|", ROWS[0], "| cut short | 1 |"]))


def test_table_without_header_or_rows_fails(tmp_path):
    with pytest.raises(SystemExit):
        table.table_rows(write(tmp_path, ROWS))
    with pytest.raises(SystemExit):
        table.table_rows(write(tmp_path, [table.HEADER, "|---|---|---|---|---|---|---|---|"]))


def test_margin_to_the_nearest_bound_in_either_order():
    assert table.margin_db("at most 1.5", "0.6464", "dB") == pytest.approx(0.8536)
    assert table.margin_db("at least 1.0, at most 2.0", "1.9", "dB") == pytest.approx(0.1)
    assert table.margin_db("at least 1.0, at most 2.0", "1.1", "dB") == pytest.approx(0.1)
    assert table.margin_db("at least 1.2", "0.9", "dB") == pytest.approx(0.3)


def test_margin_only_for_decibel_rows_with_a_bound():
    assert table.margin_db("at most 1", "0.6", "uA") is None
    assert table.margin_db("no limit", "0.68", "dB") is None
