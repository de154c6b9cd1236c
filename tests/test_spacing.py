import os
import subprocess
import sys
from pathlib import Path

import pytest

from amebias import spacing
from amebias.io import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def output(iip3, alone=8.9):
    return (f"ic_ma = 0.98\niip3_dbm = {iip3}\nfloor_dbc = -115\nim3_dbc = -68.2\nvbase_tone_mv = 9.6\n"
            "ic_drift_pct = -0.004\ndrift_sideband_dbc = -104\n"
            f"iip3_alone_dbm = {alone}\nim3_alone_dbc = -77.8\nfloor_alone_dbc = -120\n"
            f"iip3_loss_db = {alone - iip3:.4g}\n")


def runs(folder, outputs):
    """One run folder a post script output, named as signoff sim names a sweep of spacing."""
    for name, text in outputs.items():
        (folder / name).mkdir(parents=True)
        if text is not None:
            (folder / name / "post.log").write_text(text)
    return folder


def cli(*arguments):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "amebias.spacing", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


# KNOWN TABLE
def test_rows_in_corner_and_spacing_order(tmp_path):
    folder = runs(tmp_path, {"slow_spacing_2000000.0": output(-3.5), "typ_spacing_20000000.0": output(0.8),
                             "typ_spacing_2000000.0": output(-1.2), "typ_spacing_5000000.0": output(0.1)})
    found = spacing.runs(folder)
    assert [(corner, hertz) for corner, hertz, _ in found] == [
        ("typ", 2e6), ("typ", 5e6), ("typ", 20e6), ("slow", 2e6)]
    assert [figures["iip3_dbm"] for _, _, figures in found] == [-1.2, 0.1, 0.8, -3.5]


def test_printed_table(tmp_path):
    run = cli(str(runs(tmp_path, {"typ_spacing_5000000.0": output(0.1)})))
    assert run.returncode == 0, run.stderr
    header, row = run.stdout.splitlines()
    assert header.split()[:5] == ["corner", "spacing_mhz", "iip3_dbm", "iip3_alone_dbm", "iip3_loss_db"]
    assert row.split()[:5] == ["typ", "5", "0.1", "8.9", "8.8"]


# FAILED RUNS
def test_failed_run_is_listed(tmp_path):
    run = cli(str(runs(tmp_path, {"typ_spacing_5000000.0": output(0.1), "slow_spacing_2000000.0": None})))
    assert run.returncode == 1
    assert run.stdout.splitlines()[2].split()[:4] == ["slow", "2", "no", "figures,"]


def test_run_without_the_stage_alone_is_listed(tmp_path):
    # A post script from before the stage alone was added prints no iip3_alone_dbm.
    partial = "".join(line + "\n" for line in output(0.1).splitlines() if "alone" not in line and "loss" not in line)
    run = cli(str(runs(tmp_path, {"typ_spacing_1000000.0": partial, "typ_spacing_2000000.0": output(-7.6)})))
    assert run.returncode == 1
    rows = run.stdout.splitlines()[1:]
    assert rows[0].split()[:4] == ["typ", "1", "no", "figures,"]
    assert rows[1].split()[:5] == ["typ", "2", "-7.6", "8.9", "16.5"]


def test_no_run_folders(tmp_path):
    (tmp_path / "typ").mkdir()
    with pytest.raises(MeasurementError, match="no CORNER_spacing_VALUE run folders"):
        spacing.runs(tmp_path)
