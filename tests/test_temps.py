import os
import subprocess
import sys
from pathlib import Path

import pytest

from amebias import temps
from amebias.io import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

RUN_LOG = """
Circuit: * run at tt, 3.3 v, {temp} c

Doing analysis at TEMP = {temp}.000000 and TNOM = 27.000000

No. of Data Rows : 20319
ic_ma = {ic}
vce_max_v = 1.18
Reset re-loads circuit * run at tt, 3.3 v, {temp} c
"""

POST_LOG = """amebias.null: gm3 null at 836.68 mV drive, fit windows agree within 0.026 %
inull_ma = {inull}
bias_error_pct = {error}
"""


def corner(out, name, temp, ic, inull, error, post=True):
    folder = out / "spec" / "null" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(RUN_LOG.format(temp=temp, ic=ic))
    if post:
        (folder / "post.log").write_text(POST_LOG.format(inull=inull, error=error))
    return folder


def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "amebias.temps", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ))


# KNOWN TABLE
def test_rows_sorted_by_temperature(tmp_path):
    corner(tmp_path, "temp_85", 85, 1.04, 1.03, 1.0)
    corner(tmp_path, "temp_m40", -40, 0.95, 0.94, 1.5)
    corner(tmp_path, "temp_27", 27, 1.01, 1.0, 1.3)
    found = temps.rows(tmp_path)
    assert [row["temp_c"] for row in found] == [-40, 27, 85]
    assert found[0]["ic_ma"] == pytest.approx(0.95)
    assert found[0]["inull_ma"] == pytest.approx(0.94)
    assert found[2]["bias_error_pct"] == pytest.approx(1.0)


def test_command_line_writes_csv(tmp_path):
    corner(tmp_path, "temp_m10", -10, 0.982, 0.9687, 1.37031)
    result = cli(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["temp_c,bias_error_pct,ic_ma,inull_ma", "-10,1.37031,0.982,0.9687"]


# BROKEN RUNS
def test_missing_post_log(tmp_path):
    corner(tmp_path, "temp_55", 55, 1.03, 1.01, 1.2, post=False)
    with pytest.raises(MeasurementError, match="post.log: file is missing"):
        temps.rows(tmp_path)


def test_missing_figure(tmp_path):
    folder = corner(tmp_path, "temp_55", 55, 1.03, 1.01, 1.2)
    (folder / "post.log").write_text("inull_ma = 1.01\n")
    with pytest.raises(MeasurementError, match="bias_error_pct"):
        temps.rows(tmp_path)


def test_missing_out_folder(tmp_path):
    result = cli(str(tmp_path / "nowhere"))
    assert result.returncode == 1
    assert "folder does not exist" in result.stderr
