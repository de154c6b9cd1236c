import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amebias import null
from amebias.io import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
THERMAL_V = 1.380649e-23 * 300.15 / 1.602176634e-19
NULL_A = THERMAL_V / (2 * 12.9)  # IC R = VT/2 of the ideal case


def cli(*arguments, folder=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "amebias.null", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def figures(stdout):
    lines = stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines), stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def failure(folder):
    with pytest.raises(MeasurementError) as caught:
        null.measure(folder)
    return str(caught.value)


def write(path, text):
    path.write_text(text)
    return path


# KNOWN NULL
def test_ideal_null_current():
    result = null.measure(CASES / "null_ideal")
    assert result["inull_ma"] == pytest.approx(NULL_A * 1e3, rel=0.005)
    assert result["bias_error_pct"] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("span", [0.011, 0.015, 0.021, 0.031, 0.041])
def test_null_insensitive_to_window(monkeypatch, span):
    monkeypatch.setattr(null, "FIT_SPAN_V", span)
    drive, collector, step = null.transfer(CASES / "null_ideal" / "null_dc.txt")
    _, current = null.null_point(drive, collector, step)
    assert current == pytest.approx(NULL_A, rel=0.001)


def test_command_line_prints_two_figures():
    run = cli("--dir", str(CASES / "null_ideal"))
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert set(result) == {"inull_ma", "bias_error_pct"}
    assert result["inull_ma"] == pytest.approx(NULL_A * 1e3, rel=0.005)


def test_run_folder_from_environment():
    run = cli(folder=CASES / "null_ideal")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["bias_error_pct"] == pytest.approx(5.0, abs=0.1)


def test_no_run_folder():
    run = cli()
    assert run.returncode != 0
    assert run.stdout == ""
    assert "SIGNOFF_DIR" in run.stderr


# NO ANSWER
def test_flipped_sign_has_no_null():
    assert "no null" in failure(CASES / "null_flipped")


def test_two_nulls_are_ambiguous():
    assert "ambiguous" in failure(CASES / "null_double")


def test_null_near_sweep_end(tmp_path):
    lines = (CASES / "null_ideal" / "null_dc.txt").read_text().splitlines()
    write(tmp_path / "null_dc.txt", "\n".join(lines[:90]) + "\n")
    shutil.copy(CASES / "null_ideal" / "ic.txt", tmp_path)
    assert "no null inside the sweep" in failure(tmp_path)


def test_unnegated_current(tmp_path):
    drive, collector = np.loadtxt(CASES / "null_ideal" / "null_dc.txt", skiprows=1).T
    rows = "".join(f" {v:.10e} {-i:.10e}\n" for v, i in zip(drive, collector))
    write(tmp_path / "null_dc.txt", " v-sweep i(vc)\n" + rows)
    shutil.copy(CASES / "null_ideal" / "ic.txt", tmp_path)
    assert "-i(vc)" in failure(tmp_path)


# BAD INPUTS
def test_garbled_file():
    run = cli("--dir", str(CASES / "null_garbled"))
    assert run.returncode == 1
    assert run.stdout == ""
    assert "null_dc.txt, line 40" in run.stderr


def test_missing_transfer(tmp_path):
    shutil.copy(CASES / "null_ideal" / "ic.txt", tmp_path)
    run = cli("--dir", str(tmp_path))
    assert run.returncode == 1
    assert "null_dc.txt: file is missing" in run.stderr


def test_missing_bias_current(tmp_path):
    shutil.copy(CASES / "null_ideal" / "null_dc.txt", tmp_path)
    assert "ic.txt: file is missing" in failure(tmp_path)


def test_wrong_column_count(tmp_path):
    write(tmp_path / "null_dc.txt", " v-sweep ic\n 7.0e-01 1.0e-03\n 7.01e-01 1.1e-03 5\n")
    assert "line 3: 3 values under 2 columns" in failure(tmp_path)


def test_second_sweep_block(tmp_path):
    write(tmp_path / "null_dc.txt", " v-sweep ic\n 7.0e-01 1.0e-03\n\n 7.0e-01 1.0e-03\n\n")
    assert "line 3: empty line" in failure(tmp_path)


def test_header_missing(tmp_path):
    write(tmp_path / "null_dc.txt", " 7.0e-01 1.0e-03\n 7.01e-01 1.1e-03\n")
    assert "line 1" in failure(tmp_path)


def test_uneven_sweep(tmp_path):
    write(tmp_path / "null_dc.txt", " v-sweep ic\n" + "".join(
        f" {v:e} {1e-3 + v:e}\n" for v in [0.70, 0.701, 0.703, 0.704]))
    assert "not uniform" in failure(tmp_path)
