import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LINEAR, CUBE = 0.0258, -0.11  # out = I0 + a1 x + a2 x^2 + a3 x^3 of the generated cases


def cli(*arguments):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "amebias.iip3", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def measure(case, *options):
    run = cli("--dir", str(case), *options)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines), run.stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def failure(case, *options):
    run = cli("--dir", str(case), *options)
    assert run.returncode == 1
    assert run.stdout == ""
    return run.stderr


def expected_im3_dbc(tone1, tone2, cube=CUBE):
    """Worse IM3 against the mean fundamental, from the cubic term, in dB."""
    fundamental1 = LINEAR * tone1 + cube * (0.75 * tone1**3 + 1.5 * tone1 * tone2**2)
    fundamental2 = LINEAR * tone2 + cube * (0.75 * tone2**3 + 1.5 * tone2 * tone1**2)
    im3 = 0.75 * abs(cube) * max(tone1**2 * tone2, tone1 * tone2**2)
    return 20 * np.log10(im3) - 10 * np.log10(abs(fundamental1 * fundamental2))


# TWO TONES
def test_cubic_two_tone():
    result = measure(CASES / "iip3_cubic")
    im3 = expected_im3_dbc(0.01, 0.01)
    assert set(result) == {"iip3_dbm", "floor_dbc", "im3_dbc", "vbase_tone_mv"}
    assert result["im3_dbc"] == pytest.approx(im3, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(-30 - im3 / 2, abs=0.05)
    assert result["vbase_tone_mv"] == pytest.approx(10.0, abs=0.01)
    assert result["floor_dbc"] < -100


@pytest.mark.parametrize("case", ["iip3_upper", "iip3_lower"])
def test_worse_im3_on_either_side(case):
    result = measure(CASES / case)
    im3 = expected_im3_dbc(0.008, 0.012)
    assert result["im3_dbc"] == pytest.approx(im3, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(-30 - im3 / 2, abs=0.05)
    assert result["vbase_tone_mv"] == pytest.approx(10.0, abs=0.01)


def test_available_power_option():
    default = measure(CASES / "iip3_cubic")
    stronger = measure(CASES / "iip3_cubic", "--pin", "-20")
    assert stronger["iip3_dbm"] - default["iip3_dbm"] == pytest.approx(10.0, abs=1e-4)


def test_window_start_option():
    # The generated burst near 27 ns must spoil the floor only when the window takes it in.
    assert measure(CASES / "iip3_cubic", "--t0", "25e-9")["floor_dbc"] > -80
    assert "data span" in failure(CASES / "iip3_cubic", "--t0", "20e-9")


# TONE SPACING
def test_tones_from_file():
    result = measure(CASES / "iip3_spacing", "--tones", "iip3_tones.txt")
    im3 = expected_im3_dbc(0.01, 0.01)
    assert result["im3_dbc"] == pytest.approx(im3, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(-30 - im3 / 2, abs=0.05)
    assert result["floor_dbc"] < -100


def test_tone_options_agree_with_file():
    given = measure(CASES / "iip3_spacing", "--f2", "2.41e9")
    assert given == measure(CASES / "iip3_spacing", "--tones", "iip3_tones.txt")


def test_missing_tone_file():
    assert "absent.txt: file is missing" in failure(CASES / "iip3_spacing", "--tones", "absent.txt")


def test_garbled_tone_file():
    message = failure(CASES / "iip3_spacing", "--tones", "tones_garbled.txt")
    assert "tones_garbled.txt, line 2: expected 'f1_hz = number' or 'f2_hz = number'" in message


@pytest.mark.parametrize("text, message", [
    ("f1_hz = 2.4e9\n", "no f2_hz"),
    ("f1_hz = 2.4e9\nf1_hz = 2.4e9\nf2_hz = 2.41e9\n", "line 2: f1_hz is given twice"),
    ("f1_hz = 2.41e9\nf2_hz = 2.4e9\n", "the tones need 0 < f1_hz < f2_hz"),
    ("", "no f1_hz and no f2_hz"),
])
def test_incomplete_tone_file(tmp_path, text, message):
    (tmp_path / "iip3_tran.txt").write_text((CASES / "iip3_spacing" / "iip3_tran.txt").read_text())
    (tmp_path / "iip3_tones.txt").write_text(text)
    assert message in failure(tmp_path, "--tones", "iip3_tones.txt")


def test_tones_too_far_apart_for_a_floor():
    # 200 MHz apart, every bin of the floor band is a tone or an intermodulation product.
    message = failure(CASES / "iip3_cubic", "--f2", "2.6e9")
    assert "no bin between 2.0 and 2.8 GHz" in message


def test_tones_given_twice():
    run = cli("--dir", str(CASES / "iip3_spacing"), "--tones", "iip3_tones.txt", "--f2", "2.41e9")
    assert run.returncode == 2
    assert "either by --tones or by --f1 and --f2" in run.stderr


# DRIFT
def test_linear_ramp_drift():
    result = measure(CASES / "iip3_drift")
    assert result["ic_drift_pct"] == pytest.approx(0.4, abs=0.005)
    assert result["drift_sideband_dbc"] == pytest.approx(20 * np.log10(0.004 / (2 * np.pi)), abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(measure(CASES / "iip3_cubic")["iip3_dbm"], abs=1e-6)


# STAGE ALONE
def test_stage_alone_and_loss():
    result = measure(CASES / "iip3_alone", "--alone", "iip3_alone.txt")
    ip, alone = (-30 - expected_im3_dbc(0.01, 0.01, cube) / 2 for cube in (CUBE, CUBE / 2))
    assert alone - ip == pytest.approx(3.0, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(ip, abs=0.05)
    assert result["iip3_alone_dbm"] == pytest.approx(alone, abs=0.05)
    assert result["im3_alone_dbc"] == pytest.approx(expected_im3_dbc(0.01, 0.01, CUBE / 2), abs=0.05)
    assert result["iip3_loss_db"] == pytest.approx(alone - ip, abs=0.01)
    assert result["floor_alone_dbc"] < -100


def test_loss_sign_follows_the_files(tmp_path):
    # The IP's file given as the stage alone's and the other way round: the loss changes sign.
    alone = (CASES / "iip3_alone" / "iip3_alone.txt").read_text().splitlines()
    ip = (CASES / "iip3_alone" / "iip3_tran.txt").read_text().splitlines()
    (tmp_path / "iip3_tran.txt").write_text("\n".join(f"{line} {line.split()[1]}" for line in alone) + "\n")
    (tmp_path / "iip3_alone.txt").write_text("\n".join(" ".join(line.split()[:2]) for line in ip) + "\n")
    swapped = measure(tmp_path, "--alone", "iip3_alone.txt")
    assert swapped["iip3_loss_db"] == pytest.approx(-measure(CASES / "iip3_alone", "--alone", "iip3_alone.txt")
                                                    ["iip3_loss_db"], abs=0.01)
    assert swapped["iip3_loss_db"] < -2.9


def test_no_alone_figures_without_the_option():
    assert "iip3_loss_db" not in measure(CASES / "iip3_alone")


def test_missing_alone_file():
    assert "absent.txt: file is missing" in failure(CASES / "iip3_alone", "--alone", "absent.txt")


def test_garbled_alone_file():
    message = failure(CASES / "iip3_alone", "--alone", "alone_garbled.txt")
    assert "alone_garbled.txt, line 31: '1.02780125e-O3' is not a number" in message


def test_alone_file_of_the_wrong_width():
    message = failure(CASES / "iip3_alone", "--alone", "iip3_tran.txt")
    assert "iip3_tran.txt, line 1: 3 columns" in message


def test_alone_window_outside_its_data(tmp_path):
    lines = (CASES / "iip3_alone" / "iip3_alone.txt").read_text().splitlines()
    (tmp_path / "iip3_tran.txt").write_text((CASES / "iip3_alone" / "iip3_tran.txt").read_text())
    (tmp_path / "iip3_alone.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    assert "iip3_alone.txt: data span" in failure(tmp_path, "--alone", "iip3_alone.txt")


# BAD INPUTS
def test_garbled_file():
    assert "iip3_tran.txt, line 25: 2 values under 3 columns" in failure(CASES / "iip3_garbled")


def test_missing_file(tmp_path):
    assert "iip3_tran.txt: file is missing" in failure(tmp_path)


def test_time_going_back(tmp_path):
    lines = (CASES / "iip3_cubic" / "iip3_tran.txt").read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    (tmp_path / "iip3_tran.txt").write_text("\n".join(lines) + "\n")
    assert "line 12: time does not increase" in failure(tmp_path)


def test_no_run_folder():
    run = cli()
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
