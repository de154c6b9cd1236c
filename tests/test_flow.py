import subprocess
import sys
from pathlib import Path

import pytest

from amebias import flow
from amebias.io import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CLEAN = CASES / "flow_clean"  # excerpts of the reports that make flow wrote for ctrl
GARBLED = CASES / "flow_garbled"


def arguments(folder, **replaced):
    names = {
        "sta_slow": "sta_slow.log",
        "sta_fast": "sta_fast.log",
        "route_metrics": "5_2_route.json",
        "route_log": "5_2_route.log",
        "antennas": "antennas.log",
    }
    paths = {key: str(folder / name) for key, name in names.items()}
    paths.update({key: str(path) for key, path in replaced.items()})
    return [f"--{key.replace('_', '-')}={path}" for key, path in paths.items()]


def cli(argument_list):
    return subprocess.run([sys.executable, "-m", "amebias.flow", *argument_list], cwd=ROOT,
                          capture_output=True, text=True)


# KNOWN REPORTS
def test_clean_run():
    result = cli(arguments(CLEAN))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["slack_slow_ns = 0.1902", "slack_fast_ns = 0.0805", "violations = 0"]


def test_violations_and_negative_slack():
    folder = CASES / "flow_violations"
    assert flow.worst_slack(folder / "sta_slow.log") == pytest.approx(-0.25)
    assert flow.worst_slack(folder / "sta_fast.log") == pytest.approx(-0.01)
    assert flow.route_violations(folder / "5_2_route.json", folder / "5_2_route.log") == 3  # last iteration
    assert flow.antenna_violations(folder / "antennas.log") == 2  # nets, not pins
    result = cli(arguments(folder))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "violations = 5"


# MISSING REPORT
def test_missing_report_fails():
    result = cli(arguments(CASES / "flow_missing"))
    assert result.returncode == 1
    assert "sta_fast.log: file is missing" in result.stderr
    assert result.stdout == ""


# GARBLED REPORTS
@pytest.mark.parametrize("name, message", [
    ("sta_cut.log", "no 'worst slack min' line"),
    ("sta_unconstrained.log", "no path is constrained"),
    ("sta_letter.log", "is not a number"),
    ("sta_twice.log", "reported twice"),
])
def test_garbled_timing_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        flow.worst_slack(GARBLED / name)


@pytest.mark.parametrize("metrics, log, message", [
    ("route_cut.json", None, "not JSON"),
    ("route_no_metric.json", None, "no detailedroute__route__drc_errors"),
    ("route_disagrees.json", None, "gives 2"),
    (None, "route_no_count.log", "no 'Number of violations' line"),
])
def test_garbled_routing_fails(metrics, log, message):
    metrics_path = GARBLED / metrics if metrics else CLEAN / "5_2_route.json"
    log_path = GARBLED / log if log else CLEAN / "5_2_route.log"
    with pytest.raises(MeasurementError, match=message):
        flow.route_violations(metrics_path, log_path)


def test_antenna_log_without_count_fails():
    with pytest.raises(MeasurementError, match="found 0"):
        flow.antenna_violations(GARBLED / "antennas_none.log")


def test_garbled_report_fails_on_the_command_line():
    result = cli(arguments(CLEAN, route_metrics=GARBLED / "route_cut.json"))
    assert result.returncode == 1
    assert result.stdout == ""
