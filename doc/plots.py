import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from amebias.io import MeasurementError, read_wrdata
from amebias.null import FIT_SPAN_V, gm3, null_point, transfer

BUILD = Path("build")
OUT = Path("doc")

NULL_RUN = BUILD / "signoff/amebias.sim.null/spec/null/typ"
SWEEP_LOG = BUILD / "iip3_sweep.log"
TEMPS_CSV = BUILD / "temps.csv"
MODEL_TEMPS_CSV = BUILD / "model_temps.csv"
WAKE_RUN = BUILD / "signoff/amebias.sim.wake/spec/wake/slow"
SPACING_TABLE = BUILD / "iip3_spacing.txt"

PD_FALL_S = 5.001e-6  # end of the PD edge in bench/wake.sp
WAKE_BAND = 0.02


# INPUTS
def read_columns(path, names):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    missing = [name for name in names if not rows or name not in rows[0]]
    if missing:
        sys.exit(f"{path}: no rows or no column {', '.join(missing)}")
    return {name: np.array([float(row[name]) for row in rows]) for name in names}


# GM3 NULL AT TYP
def null_plot():
    drive, collector, step = transfer(NULL_RUN / "null_dc.txt")
    third = gm3(collector, step, FIT_SPAN_V)
    null_voltage, null_current = null_point(drive, collector, step)

    figure, left = plt.subplots(figsize=(5, 3.2), dpi=100)
    left.plot(collector * 1e3, third, color="tab:blue")
    left.axhline(0, color="grey", linewidth=0.5)
    left.axvline(null_current * 1e3, color="tab:red", linestyle="--", linewidth=0.8)
    left.set_xlabel("IC (mA)")
    left.set_ylabel("d3IC/dV3 (A/V3)")
    left.set_title(f"gm3 null of the stage at typ: {null_current * 1e3:.3f} mA", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "null_typ.png")


# IIP3 AGAINST BIAS
def sweep_plot():
    log = SWEEP_LOG.read_text()
    rows = re.findall(r"iip3_sweep (typ|slow) voff=(\S+): ic_ma=([-0-9.e]+), iip3_dbm=([-0-9.e]+)", log)
    nulls = dict(re.findall(r"null (typ|slow): .*inull_ma=([-0-9.e]+)", log))
    if not rows or len(nulls) < 2:
        sys.exit(f"{SWEEP_LOG}: no sweep rows or null currents; run make iip3-sweep first")

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ("typ", "slow"):
        points = sorted((float(ic) / float(nulls[corner]) - 1, float(iip3))
                        for name, _, ic, iip3 in rows if name == corner)
        axes.plot([100 * x for x, _ in points], [y for _, y in points], marker="o", label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("IC against the DC null (%)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "iip3_sweep.png")


# BIAS ERROR AGAINST TEMPERATURE
# The model's curve is drawn, and named in the legend, only when its file exists.
def temperature_plot():
    transistors = read_columns(TEMPS_CSV, ("temp_c", "bias_error_pct"))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(transistors["temp_c"], transistors["bias_error_pct"], marker="o",
              label="transistors, extracted core (make temps)")
    if MODEL_TEMPS_CSV.exists():
        model = read_columns(MODEL_TEMPS_CSV, ("temp_c", "bias_error_pct"))
        axes.plot(model["temp_c"], model["bias_error_pct"], marker="s", linestyle="--",
                  label=f"model ({MODEL_TEMPS_CSV})")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("IC against the gm3 null (%)")
    axes.set_title("Bias error at tt and 3.3 V, null bench", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "bias_temp.png")


# WAKE-UP AT SLOW
def wake_plot():
    try:
        _, data = read_wrdata(WAKE_RUN / "wake_ic.txt", widths=(2,))
    except MeasurementError as error:
        sys.exit(f"{error}; run make wake first")
    time, collector = data.T

    # final value as the deck's ic_final, the mean over its last microsecond
    last = time >= 14e-6
    final = np.trapezoid(collector[last], time[last]) / np.ptp(time[last])
    after = time > PD_FALL_S
    outside = after & (np.abs(collector - final) > WAKE_BAND * final)
    settle_us = (time[outside].max() - PD_FALL_S) * 1e6

    shown = (time >= PD_FALL_S - 0.2e-6) & (time <= PD_FALL_S + 2.5e-6)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot((time[shown] - PD_FALL_S) * 1e6, collector[shown] * 1e3, color="tab:blue", label="IC")
    axes.axhspan((1 - WAKE_BAND) * final * 1e3, (1 + WAKE_BAND) * final * 1e3, color="tab:green",
                 alpha=0.2, label=f"final value ±{WAKE_BAND * 100:.0f} %")
    axes.axvline(settle_us, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"settled at {settle_us:.3f} us")
    axes.set_xlabel("Time after PD falls (us)")
    axes.set_ylabel("IC (mA)")
    axes.set_title("Wake-up at slow (ss, -40 C, 3.0 V), wake bench", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(OUT / "wake_slow.png")


# IIP3 AGAINST TONE SPACING
def spacing_plot():
    rows = [line.split() for line in SPACING_TABLE.read_text().splitlines()[1:] if line.strip()]
    try:
        points = [(row[0], float(row[1]), float(row[2])) for row in rows]
    except (IndexError, ValueError):
        sys.exit(f"{SPACING_TABLE}: unreadable table; run make iip3-spacing")
    if not points:
        sys.exit(f"{SPACING_TABLE}: no rows; run make iip3-spacing")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in ("typ", "slow"):
        chosen = sorted((spacing, iip3) for name, spacing, iip3 in points if name == corner)
        axes.plot([x for x, _ in chosen], [y for _, y in chosen], marker="o", label=corner)
    axes.axhline(0, color="tab:blue", linewidth=0.6, linestyle=":", label="iip3_typ, 0 dBm")
    axes.axhline(-5, color="tab:orange", linewidth=0.6, linestyle=":", label="iip3, -5 dBm")
    axes.set_xscale("log")
    axes.set_xticks([2, 5, 10, 20], labels=["2", "5", "10", "20"])
    axes.minorticks_off()
    axes.set_xlabel("Tone spacing (MHz)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.set_title("IIP3 against tone spacing, iip3 bench", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "iip3_spacing.png")


# Every input is checked before the first plot is drawn, to avoid a partial set from a missing run.
PLOTS = {
    "null_typ": (null_plot, NULL_RUN / "null_dc.txt", "make typ"),
    "iip3_sweep": (sweep_plot, SWEEP_LOG, "make iip3-sweep"),
    "bias_temp": (temperature_plot, TEMPS_CSV, "make temps"),
    "wake_slow": (wake_plot, WAKE_RUN / "wake_ic.txt", "make wake"),
    "iip3_spacing": (spacing_plot, SPACING_TABLE, "make iip3-spacing"),
}


def main(argv=None):
    arguments = argparse.ArgumentParser(description="Datasheet plots from the last recorded runs")
    arguments.add_argument("plots", nargs="*", metavar="PLOT",
                           help=f"plots to draw, of {', '.join(PLOTS)} (default: all)")
    chosen = arguments.parse_args(argv).plots or list(PLOTS)

    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        sys.exit(f"doc/plots.py: no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    missing = [f"{PLOTS[name][1]} (run {PLOTS[name][2]})" for name in chosen if not PLOTS[name][1].exists()]
    if missing:
        sys.exit("doc/plots.py: missing input " + ", ".join(missing))
    for name in chosen:
        PLOTS[name][0]()

if __name__ == "__main__":
    main()
