import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from .io import MeasurementError, is_number, note, parser, read_lines, read_wrdata, run

PROGRAM = "amebias.iip3"

F1_HZ = 2.40e9
F2_HZ = 2.42e9
PIN_DBM = -30.0  # each tone, available from 50 ohm
T0_S = 30e-9
FLOOR_BAND_HZ = (2.0e9, 2.8e9)
SAMPLE_RATE_HZ = 4096 / 50e-9  # uniform samples after the cubic spline, 4096 in a 20 MHz beat
BEAT_HARMONICS = 4
TONE_NAMES = ("f1_hz", "f2_hz")


# INPUTS
def increasing_time(path, data):
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if len(backwards):
        raise MeasurementError(f"{path}, line {backwards[0] + 3}: time does not increase")
    return time


def waveforms(path):
    """Time, out, base and, when present, ic columns of the two-tone transient."""
    _, data = read_wrdata(path, widths=(3, 4))
    time = increasing_time(path, data)
    return time, data[:, 1], data[:, 2], (data[:, 3] if data.shape[1] == 4 else None)


def alone_waveform(path):
    """Time and out of the stage alone."""
    _, data = read_wrdata(path, widths=(2,))
    return increasing_time(path, data), data[:, 1]


def read_tones(path):
    """Lower and upper tone in Hz from the lines 'f1_hz = number' and 'f2_hz = number' of the bench."""
    values = {}
    for number, line in enumerate(read_lines(path), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in TONE_NAMES or not is_number(match[2]):
            raise MeasurementError(f"{path}, line {number}: expected 'f1_hz = number' or 'f2_hz = number', "
                                   f"found '{line.strip()}'")
        if match[1] in values:
            raise MeasurementError(f"{path}, line {number}: {match[1]} is given twice")
        values[match[1]] = float(match[2])

    missing = [name for name in TONE_NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {' and no '.join(missing)}")
    lower, upper = (values[name] for name in TONE_NAMES)
    if not 0 < lower < upper:
        raise MeasurementError(f"{path}: the tones need 0 < f1_hz < f2_hz, found {lower:g} and {upper:g}")
    return lower, upper


def resample(time, values, start, period):
    """Values on uniform instants of [start, start + period), by cubic spline."""
    points = int(round(period * SAMPLE_RATE_HZ))
    return CubicSpline(time, values)(start + np.arange(points) * period / points)


# SPECTRUM
def bin_of(frequency, period):
    index = frequency * period
    if abs(index - round(index)) > 1e-6:
        raise MeasurementError(f"{frequency / 1e9:g} GHz is not on a bin of the {period * 1e9:g} ns window")
    return int(round(index))


def amplitudes(samples):
    """Peak amplitude of each bin of a coherent, rectangular-window spectrum."""
    return 2 * np.abs(np.fft.rfft(samples)) / len(samples)


def db(ratio):
    return 20 * np.log10(np.maximum(ratio, np.finfo(float).tiny))


# DRIFT
def drift_fraction(current):
    """Change of the low-passed IC across the window over its mean, beside the beat and its harmonics."""
    phase = np.arange(len(current)) / len(current)
    columns = [np.ones_like(phase), phase - 0.5]
    for harmonic in range(1, BEAT_HARMONICS + 1):
        columns += [np.cos(2 * np.pi * harmonic * phase), np.sin(2 * np.pi * harmonic * phase)]
    # The ramp shares most of its energy with the beat harmonics, so ripple left in ic at the tones
    # reads into the drift about seven times stronger than in a plain ramp fit. Low-pass ic well below 2.4 GHz.
    coefficients, *_ = np.linalg.lstsq(np.stack(columns, axis=1), current, rcond=None)

    mean = current.mean()
    if mean == 0:
        raise MeasurementError("ic has a zero mean over the window")
    return coefficients[1] / mean


# FIGURES
def window(path, time, start, period):
    if time[0] > start or time[-1] < start + period * (1 - 1e-9):
        raise MeasurementError(f"{path}: data span {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                               f"the window {start * 1e9:g} to {(start + period) * 1e9:g} ns")


def two_tone(path, time, out, start, lower, upper):
    """Mean tone, worse IM3 and largest other bin of out between 2.0 and 2.8 GHz, in dB."""
    period = 1 / (upper - lower)
    window(path, time, start, period)
    tone1, tone2 = bin_of(lower, period), bin_of(upper, period)
    tones = [tone1, tone2]
    im3 = [2 * tone1 - tone2, 2 * tone2 - tone1]
    im5 = [3 * tone1 - 2 * tone2, 3 * tone2 - 2 * tone1]
    low, high = np.ceil(FLOOR_BAND_HZ[0] * period - 1e-6), np.floor(FLOOR_BAND_HZ[1] * period + 1e-6)
    others = [index for index in range(int(low), int(high) + 1) if index not in tones + im3 + im5]
    if not others:
        raise MeasurementError(f"{path}: the tones lie {(upper - lower) / 1e6:g} MHz apart, which leaves "
                               "no bin between 2.0 and 2.8 GHz for the floor")

    spectrum = amplitudes(resample(time, out, start, period))
    fundamental_db = db(spectrum[tones]).mean()
    im3_db = db(spectrum[im3]).max()
    floor_db = db(spectrum[others]).max()
    if fundamental_db - floor_db < 20:
        raise MeasurementError(f"{path}: the tones stand only {fundamental_db - floor_db:.1f} dB above the "
                               "largest other bin of out; no two-tone response to measure")
    if im3_db - floor_db < 6:
        note(PROGRAM, f"{path}: IM3 is within 6 dB of the numerical floor, so the IIP3 is a lower bound")
    return fundamental_db, im3_db, floor_db


def measure(folder, arguments):
    path = folder / "iip3_tran.txt"
    time, out, base, current = waveforms(path)
    lower, upper = read_tones(folder / arguments.tones) if arguments.tones else (arguments.f1, arguments.f2)
    period = 1 / (upper - lower)
    start = arguments.t0
    fundamental_db, im3_db, floor_db = two_tone(path, time, out, start, lower, upper)

    tones = [bin_of(lower, period), bin_of(upper, period)]
    base_tone = amplitudes(resample(time, base, start, period))[tones].mean()
    figures = {
        "iip3_dbm": arguments.pin + (fundamental_db - im3_db) / 2,
        "floor_dbc": floor_db - fundamental_db,
        "im3_dbc": im3_db - fundamental_db,
        "vbase_tone_mv": base_tone * 1e3,
    }
    if current is not None:
        drift = drift_fraction(resample(time, current, start, period))
        figures["ic_drift_pct"] = 100 * drift
        figures["drift_sideband_dbc"] = db(abs(drift) / (2 * np.pi))
    if arguments.alone:
        alone_path = folder / arguments.alone
        alone_fundamental, alone_im3, alone_floor = two_tone(alone_path, *alone_waveform(alone_path),
                                                             start, lower, upper)
        figures["iip3_alone_dbm"] = arguments.pin + (alone_fundamental - alone_im3) / 2
        figures["im3_alone_dbc"] = alone_im3 - alone_fundamental
        figures["floor_alone_dbc"] = alone_floor - alone_fundamental
        figures["iip3_loss_db"] = figures["iip3_alone_dbm"] - figures["iip3_dbm"]
    return figures


def main(argv=None):
    options = parser(PROGRAM, "two-tone IIP3 of the stage from a coherent FFT")
    options.add_argument("--f1", type=float, help="lower tone in Hz (default 2.40e9)")
    options.add_argument("--f2", type=float, help="upper tone in Hz (default 2.42e9)")
    options.add_argument("--tones", help="file in the run folder with the lines 'f1_hz = number' and "
                         "'f2_hz = number', in place of --f1 and --f2")
    options.add_argument("--pin", type=float, default=PIN_DBM,
                         help="available power of each tone from 50 ohm in dBm (default -30)")
    options.add_argument("--t0", type=float, default=T0_S, help="window start in s (default 30e-9)")
    options.add_argument("--alone", help="file in the run folder with time and out of the stage alone, "
                         "whose IIP3 and the loss against it are printed too")
    arguments = options.parse_args(argv)
    if arguments.tones and (arguments.f1 is not None or arguments.f2 is not None):
        options.error("give the tones either by --tones or by --f1 and --f2")
    arguments.f1 = F1_HZ if arguments.f1 is None else arguments.f1
    arguments.f2 = F2_HZ if arguments.f2 is None else arguments.f2
    if not 0 < arguments.f1 < arguments.f2:
        options.error("tones need 0 < f1 < f2")
    return run(PROGRAM, arguments, measure)


if __name__ == "__main__":
    sys.exit(main())
