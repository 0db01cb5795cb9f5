"""The model's own testbench in Icarus."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "habfcg_model.sv", ROOT / "model" / "habfcg_model_tb.sv"]


def test_model_testbench_passes(tmp_path):
    binary = tmp_path / "tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert "PASS" in ran.stdout.splitlines()
    assert "FAIL" not in ran.stdout


def test_model_run_compiles(tmp_path):
    built = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "run.vvp"),
                            str(ROOT / "model" / "habfcg_model.sv"), str(ROOT / "model" / "habfcg_model_run.sv")],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr


def test_model_run_without_parameters_fails(tmp_path):
    binary = tmp_path / "run.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "habfcg_model.sv"),
                    str(ROOT / "model" / "habfcg_model_run.sv")], check=True, timeout=120)
    ran = subprocess.run(["vvp", "-n", str(binary), "+mode=impulse", f"+folder={tmp_path}"],
                         capture_output=True, text=True, timeout=60)
    assert ran.returncode != 0
