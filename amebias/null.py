import sys

import numpy as np
from scipy.signal import savgol_filter

from .io import MeasurementError, note, parser, read_wrdata, run

PROGRAM = "amebias.null"

# Quintic Savitzky-Golay fit for d3IC/dV3. A 21 mV span keeps the fit bias under 0.01 % of the
# null current and still rides over the last-digit noise of a 1 mV sweep. The null found with each
# check span must agree within SPREAD_LIMIT_PCT, or the run fails.
FIT_SPAN_V = 0.021
FIT_ORDER = 5
CHECK_SPANS_V = (0.015, 0.031)
SPREAD_LIMIT_PCT = 0.5


# INPUTS
def transfer(path):
    """Drive voltage, collector current and sweep step of the DC transfer, in rising drive."""
    _, data = read_wrdata(path, widths=(2,))
    drive, collector = data.T
    if len(drive) < 3:
        raise MeasurementError(f"{path}: {len(drive)} rows are too few for a sweep")

    if drive[-1] < drive[0]:
        drive, collector = drive[::-1], collector[::-1]
    steps = np.diff(drive)
    step = steps.mean()
    if steps.min() <= 0 or np.ptp(steps) > 1e-3 * step:
        raise MeasurementError(f"{path}: drive sweep is not uniform "
                               f"(steps from {steps.min() * 1e3:g} to {steps.max() * 1e3:g} mV)")

    if collector.max() <= 0:
        raise MeasurementError(f"{path}: collector current is negative throughout; "
                               "write the current into the collector (for example -i(vc))")
    return drive, collector, step


def bias_current(path):
    _, data = read_wrdata(path)
    current = data[-1, -1]
    if current <= 0:
        raise MeasurementError(f"{path}: collector current {current:g} A is not positive")
    return current


# GM3 NULL
def fit_points(span, step):
    points = 2 * int(round(span / step / 2)) + 1
    if points < FIT_ORDER + 4:
        raise MeasurementError(f"a {step * 1e3:g} mV sweep step leaves {points} points in a "
                               f"{span * 1e3:g} mV fit window; use a step of 1 mV or finer")
    return points


def gm3(collector, step, span):
    return savgol_filter(collector, fit_points(span, step), FIT_ORDER, deriv=3, delta=step)


def sign_changes(drive, third):
    """Falls and rises of d3IC/dV3 through zero, more than a fit span away from the sweep ends."""
    positive = third > 0
    inside = (drive[:-1] - drive[0] > FIT_SPAN_V) & (drive[-1] - drive[1:] > FIT_SPAN_V)
    falls = np.flatnonzero(positive[:-1] & ~positive[1:] & inside)
    rises = np.flatnonzero(~positive[:-1] & positive[1:] & inside)
    return falls, rises


def crossing(drive, collector, third, index):
    fraction = third[index] / (third[index] - third[index + 1])
    voltage = drive[index] + fraction * (drive[index + 1] - drive[index])
    current = collector[index] + fraction * (collector[index + 1] - collector[index])
    return voltage, current


def millivolts(drive, indices):
    return ", ".join(f"{drive[index] * 1e3:.1f}" for index in indices) + " mV"


def null_point(drive, collector, step):
    """Drive and collector current where gm3 falls from positive to negative."""
    third = gm3(collector, step, FIT_SPAN_V)
    falls, rises = sign_changes(drive, third)
    if len(falls) > 1:
        raise MeasurementError(f"gm3 falls through zero {len(falls)} times (near {millivolts(drive, falls)}); "
                               "the null is ambiguous")
    if len(falls) == 0 and len(rises) > 0:
        raise MeasurementError(f"gm3 only rises through zero (near {millivolts(drive, rises)}); "
                               "no null of a degenerated stage in the sweep")
    if len(falls) == 0:
        sign = "positive" if third[len(third) // 2] > 0 else "negative"
        raise MeasurementError(f"gm3 stays {sign} from {drive[0] * 1e3:.1f} to {drive[-1] * 1e3:.1f} mV "
                               f"(ends excluded by {FIT_SPAN_V * 1e3:g} mV); no null inside the sweep")
    return crossing(drive, collector, third, falls[0])


def window_spread_pct(drive, collector, step, null_voltage, null_current):
    """Largest move of the null current when the fit span is changed to each check span."""
    spread = 0.0
    for span in CHECK_SPANS_V:
        third = gm3(collector, step, span)
        falls, _ = sign_changes(drive, third)
        if len(falls) == 0:
            raise MeasurementError(f"with a {span * 1e3:g} mV fit window gm3 has no null; "
                                   "the transfer is too noisy for a third derivative")
        nearest = falls[np.argmin(np.abs(drive[falls] - null_voltage))]
        _, current = crossing(drive, collector, third, nearest)
        spread = max(spread, abs(current / null_current - 1) * 100)
    return spread


# FIGURES
def measure(folder, arguments=None):
    drive, collector, step = transfer(folder / "null_dc.txt")
    null_voltage, null_current = null_point(drive, collector, step)

    spread = window_spread_pct(drive, collector, step, null_voltage, null_current)
    if spread > SPREAD_LIMIT_PCT:
        raise MeasurementError(f"the null current moves by {spread:.2f} % between fit windows of "
                               f"{', '.join(f'{span * 1e3:g}' for span in CHECK_SPANS_V)} and "
                               f"{FIT_SPAN_V * 1e3:g} mV; the transfer is too noisy for a third derivative")
    note(PROGRAM, f"gm3 null at {null_voltage * 1e3:.2f} mV drive, fit windows agree within {spread:.3f} %")

    bias = bias_current(folder / "ic.txt")
    return {
        "inull_ma": null_current * 1e3,
        "bias_error_pct": 100 * (bias - null_current) / null_current,
    }


def main(argv=None):
    arguments = parser(PROGRAM, "IC against the gm3 null of the stage's DC transfer").parse_args(argv)
    return run(PROGRAM, arguments, measure)


if __name__ == "__main__":
    sys.exit(main())
