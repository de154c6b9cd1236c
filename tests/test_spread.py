import os
import subprocess
import sys
from pathlib import Path

import pytest

from amebias import spread
from amebias.io import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def samples(folder, outputs):
    """One sample folder a post script output, numbered as signoff sim numbers seed 7."""
    for number, text in enumerate(outputs, start=70001):
        sample = folder / f"typ_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(text)
    return folder


def output(inull, error):
    return f"amebias.null: gm3 null at 770.34 mV drive, fit windows agree within 0.006 %\n" \
           f"inull_ma = {inull}\nbias_error_pct = {error}\n"


def cli(*arguments):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "amebias.spread", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def failure(folder, names=("inull_ma", "bias_error_pct")):
    with pytest.raises(MeasurementError) as caught:
        spread.sample_values(folder, names)
    return str(caught.value)


# KNOWN ANSWER
def test_known_spread(tmp_path):
    folder = samples(tmp_path, [output(1.0, 2.0), output(2.0, -4.0), output(3.0, 6.0), output(4.0, 0.0)])
    values = spread.sample_values(folder, ["inull_ma", "bias_error_pct"])
    inull = spread.spread(values["inull_ma"])
    assert inull["mean"] == pytest.approx(2.5)
    assert inull["sigma"] == pytest.approx((5 / 3) ** 0.5)  # n - 1, not n
    assert (inull["min"], inull["max"]) == (1.0, 4.0)
    error = spread.spread(values["bias_error_pct"])
    assert error["mean"] == pytest.approx(1.0)
    assert error["sigma"] == pytest.approx((52 / 3) ** 0.5)
    assert (error["min"], error["max"]) == (-4.0, 6.0)


@pytest.mark.parametrize("order", [(0.9, 1.1), (1.1, 0.9)])
def test_unequal_values_either_order(tmp_path, order):
    folder = samples(tmp_path, [output(value, -value) for value in order])
    values = spread.sample_values(folder, ["inull_ma", "bias_error_pct"])
    assert spread.spread(values["inull_ma"])["min"] == 0.9
    assert spread.spread(values["inull_ma"])["max"] == 1.1
    assert spread.spread(values["bias_error_pct"])["min"] == -1.1
    assert spread.spread(values["bias_error_pct"])["max"] == -0.9


def test_nominal_run_left_out(tmp_path):
    folder = samples(tmp_path, [output(1.0, 1.0), output(3.0, 3.0)])
    (folder / "typ").mkdir()
    (folder / "typ" / "post.log").write_text(output(100.0, 100.0))
    assert spread.spread(spread.sample_values(folder, ["inull_ma"])["inull_ma"])["max"] == 3.0


def test_command_line_table(tmp_path):
    folder = samples(tmp_path, [output(0.99, 1.0), output(1.01, 3.0)])
    run = cli(str(folder), "inull_ma", "bias_error_pct")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].split() == ["figure", "samples", "mean", "sigma", "min", "max"]
    assert lines[1].split()[:3] == ["inull_ma", "2", "1"]
    assert [float(word) for word in lines[2].split()[1:]] == pytest.approx([2, 2, 2 ** 0.5, 1, 3], rel=1e-4)


# BAD INPUTS
def test_missing_post_output(tmp_path):
    folder = samples(tmp_path, [output(1.0, 1.0), output(2.0, 2.0)])
    (folder / "typ_sample_70002" / "post.log").unlink()
    assert "typ_sample_70002/post.log: file is missing" in failure(folder)


def test_missing_folder(tmp_path):
    run = cli(str(tmp_path / "absent"), "inull_ma")
    assert run.returncode == 1
    assert run.stdout == ""
    assert "does not exist" in run.stderr


def test_single_sample(tmp_path):
    assert "1 sample folders" in failure(samples(tmp_path, [output(1.0, 1.0)]))


def test_garbled_value(tmp_path):
    folder = samples(tmp_path, [output(1.0, 1.0), output("0.99#46", 2.0)])
    run = cli(str(folder), "inull_ma", "bias_error_pct")
    assert run.returncode == 1
    assert run.stdout == ""
    assert "typ_sample_70002/post.log, line 2: inull_ma = '0.99#46' is not a number" in run.stderr


def test_not_a_number(tmp_path):
    folder = samples(tmp_path, [output(1.0, 1.0), output("nan", 2.0)])
    assert "is not a number" in failure(folder)


def test_figure_absent(tmp_path):
    folder = samples(tmp_path, [output(1.0, 1.0), "inull_ma = 2.0\n"])
    assert "no line 'bias_error_pct = number'" in failure(folder)


def test_figure_printed_twice(tmp_path):
    folder = samples(tmp_path, [output(1.0, 1.0), output(2.0, 2.0) + "inull_ma = 5.0\n"])
    assert "printed twice" in failure(folder)
