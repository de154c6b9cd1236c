import argparse
import re
import sys
from pathlib import Path

from .io import MeasurementError
from .spread import FIGURES_FILE, read_figures

PROGRAM = "amebias.spacing"

# signoff sim --at spacing=... names each run folder CORNER_spacing_VALUE.
RUN_FOLDER = re.compile(r"(?P<corner>\w+?)_spacing_(?P<spacing>\d+\.?\d*(?:[eE][+-]?\d+)?)")
FIGURES = ("iip3_dbm", "iip3_alone_dbm", "iip3_loss_db", "im3_dbc", "floor_dbc", "vbase_tone_mv",
           "ic_drift_pct", "drift_sideband_dbc")


# INPUTS
def runs(bench_folder):
    """Corner, spacing in Hz and figures of every run of the iip3 bench, or None for a failed run."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise MeasurementError(f"{bench_folder}: folder does not exist")

    found = []
    for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        match = RUN_FOLDER.fullmatch(folder.name)
        if not match:
            continue
        path = folder / FIGURES_FILE
        figures = read_figures(path) if path.exists() else {}
        complete = all(name in figures for name in FIGURES)
        found.append((match["corner"], float(match["spacing"]), figures if complete else None))
    if not found:
        raise MeasurementError(f"{bench_folder}: no CORNER_spacing_VALUE run folders")
    return sorted(found, key=lambda run: (run[0] != "typ", run[0], run[1]))


# TABLE
def table(found):
    width = max(len(name) for name in FIGURES)
    lines = [f"{'corner':<8} {'spacing_mhz':>11}" + "".join(f" {name:>{width}}" for name in FIGURES)]
    for corner, spacing, figures in found:
        start = f"{corner:<8} {spacing / 1e6:>11g}"
        if figures is None:
            lines.append(start + "  no figures, see the run's log")
        else:
            lines.append(start + "".join(f" {figures[name]:>{width}.4g}" for name in FIGURES))
    return "\n".join(lines)


def main(argv=None):
    arguments = argparse.ArgumentParser(prog=PROGRAM, description="IIP3 figures against tone spacing")
    arguments.add_argument("folder", help="the iip3 bench's folder of a signoff sim run, such as "
                           "build/iip3_spacing/spec/iip3")
    arguments = arguments.parse_args(argv)
    try:
        found = runs(arguments.folder)
    except MeasurementError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print(table(found))
    return 0 if all(figures is not None for _, _, figures in found) else 1


if __name__ == "__main__":
    sys.exit(main())
