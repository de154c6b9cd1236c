import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amebias import model, model_params
from amebias.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

R1 = 360.0
RE = 30.0
IREF = 20e-6


def ideal_junction(re=0.0, temp_c=27.0, beta=1e12):
    return {"n": 1.0, "saturation": 1e-17, "re": re, "beta": beta, "temp_c": temp_c}


def ideal_corner(replica_re=RE, stage_re=RE, servo_offset=0.0, temp_c=27.0):
    """Equal ideal junctions: only the replica and the stage carry RE, and beta is near infinite."""
    return {
        "temp_c": temp_c,
        "r1": R1,
        "rt": 50.0,
        "currents": {"i2": 10 * IREF, "ir1": IREF, "x": IREF},
        "servo_offset_v": servo_offset,
        "junctions": {
            "few": ideal_junction(temp_c=temp_c),
            "many": ideal_junction(temp_c=temp_c),
            "diode": ideal_junction(temp_c=temp_c),
            "replica": ideal_junction(replica_re, temp_c),
            "stage": ideal_junction(stage_re, temp_c),
        },
        "follower_ohm": 300.0,
        "vb_farad": 4.5e-12,
        "block_farad": 8.4e-12,
    }


def params_file(tmp_path, corner=None, sensitivities=True):
    corner = corner or ideal_corner()
    params = {"corner": corner, "temperatures": {"27": corner, "-40": ideal_corner(temp_c=-40.0)}}
    if sensitivities:
        params["sensitivities"] = {"loops": [{"target": "loop_a", "coefficient": -2.86},
                                             {"target": "loop_b", "coefficient": 1.24}],
                                   "copies": [{"target": "xampa.xm3", "predicted": 1.0}]}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return path


# KNOWN ANSWERS
def test_ideal_chain_error_is_ln10_over_2_3():
    # I1 = VT·ln10/(4.6·R1), D/x = RE/R1, so IBIAS = VT·ln10/(4.6·(R1 + RE)) against VT/(2·(R1 + RE))
    result = model.evaluate(ideal_corner())
    assert result["bias_error_pct"] == pytest.approx(100 * (2 * math.log(10) / 4.6 - 1), abs=1e-4)
    assert result["re_replica"] == pytest.approx(RE * 10 / 9, rel=1e-9)  # the diode below carries no RE here
    assert result["i1"] == pytest.approx(model.thermal_voltage(27.0) * math.log(10) / (4.6 * R1), rel=1e-9)


def test_replica_re_twice_the_stage_reads_low():
    # D doubles: IBIAS = I1·R1/(R1 + 2·RE) against a null at R1 + RE
    result = model.evaluate(ideal_corner(replica_re=2 * RE))
    expected = 2 * math.log(10) / 4.6 * (R1 + RE) / (R1 + 2 * RE) - 1
    assert result["bias_error_pct"] == pytest.approx(100 * expected, abs=1e-4)


def test_servo_offset_sign():
    # the stage's emitters sit offset above IBIAS·R1, so a positive offset raises IC
    base = model.evaluate(ideal_corner())
    high = model.evaluate(ideal_corner(servo_offset=+1e-3))
    low = model.evaluate(ideal_corner(servo_offset=-1e-3))
    step = 100 * 1e-3 / (base["ibias"] * R1)
    assert high["bias_error_pct"] - base["bias_error_pct"] == pytest.approx(step * (1 + base["bias_error_pct"] / 100), rel=1e-6)
    assert low["bias_error_pct"] < base["bias_error_pct"] < high["bias_error_pct"]


def test_flipped_stack_a_has_no_solution():
    corner = ideal_corner()
    corner["junctions"]["few"]["saturation"] = 1e-15  # the few junctions drawn larger than the many
    with pytest.raises(ModelError, match="stack A"):
        model.evaluate(corner)


def test_fit_recovers_junction():
    current = np.logspace(-7, -3, 400)
    vbe = 1.02 * model.thermal_voltage(27.0) * np.log(current / 2e-17) + 37.0 * current
    junction = model.fit_junction(vbe, current, current / 500, 27.0, 30e-6)
    assert junction.n == pytest.approx(1.02, rel=1e-6)
    assert junction.re == pytest.approx(37.0, rel=1e-4)
    assert junction.saturation == pytest.approx(2e-17, rel=1e-4)
    assert junction.beta == pytest.approx(500, rel=1e-9)


def test_fit_needs_points_near_its_current():
    current = np.logspace(-7, -6, 50)
    with pytest.raises(ModelError, match="sweep points"):
        model.fit_junction(current, current, current, 27.0, 1e-3)


def test_iip3_of_a_bare_junction():
    # no degeneration: the base amplitude at IIP3 is sqrt(8)·VT, and the 50 ohm termination halves the EMF
    stage = model.Junction(n=1.0, saturation=1e-17, re=0.0, beta=1e12, temp_c=27.0)
    tone = 2e-3
    spectrum = model.two_tone(stage, 1e-3, 50.0, 1e-3, 0.0, 1.0, 1.0, emf=tone)
    pin = 10 * math.log10(tone ** 2 / (8 * 50) / 1e-3)
    emf = 2 * math.sqrt(8) * model.thermal_voltage(27.0)
    expected = 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)
    assert model.iip3_dbm(spectrum, pin) == pytest.approx(expected, abs=0.05)


def test_iip3_rises_toward_the_null():
    corner = ideal_corner()
    null = model.evaluate(corner)["inull"]
    near, far = (model.iip3(corner, ic=null * factor) for factor in (1.02, 1.2))
    assert near > far + 6


# WORST OF A SWEEP
@pytest.mark.parametrize("values, worst", [({27.0: 5.0, -40.0: 9.0, 85.0: 3.0}, -40.0),
                                           ({27.0: 5.0, -40.0: 3.0, 85.0: 9.0}, 85.0),
                                           ({27.0: 5.0, -40.0: 1.0, 85.0: 8.0}, -40.0),
                                           ({27.0: 5.0, -40.0: 8.0, 85.0: 1.0}, 85.0)])
def test_largest_deviation_either_order(values, worst):
    deviation, found = model.largest_deviation(values, 27.0)
    assert found == worst
    assert deviation == pytest.approx(4.0)


def test_largest_deviation_needs_reference():
    with pytest.raises(ModelError, match="27"):
        model.largest_deviation({-40.0: 1.0, 85.0: 2.0}, 27.0)


# PARAMETER FILES
def test_missing_file(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.load(tmp_path / "none.json")
    assert model.main(["--params", str(tmp_path / "none.json")]) == 1


def test_garbled_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": {"r1": 360,')
    with pytest.raises(ModelError, match="not a parameter file"):
        model.load(path)
    assert model.main(["--params", str(path)]) == 1


def test_parameter_not_a_number(tmp_path):
    corner = ideal_corner()
    corner["r1"] = "three hundred"
    with pytest.raises(ModelError, match="not a number"):
        model.evaluate(corner)


def test_junction_missing(tmp_path):
    corner = ideal_corner()
    del corner["junctions"]["replica"]
    with pytest.raises(ModelError):
        model.evaluate(corner)


def test_cli_sweeps_and_draws(tmp_path, capsys):
    assert model.main(["--params", str(params_file(tmp_path)), "--temp", "-40:85", "--mc", "20"]) == 0
    text = capsys.readouterr().out
    assert " -40.0" in text and " 27.0" in text
    assert "sigma" in text


def test_cli_writes_csv(tmp_path):
    table = tmp_path / "temps.csv"
    assert model.main(["--params", str(params_file(tmp_path)), "--temp", "-40:85", "--csv", str(table)]) == 0
    lines = table.read_text().splitlines()
    assert lines[0] == "temp_c,bias_error_pct,iip3_dbm"
    assert [line.split(",")[0] for line in lines[1:]] == ["-40", "27"]


def test_cli_range_outside_the_file(tmp_path):
    assert model.main(["--params", str(params_file(tmp_path)), "--temp", "100:120"]) == 1


def test_mismatch_needs_sensitivities(tmp_path):
    params = model.load(params_file(tmp_path, sensitivities=False))
    with pytest.raises(ModelError, match="sensitivities"):
        model.mismatch(params, 10)


def test_mismatch_is_seeded_and_spreads(tmp_path):
    params = model.load(params_file(tmp_path))
    first, _ = model.mismatch(params, 50, seed=3)
    again, _ = model.mismatch(params, 50, seed=3)
    assert np.array_equal(first, again)
    # stack B's single replica and diode alone give 1.24 pp/mV of about 3.7 mV sigma
    assert 2.0 < first.std(ddof=1) < 12.0


# BENCH PARSING
def test_bench_probes_complete():
    lines = [f"probe {name} {-1e-5 * (index + 1):g}" for index, name in enumerate([*bench.DEVICES, "vce_replica", "vce_stage"])]
    probes = bench.read_probes("\n".join(lines))
    assert probes["i1"] == pytest.approx(1e-5)


def test_bench_probe_missing():
    lines = [f"probe {name} 1e-5" for name in list(bench.DEVICES)[1:]]
    with pytest.raises(bench.VariantError, match="i1"):
        bench.read_probes("\n".join(lines))


def test_bench_probe_garbled():
    with pytest.raises(bench.VariantError, match="unreadable"):
        bench.read_probes("probe i1 nan-ish")


# COMMITTED PARAMETER FILE
def run_model(cwd, *arguments):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "amebias.model", *arguments], cwd=cwd,
                          capture_output=True, text=True, env=environment)


def test_fresh_clone_reads_the_committed_file(tmp_path):
    run = run_model(tmp_path, "--temp", "-40:85", "--mc", "500")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == f"parameter file {model.COMMITTED_PARAMS} (committed)"
    assert lines[1].startswith("parameters from ")
    assert lines[2].split() == ["temp", "C", "IC", "mA", "null", "mA", "error", "%", "IIP3", "dBm"]
    rows = [line.split() for line in lines[3:-3]]
    assert [float(row[0]) for row in rows] == sorted(float(row[0]) for row in rows)
    assert float(rows[0][0]) == -40.0 and float(rows[-1][0]) == 85.0
    assert all(0.5 < float(row[1]) < 1.5 and abs(float(row[3])) < 10 for row in rows)
    assert lines[-3].startswith("mismatch, 500 draws, seed 7, at 27")
    sigma = float(re.search(r"sigma ([\d.]+) %", lines[-2])[1])
    assert 3.0 < sigma < 10.0
    assert lines[-1].startswith("IIP3: median ")


def test_committed_file_names_its_generator():
    params = json.loads(model.COMMITTED_PARAMS.read_text())
    assert params["generator"].startswith("python3 -m amebias.model_params ")
    assert "model bench" in params["source"]
    assert {row["target"] for row in params["sensitivities"]["loops"]} >= {"loop_a", "loop_b"}


def test_built_file_wins_over_the_committed_one(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "model_params.json").write_text(params_file(tmp_path).read_text())
    run = run_model(tmp_path, "--temp", "-40:85")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[0] == "parameter file build/model_params.json (built)"
    assert " -40.0" in run.stdout and " 27.0" in run.stdout


def test_given_file_wins_over_both(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "model_params.json").write_text("{}")
    path = params_file(tmp_path)
    run = run_model(tmp_path, "--params", str(path), "--temp", "-40:85")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[0] == f"parameter file {path} (given)"


def test_garbled_built_file_is_not_passed_over(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "model_params.json").write_text('{"corner": ')
    run = run_model(tmp_path)
    assert run.returncode == 1
    assert "build/model_params.json: not a parameter file" in run.stderr


# PARAMETER FILE GENERATOR
def sensitivity_file(tmp_path, **changes):
    record = {"source": "test table", "base_error_pct": 1.3,
              "loops": [{"target": "loop_a", "coefficient": -2.86}, {"target": "loop_b", "coefficient": 1.24}],
              "copies": [{"target": "xservo.xm4", "predicted": 0.93}]}
    record.update(changes)
    path = tmp_path / "recorded.json"
    path.write_text(json.dumps(record))
    return path


def test_generator_adds_recorded_sensitivities(tmp_path, capsys):
    bench_file = params_file(tmp_path, sensitivities=False)
    recorded = sensitivity_file(tmp_path)
    assert model_params.main([str(bench_file), "--recorded", str(recorded)]) == 0
    params = json.loads(capsys.readouterr().out)
    assert params["sensitivities"]["loops"][0] == {"target": "loop_a", "coefficient": -2.86}
    assert params["sensitivities"]["copies"] == [{"target": "xservo.xm4", "predicted": 0.93}]
    assert params["generator"] == f"python3 -m amebias.model_params {bench_file} --recorded {recorded}"
    assert "test table" in params["source"] and str(bench_file) in params["source"]
    assert params["corner"] == json.loads(bench_file.read_text())["corner"]


def test_generator_recorded_value_not_a_number(tmp_path, capsys):
    recorded = sensitivity_file(tmp_path, copies=[{"target": "xservo.xm4", "predicted": "large"}])
    assert model_params.main([str(params_file(tmp_path)), "--recorded", str(recorded)]) == 1
    assert "sensitivity missing or not a number" in capsys.readouterr().err


def test_generator_recorded_file_missing(tmp_path, capsys):
    assert model_params.main([str(params_file(tmp_path)), "--recorded", str(tmp_path / "none.json")]) == 1
    assert "none.json: file is missing" in capsys.readouterr().err


def test_generator_needs_one_source(tmp_path):
    with pytest.raises(SystemExit):
        model_params.main([str(params_file(tmp_path))])
    with pytest.raises(SystemExit):
        model_params.main([str(params_file(tmp_path)), str(tmp_path), "--targets", "base",
                           "--recorded", str(sensitivity_file(tmp_path))])
