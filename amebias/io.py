import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class MeasurementError(Exception):
    """An input or a result from which no figure can be drawn."""


def is_number(token):
    return NUMBER.fullmatch(token) is not None


def read_lines(path):
    """Lines of a text file; a missing or unreadable file is a MeasurementError."""
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None


def read_wrdata(path, widths=None):
    """Column names and data of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = read_lines(path)

    names = lines[0].split() if lines else []
    if not names:
        raise MeasurementError(f"{path}, line 1: expected column names, found nothing")
    if any(is_number(name) for name in names):
        raise MeasurementError(f"{path}, line 1: numbers where column names belong (set wr_vecnames)")
    if widths is not None and len(names) not in widths:
        expected = " or ".join(str(width) for width in widths)
        raise MeasurementError(f"{path}, line 1: {len(names)} columns ({' '.join(names)}), expected {expected}"
                               " (set wr_singlescale)")

    while len(lines) > 1 and not lines[-1].strip():
        lines.pop()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            raise MeasurementError(f"{path}, line {number}: empty line inside the data (a second sweep?)")
        if len(tokens) != len(names):
            raise MeasurementError(f"{path}, line {number}: {len(tokens)} values under {len(names)} columns")
        for token in tokens:
            if not is_number(token):
                raise MeasurementError(f"{path}, line {number}: '{token}' is not a number")
        rows.append([float(token) for token in tokens])
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    return names, np.array(rows)


def parser(program, description):
    arguments = argparse.ArgumentParser(prog=program, description=description)
    arguments.add_argument("--dir", help="run folder holding the bench outputs (default: $SIGNOFF_DIR)")
    return arguments


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give --dir DIR or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder does not exist")
    return folder


def run(program, arguments, measure):
    """Print the figures of measure(folder, arguments) as 'name = number', or fail with a message."""
    try:
        figures = measure(run_folder(arguments.dir), arguments)
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def note(program, text):
    print(f"{program}: {text}", file=sys.stderr)
