"""Generates every bench output in this folder: python3 tests/cases/generate.py"""

from pathlib import Path

import numpy as np
from scipy.special import lambertw

HERE = Path(__file__).parent

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def write(path, names, columns, digits=10):
    path.parent.mkdir(exist_ok=True)
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value:.{digits}e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def settled_ic(path, final):
    time = np.linspace(0, 100e-9, 11)
    write(path, ["time", "ic"], [time, final * (1 - 0.5 * np.exp(-time / 5e-9))])


# NULL CASES
def degenerated_exponential(drive, resistance=12.9, saturation=1e-16, kelvin=300.15):
    """Exact IC of V = VT ln(IC/IS) + IC R, whose gm3 null sits at IC R = VT/2."""
    thermal = BOLTZMANN * kelvin / CHARGE
    scaled = drive / thermal + np.log(saturation * resistance / thermal)
    return lambertw(np.exp(scaled)).real * thermal / resistance


def null_cases():
    drive = np.round(np.arange(0.712, 0.8625, 0.001), 6)
    ideal = degenerated_exponential(drive)
    null = BOLTZMANN * 300.15 / CHARGE / (2 * 12.9)
    write(HERE / "null_ideal" / "null_dc.txt", ["v-sweep", "ic"], [drive, ideal])
    settled_ic(HERE / "null_ideal" / "ic.txt", 1.05 * null)

    # Point reflection about the sweep center flips the sign of gm3 and keeps IC rising.
    flipped = ideal[0] + ideal[-1] - ideal[::-1]
    write(HERE / "null_flipped" / "null_dc.txt", ["v-sweep", "ic"], [drive, flipped])
    settled_ic(HERE / "null_flipped" / "ic.txt", 1e-3)

    # d3IC/dV3 = A sin(k (V - Vc)) falls through zero at Vc - 25 mV and Vc + 25 mV.
    wavenumber = 2 * np.pi / 0.05
    offset = drive - 0.787
    double = 1e-3 + 0.01 * offset + 1e-5 * np.cos(wavenumber * offset)
    write(HERE / "null_double" / "null_dc.txt", ["v-sweep", "ic"], [drive, double])
    settled_ic(HERE / "null_double" / "ic.txt", 1e-3)

    garbled = (HERE / "null_ideal" / "null_dc.txt").read_text().splitlines()
    garbled[39] = garbled[39].replace("e-04", "#-04", 1)
    (HERE / "null_garbled").mkdir(exist_ok=True)
    (HERE / "null_garbled" / "null_dc.txt").write_text("\n".join(garbled) + "\n")
    settled_ic(HERE / "null_garbled" / "ic.txt", 1e-3)


# IIP3 CASES
def uneven_time(seed=7, start=24e-9, stop=80e-9, step=10e-12):
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(2 * (stop - start) / step))
    time = start + np.concatenate([[0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def two_tone(time, tone1, tone2, linear=0.0258, square=0.3, cube=-0.11, upper=2.42e9):
    """Base voltage and collector current of out = I0 + a1 x + a2 x^2 + a3 x^3."""
    swing = tone1 * np.cos(2 * np.pi * 2.40e9 * time + 0.4) + tone2 * np.cos(2 * np.pi * upper * time + 1.9)
    burst = 1e-4 * np.exp(-0.5 * ((time - 27e-9) / 0.5e-9) ** 2) * np.sin(2 * np.pi * 2.5e9 * time)
    out = 1e-3 + linear * swing + square * swing**2 + cube * swing**3 + burst
    return 0.787 + swing, out


def iip3_cases():
    time = uneven_time()
    names = ["time", "out", "base"]
    for case, tone1, tone2 in [("iip3_cubic", 0.01, 0.01), ("iip3_upper", 0.008, 0.012),
                               ("iip3_lower", 0.012, 0.008)]:
        base, out = two_tone(time, tone1, tone2)
        write(HERE / case / "iip3_tran.txt", names, [time, out, base], digits=8)

    base, out = two_tone(time, 0.01, 0.01)
    beat = 2 * np.pi * 20e6 * time
    ic = (1e-3 * (1 + 0.004 * (time - 55e-9) / 50e-9) + 20e-6 * np.cos(beat + 0.3)
          + 5e-6 * np.cos(2 * beat + 1.0) + 1e-6 * np.cos(2 * np.pi * 2.4e9 * time))
    write(HERE / "iip3_drift" / "iip3_tran.txt", names + ["ic"], [time, out, base, ic], digits=8)

    garbled = (HERE / "iip3_cubic" / "iip3_tran.txt").read_text().splitlines()[:40]
    garbled[24] = " ".join(garbled[24].split()[:2])
    (HERE / "iip3_garbled").mkdir(exist_ok=True)
    (HERE / "iip3_garbled" / "iip3_tran.txt").write_text("\n".join(garbled) + "\n")

    # The stage alone with half the cubic term: 6 dB less IM3, so about 3 dB more IIP3 than the IP.
    base, out = two_tone(time, 0.01, 0.01)
    write(HERE / "iip3_alone" / "iip3_tran.txt", names, [time, out, base], digits=8)
    _, alone = two_tone(time, 0.01, 0.01, cube=-0.055)
    write(HERE / "iip3_alone" / "iip3_alone.txt", ["time", "out"], [time, alone], digits=8)
    garbled = (HERE / "iip3_alone" / "iip3_alone.txt").read_text().splitlines()
    garbled[30] = garbled[30].replace("e-03", "e-O3", 1)
    (HERE / "iip3_alone" / "alone_garbled.txt").write_text("\n".join(garbled) + "\n")

    # 10 MHz spacing, so a 100 ns window, with the tone file as the bench prints it.
    time = uneven_time(stop=135e-9)
    base, out = two_tone(time, 0.01, 0.01, upper=2.41e9)
    write(HERE / "iip3_spacing" / "iip3_tran.txt", names, [time, out, base], digits=8)
    (HERE / "iip3_spacing" / "iip3_tones.txt").write_text("f1_hz = 2.400000000000e+09\n"
                                                          "f2_hz = 2.410000000000e+09\n")
    (HERE / "iip3_spacing" / "tones_garbled.txt").write_text("f1_hz = 2.400000000000e+09\n"
                                                             "f2_hz = 2.41O000000000e+09\n")


if __name__ == "__main__":
    null_cases()
    iip3_cases()
