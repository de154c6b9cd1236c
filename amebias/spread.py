import argparse
import sys
from pathlib import Path

import numpy as np

from .io import MeasurementError, is_number, read_lines

PROGRAM = "amebias.spread"

# signoff sim leaves only the figures of rows in spec/values.csv. Every other figure of a mismatch
# sample is in the output of the bench's post script, one folder a sample.
SAMPLE_GLOB = "*_sample_*"
FIGURES_FILE = "post.log"


# INPUTS
def read_figures(path):
    """The 'name = number' lines of one sample's output, as a dictionary."""
    lines = read_lines(path)

    figures = {}
    for number, line in enumerate(lines, start=1):
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name.isidentifier():
            continue
        if not is_number(value):
            raise MeasurementError(f"{path}, line {number}: {name} = '{value}' is not a number")
        if name in figures:
            raise MeasurementError(f"{path}, line {number}: {name} is printed twice")
        figures[name] = float(value)
    return figures


def sample_values(bench_folder, names):
    """Each named figure over the sample folders of one bench, in folder order."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise MeasurementError(f"{bench_folder}: folder does not exist")
    samples = sorted(path for path in bench_folder.glob(SAMPLE_GLOB) if path.is_dir())
    if len(samples) < 2:
        raise MeasurementError(f"{bench_folder}: {len(samples)} sample folders ({SAMPLE_GLOB}); "
                               "a spread needs two or more")

    values = {name: [] for name in names}
    for sample in samples:
        path = sample / FIGURES_FILE
        figures = read_figures(path)
        for name in names:
            if name not in figures:
                raise MeasurementError(f"{path}: no line '{name} = number'")
            values[name].append(figures[name])
    return {name: np.array(column) for name, column in values.items()}


# SPREAD
def spread(values):
    """Mean, sample standard deviation (n - 1), least and greatest value."""
    return {
        "mean": float(np.mean(values)),
        "sigma": float(np.std(values, ddof=1)),
        "min": float(np.min(values)),
        "max": float(np.max(values)),
    }


def table(columns):
    lines = [f"{'figure':<16} {'samples':>7} {'mean':>11} {'sigma':>11} {'min':>11} {'max':>11}"]
    for name, values in columns.items():
        result = spread(values)
        lines.append(f"{name:<16} {len(values):>7d}"
                     + "".join(f" {result[key]:>11.5g}" for key in ("mean", "sigma", "min", "max")))
    return "\n".join(lines)


def main(argv=None):
    arguments = argparse.ArgumentParser(
        prog=PROGRAM, description="Mean, sigma, min and max of figures over the mismatch samples of a bench")
    arguments.add_argument("folder", help="the bench's folder of a signoff sim run, such as build/mc/spec/null")
    arguments.add_argument("figures", nargs="+", help="figure names printed by the bench")
    arguments = arguments.parse_args(argv)
    try:
        print(table(sample_values(arguments.folder, arguments.figures)))
    except MeasurementError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
