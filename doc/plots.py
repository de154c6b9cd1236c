import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from amebias.null import FIT_SPAN_V, gm3, null_point, transfer

BUILD = Path("build")
OUT = Path("doc")


def null_plot(folder):
    drive, collector, step = transfer(folder / "null_dc.txt")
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


def sweep_plot(log):
    rows = re.findall(r"iip3_sweep (typ|slow) voff=(\S+): ic_ma=([-0-9.e]+), iip3_dbm=([-0-9.e]+)", log.read_text())
    nulls = dict(re.findall(r"null (typ|slow): .*inull_ma=([-0-9.e]+)", log.read_text()))
    if not rows or len(nulls) < 2:
        sys.exit(f"{log}: no sweep rows or null currents; run make iip3-sweep first")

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


if __name__ == "__main__":
    null_plot(BUILD / "signoff/amebias.sim.null/spec/null/typ")
    sweep_plot(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "iip3_sweep.log")
