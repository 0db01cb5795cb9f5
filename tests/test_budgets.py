"""Known-answer tests of the gain and noise budgets' reading of their runs."""

import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("budgets", ROOT / "doc" / "budgets.py")
budgets = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budgets)


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# gain

def test_product_of_the_stages_against_the_kept_code():
    stages = budgets.gain_budget(CASES / "budget_gain.log", CASES / "budget_ac.log")
    assert stages["product_ohm"] == pytest.approx(720)
    assert stages["product_dbohm"] == pytest.approx(57.14665, abs=1e-4)
    assert stages["ac_dbohm"] == pytest.approx(57.14665)
    assert stages["x_gain"] == pytest.approx(6.5)


def test_product_off_the_ac_bench_fails(tmp_path):
    ac = edited(tmp_path, "budget_ac.log", "zt_dbohm = 5.7146650000e+01", "zt_dbohm = 5.7246650000e+01")
    with pytest.raises(budgets.BudgetError, match="ac bench"):
        budgets.gain_budget(CASES / "budget_gain.log", ac)


def test_ac_bench_with_a_code_missing_fails(tmp_path):
    ac = edited(tmp_path, "budget_ac.log", "zt_dbohm = 5.7600000000e+01\n", "")
    with pytest.raises(budgets.BudgetError, match="printed 7 times"):
        budgets.gain_budget(CASES / "budget_gain.log", ac)


def test_garbled_gain_figure_fails():
    with pytest.raises(budgets.BudgetError, match="share_m1"):
        budgets.gain_budget(CASES / "budget_gain_garbled.log", CASES / "budget_ac.log")


def test_missing_gain_figure_or_run_fails(tmp_path):
    gain = edited(tmp_path, "budget_gain.log", "zo_ohm = 1.0000000000e+03\n", "")
    with pytest.raises(budgets.BudgetError, match="zo_ohm"):
        budgets.gain_budget(gain, CASES / "budget_ac.log")
    with pytest.raises(budgets.BudgetError):
        budgets.gain_budget(tmp_path / "absent.log", CASES / "budget_ac.log")


def test_nan_figure_fails(tmp_path):
    gain = edited(tmp_path, "budget_gain.log", "buffer_gain = 9.0000000000e-01", "buffer_gain = nan")
    with pytest.raises(budgets.BudgetError, match="buffer_gain"):
        budgets.gain_budget(gain, CASES / "budget_ac.log")


# noise

def test_groups_add_their_devices_squares():
    total, groups = budgets.noise_budget(CASES / "budget_noise.log")
    assert total == pytest.approx(0.565685, abs=1e-6)
    assert math.sqrt(groups["M4 (sink)"]) == pytest.approx(0.5)
    assert math.sqrt(groups["M5 and trim_array"]) == pytest.approx(math.sqrt(0.05))
    assert math.sqrt(groups["buffer"]) == pytest.approx(0.1)
    assert math.sqrt(groups[budgets.PHOTODIODE]) == pytest.approx(0.1)
    assert groups[budgets.BENCH_PINS] == 0


def test_noise_sources_of_a_device_are_not_counted_again():
    _, devices = budgets.device_noise(CASES / "budget_noise.log")
    assert "m.xdut.xcore.xm4_0.msky130_fd_pr__nfet_01v8" in devices
    assert not any(name.endswith((".id", ".1overf", "_thermal", "_1overf")) for name in devices)
    assert len(devices) == 8


def test_groups_short_of_the_total_fail(tmp_path):
    noise = edited(tmp_path, "budget_noise.log", "noise_ua = 5.6568542495e-01", "noise_ua = 6.0e-01")
    with pytest.raises(budgets.BudgetError, match="add up"):
        budgets.noise_budget(noise)


def test_extracted_core_devices_fail(tmp_path):
    noise = edited(tmp_path, "budget_noise.log", "xcore.xm5.msky130", "xcore.x9.msky130")
    with pytest.raises(budgets.BudgetError, match="no group"):
        budgets.noise_budget(noise)


def test_garbled_or_missing_noise_run_fails(tmp_path):
    with pytest.raises(budgets.BudgetError, match="xm5"):
        budgets.noise_budget(CASES / "budget_noise_garbled.log")
    with pytest.raises(budgets.BudgetError):
        budgets.noise_budget(tmp_path / "absent.log")


def test_run_without_device_contributions_fails(tmp_path):
    path = tmp_path / "total_only.log"
    path.write_text("inoise_total = 5.9e-01\nonoise_total = 5.1e-04\nnoise_ua = 5.9e-01\n")
    with pytest.raises(budgets.BudgetError, match="no device"):
        budgets.noise_budget(path)


def test_groups_of_blocks_and_bench_parts():
    assert budgets.group_of("m.xdut.xcore.xm1_7.msky130_fd_pr__nfet_01v8_lvt") == "M1 and M3"
    assert budgets.group_of("m.xdut.xcore.xm1d_7.msky130_fd_pr__nfet_01v8_lvt") == "bias lines, filters and replicas"
    assert budgets.group_of("r.xdut.xcore.xr2.x0.rbody") == "M2 and R2"
    assert budgets.group_of("r.xdut.xcore.xr2c.x0.rbody") == "bias lines, filters and replicas"
    assert budgets.group_of("m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt") == "bias block"
    assert budgets.group_of("r.xdut.xobserve.xr1.x0.rbody") == "xobserve block"
    assert budgets.group_of("rten") == budgets.BENCH_PINS


# document

def runs_from_cases(folder):
    for corner in budgets.GAIN_CORNERS:
        for bench, case in (("budget_gain", "budget_gain.log"), ("ac", "budget_ac.log")):
            target = budgets.run_log(folder, "gain", bench, corner)
            target.parent.mkdir(parents=True)
            shutil.copy(CASES / case, target)
    for corner in budgets.NOISE_CORNERS:
        for run in ("noise_schematic", "noise"):
            target = budgets.run_log(folder, run, "budget_noise", corner)
            target.parent.mkdir(parents=True)
            shutil.copy(CASES / "budget_noise.log", target)


def test_document_names_its_generator_and_runs(tmp_path):
    runs_from_cases(tmp_path)
    text = budgets.document(tmp_path, "abc1234")
    first = text.splitlines()[0]
    assert first.startswith("<!-- Generated by doc/budgets.py") and "abc1234" in first and str(tmp_path) in first
    assert "| M4 (sink) | 0.5000 | 78.1 % | 0.5000 | 78.1 % |" in text
    assert "| product of share, impedance and buffer | dBΩ | 57.147 | 57.147 |" in text


def test_missing_corner_stops_the_document(tmp_path):
    runs_from_cases(tmp_path)
    budgets.run_log(tmp_path, "noise", "budget_noise", "ff_hot").unlink()
    with pytest.raises(SystemExit):
        budgets.main([str(tmp_path), str(tmp_path / "budgets.md")])
    assert not (tmp_path / "budgets.md").exists()
