import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from amebias import mismatch
from amebias.io import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

PMOS_80 = {"model": "sg13_hv_pmos", "w": 20e-6, "l": 4e-6, "gm": 1e-4, "ids": -1e-5}  # gm/ID 10
SERVO_PAIR = {"model": "sg13_hv_pmos", "w": 160e-6, "l": 4e-6, "gm": 7.0e-5, "ids": -4.55e-6}


def write(folder, name, record):
    (folder / name).mkdir(parents=True)
    (folder / name / "variant.json").write_text(json.dumps(record))


def split_runs(folder, values):
    for group, errors in values.items():
        for index, error in enumerate(errors):
            sections = {"cornermoshv.lib": "mos_tt_mismatch" if group in ("mos", "all") else "mos_tt",
                        "cornerhbt.lib": "hbt_typ_mismatch" if group in ("npn", "all") else "hbt_typ"}
            write(folder, f"{group}_{index}", {"mode": "split", "group": group, "seed": str(70001 + index),
                                                "sections": sections, "figures": {"bias_error_pct": error}})


def base_probes():
    return {"xbiasa.xm1": PMOS_80, "xmul.xmd": {**PMOS_80, "model": "sg13_hv_nmos"},
            "xservo.xm1": SERVO_PAIR, "xservo.xm2": SERVO_PAIR}


def inject_runs(folder, changes, base_error=2.0, probes=None):
    write(folder, "base", {"mode": "inject", "target": "base", "kind": "base", "step": 0, "unit": "",
                           "probes": base_probes() if probes is None else probes,
                           "figures": {"bias_error_pct": base_error, "inull_ma": 1.0}})
    for target, change in changes.items():
        loop = target.startswith("loop")
        step = 0.1 if target == "loop_servo" else 1.0
        write(folder, target, {"mode": "inject", "target": target, "kind": "loop" if loop else "copy",
                               "step": step, "unit": "mV" if loop else "%",
                               "figures": {"bias_error_pct": base_error + change, "inull_ma": 1.0001}})


# SPLIT
def test_split_mean_and_sigma(tmp_path):
    split_runs(tmp_path, {"mos": [1.0, 2.0, 3.0, 6.0], "npn": [-1.0, 1.0, -1.0, 1.0]})
    table = mismatch.split(tmp_path, ["mos", "npn"], 4)
    assert [row["group"] for row in table] == ["mos", "npn"]
    assert table[0]["mean"] == pytest.approx(3.0)
    assert table[0]["sigma"] == pytest.approx(math.sqrt(14 / 3))
    assert (table[0]["least"], table[0]["greatest"]) == (1.0, 6.0)
    assert table[1]["mean"] == pytest.approx(0.0)
    assert table[1]["sigma"] == pytest.approx(math.sqrt(4 / 3))
    assert table[1]["kept"] == ["hbt_typ_mismatch"]


def test_split_missing_seed_fails(tmp_path):
    split_runs(tmp_path, {"mos": [1.0, 2.0, 3.0]})
    with pytest.raises(MeasurementError, match="3 runs on 3 seeds, expected 4"):
        mismatch.split(tmp_path, ["mos"], 4)


def test_split_group_without_mismatch_fails(tmp_path):
    split_runs(tmp_path, {"passive": [1.0, 2.0]})
    with pytest.raises(MeasurementError, match="no run kept a mismatch library"):
        mismatch.split(tmp_path, ["passive"], 2)


def test_split_stray_group_fails(tmp_path):
    split_runs(tmp_path, {"mos": [1.0, 2.0], "all": [0.0, 1.0]})
    with pytest.raises(MeasurementError, match="not asked for: all"):
        mismatch.split(tmp_path, ["mos"], 2)


def test_split_garbled_record_fails(tmp_path):
    split_runs(tmp_path, {"mos": [1.0, 2.0]})
    (tmp_path / "mos_1" / "variant.json").write_text('{"mode": "split", "group": "mos", "fig')
    with pytest.raises(MeasurementError, match="unreadable"):
        mismatch.split(tmp_path, ["mos"], 2)


def test_split_garbled_figure_fails(tmp_path):
    split_runs(tmp_path, {"mos": [1.0, "2.O"]})
    with pytest.raises(MeasurementError, match="no figure bias_error_pct"):
        mismatch.split(tmp_path, ["mos"], 2)


def test_split_without_runs_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no split runs"):
        mismatch.split(tmp_path, ["mos"], 10)


# INJECTION
def test_copy_coefficient_and_sigma(tmp_path):
    inject_runs(tmp_path, {"xbiasa.xm1": 0.8})
    row = mismatch.inject(tmp_path, ["base", "xbiasa.xm1"])["copies"][0]
    threshold = 4.5 / math.sqrt(80)
    assert row["coefficient"] == pytest.approx(0.8)
    assert row["gm_id"] == pytest.approx(10.0)
    assert row["threshold"] == pytest.approx(threshold)
    assert row["device_sigma"] == pytest.approx(math.hypot(10 * threshold * 0.1, 0.4 / math.sqrt(80)))
    assert row["predicted"] == pytest.approx(0.8 * row["device_sigma"])
    assert row["null_move"] == pytest.approx(0.01)


def test_nmos_uses_its_own_sigma(tmp_path):
    inject_runs(tmp_path, {"xmul.xmd": -1.0})
    row = mismatch.inject(tmp_path, ["xmul.xmd"])["copies"][0]
    threshold = 7.0 / math.sqrt(80)
    assert row["device_sigma"] == pytest.approx(math.hypot(10 * threshold * 0.1, 0.5 / math.sqrt(80)))
    assert row["predicted"] == pytest.approx(row["device_sigma"])


def test_loop_coefficient_per_millivolt(tmp_path):
    inject_runs(tmp_path, {"loop_b": -1.5, "loop_servo": -0.84})
    result = mismatch.inject(tmp_path, ["loop_b", "loop_servo"])
    assert result["copies"] == [] and result["total"] == 0
    coefficients = {row["target"]: row["coefficient"] for row in result["loops"]}
    assert coefficients == pytest.approx({"loop_b": -1.5, "loop_servo": -8.4})


@pytest.mark.parametrize("first, second", [(0.5, 2.0), (2.0, 0.5)])
def test_largest_contributor_first(tmp_path, first, second):
    inject_runs(tmp_path, {"xbiasa.xm1": first, "xmul.xmd": -second})
    result = mismatch.inject(tmp_path, ["base", "xbiasa.xm1", "xmul.xmd"])
    predicted = [row["predicted"] for row in result["copies"]]
    assert predicted == sorted(predicted, reverse=True)
    assert result["copies"][0]["target"] == ("xbiasa.xm1" if first > second else "xmul.xmd")
    assert result["total"] == pytest.approx(math.hypot(*predicted))


def test_servo_loop_checks_its_pair(tmp_path):
    gm_id = 7.0e-5 / 4.55e-6
    inject_runs(tmp_path, {"loop_servo": -0.84, "xservo.xm1": 5.47, "xservo.xm2": -5.47})
    result = mismatch.inject(tmp_path, ["loop_servo", "xservo.xm1", "xservo.xm2"])
    rows = result["copies"] + result["loops"]
    assert mismatch.loop_check(rows, "loop_servo") == pytest.approx((8.4, 5.47 * gm_id * 0.1))
    assert mismatch.loop_check(rows, "loop_a") is None


def test_missing_base_fails(tmp_path):
    inject_runs(tmp_path, {"xbiasa.xm1": 0.8})
    (tmp_path / "base" / "variant.json").unlink()
    with pytest.raises(MeasurementError, match="no run of base"):
        mismatch.inject(tmp_path, ["xbiasa.xm1"])


def test_missing_injection_fails(tmp_path):
    inject_runs(tmp_path, {"xbiasa.xm1": 0.8})
    with pytest.raises(MeasurementError, match="no run of loop_a"):
        mismatch.inject(tmp_path, ["base", "xbiasa.xm1", "loop_a"])


def test_garbled_operating_point_fails(tmp_path):
    inject_runs(tmp_path, {"xbiasa.xm1": 0.8}, probes={"xbiasa.xm1": {**PMOS_80, "w": "20u?"}})
    with pytest.raises(MeasurementError, match="unreadable operating point for xbiasa.xm1"):
        mismatch.inject(tmp_path, ["xbiasa.xm1"])


def test_device_without_current_fails(tmp_path):
    inject_runs(tmp_path, {"xbiasa.xm1": 0.8}, probes={"xbiasa.xm1": {**PMOS_80, "ids": 0.0}})
    with pytest.raises(MeasurementError, match="carrying 0 A"):
        mismatch.inject(tmp_path, ["xbiasa.xm1"])


def test_unknown_loop_fails(tmp_path):
    inject_runs(tmp_path, {"loop_c": 1.0})
    with pytest.raises(MeasurementError, match="no amplifier known for loop loop_c"):
        mismatch.inject(tmp_path, ["loop_c"])


def test_record_without_step_fails(tmp_path):
    inject_runs(tmp_path, {"xbiasa.xm1": 0.8})
    path = tmp_path / "xbiasa.xm1" / "variant.json"
    record = json.loads(path.read_text())
    record["step"] = None
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError, match="not an injection"):
        mismatch.inject(tmp_path, ["xbiasa.xm1"])


# COMMAND LINE
def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "amebias.mismatch", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_prints_contributors(tmp_path):
    inject_runs(tmp_path, {"xbiasa.xm1": 0.8, "xmul.xmd": -1.5, "loop_b": -1.5})
    run = cli("inject", str(tmp_path), "--targets", "base,loop_b,xbiasa.xm1,xmul.xmd")
    assert run.returncode == 0, run.stderr
    assert "largest 2 contributors:" in run.stdout
    assert run.stdout.index("  xmul.xmd") < run.stdout.index("  xbiasa.xm1")


def test_command_line_failure(tmp_path):
    split_runs(tmp_path, {"mos": [1.0]})
    run = cli("split", str(tmp_path), "--groups", "mos", "--samples", "10")
    assert run.returncode == 1
    assert run.stdout == ""
    assert "expected 10" in run.stderr
