import argparse
import re
import sys
from pathlib import Path

from .io import MeasurementError, read_lines
from .spread import read_figures

PROGRAM = "amebias.temps"

# A configuration without rows leaves spec/values.csv empty, so the figures come from each run's
# own logs: IC from the deck's run.log, the null and the error from the post script's post.log.
BENCH = "spec/null"
COLUMNS = ("temp_c", "bias_error_pct", "ic_ma", "inull_ma")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


# INPUTS
def run_temperature(path):
    for line in read_lines(path):
        found = TEMPERATURE.search(line)
        if found:
            return float(found.group(1))
    raise MeasurementError(f"{path}: no line 'Doing analysis at TEMP = ...'")


def corner_row(folder):
    run_log = folder / "run.log"
    figures = {**read_figures(run_log), **read_figures(folder / "post.log")}
    row = {"temp_c": run_temperature(run_log)}
    for name in COLUMNS[1:]:
        if name not in figures:
            raise MeasurementError(f"{folder}: no line '{name} = number' in run.log or post.log")
        row[name] = figures[name]
    return row


def rows(out_folder):
    bench = Path(out_folder) / BENCH
    if not bench.is_dir():
        raise MeasurementError(f"{bench}: folder does not exist")
    corners = [path for path in bench.iterdir() if path.is_dir()]
    if not corners:
        raise MeasurementError(f"{bench}: no corner folders")
    return sorted((corner_row(path) for path in corners), key=lambda row: row["temp_c"])


# TABLE
def table(found):
    lines = [",".join(COLUMNS)]
    for row in found:
        lines.append(f"{row['temp_c']:g}," + ",".join(f"{row[name]:.6g}" for name in COLUMNS[1:]))
    return "\n".join(lines)


def main(argv=None):
    arguments = argparse.ArgumentParser(
        prog=PROGRAM, description="Bias error, IC and null current of the null bench against temperature, as CSV")
    arguments.add_argument("folder", help="out folder of a signoff sim run of the null bench, such as build/temps")
    arguments = arguments.parse_args(argv)
    try:
        print(table(rows(arguments.folder)))
    except MeasurementError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
