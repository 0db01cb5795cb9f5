"""Constants that plain decks repeat from prodtest, since a deck cannot import them."""

import re
from pathlib import Path

import pytest

from prodtest import trim

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    number, suffix = re.fullmatch(r"([0-9.]+)([fpnum]?)", text).groups()
    return float(number) * SUFFIXES.get(suffix, 1.0)


def only(pattern, path):
    found = re.findall(pattern, (BENCHES / path).read_text(), re.MULTILINE)
    assert len(found) == 1, f"{path}: expected one line matching {pattern!r}, found {len(found)}"
    return found[0]


def test_test_entry_waits_as_the_procedure_does():
    assert value(only(r"^\.param entry=\S+ wait=(\S+)$", "test_entry.spice")) == pytest.approx(trim.ENTRY_WAIT)


def test_test_entry_steps_with_the_procedure_edge():
    edge = value(only(r"^vdrive drive 0 pwl\(0 0 \{step\} 0 \{step \+ (\S+)\} 20\)$", "test_entry.spice"))
    assert edge == pytest.approx(trim.STEP_EDGE, abs=0.05e-12)


def test_bench_tester_block_is_the_procedure_block():
    assert value(only(r"^ccouple pad term (\S+)$", "photodiode.spice")) == pytest.approx(trim.ENTRY_BLOCK)
