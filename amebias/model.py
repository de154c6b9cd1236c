import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import wrightomega

PROGRAM = "amebias.model"
DEFAULT_PARAMS = "build/model_params.json"
COMMITTED_PARAMS = Path(__file__).with_name("model_params.json")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# DESIGN
# Ratios as drawn: stack A compares 8 junctions with 80 across R = 4.6·R1; the D copies are 9.2 um
# of PMOS against 20 um and 55.2 um of NMOS against 120 um; the stage is 30 units.
UNITS = 30
RATIO_A = 10
FEW_A = 8
K_R = 4.6
K_D = 0.46

# TWO TONES
# 2.40 and 2.42 GHz at 20 mV peak EMF each from 50 ohm (-30 dBm available); a beat period holds
# 2048 samples, enough for the fifth-order products.
SOURCE_OHM = 50.0
TONE_EMF_V = 20e-3
PIN_DBM = -30.0
SPACING_HZ = 20e6
F1_BIN = 120
SAMPLES = 2048
ITERATIONS = 200
TOLERANCE = 1e-10

# MISMATCH
# The kit's mismatch library draws the area of every npn13G2 instance with 10 % sigma.
AREA_SIGMA = 0.10
MC_SEED = 7
ERROR_LIMIT_PCT = 20.0


class ModelError(Exception):
    """A parameter set from which the model cannot be evaluated."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


# JUNCTION
@dataclass
class Junction:
    """VBE = n·VT·ln(I/IS) + RE·I near one current, at one junction temperature."""

    n: float
    saturation: float
    re: float
    beta: float
    temp_c: float

    def vbe(self, current):
        if not current > 0 or not self.saturation > 0:
            raise ModelError(f"junction at {current:g} A with IS {self.saturation:g} A")
        return self.n * thermal_voltage(self.temp_c) * math.log(current / self.saturation) + self.re * current

    def nvt(self):
        return self.n * thermal_voltage(self.temp_c)


def fit_junction(vbe, current, base_current, temp_c, center, span=2.0):
    """n, IS and RE from a least-squares fit of VBE against I from center/span to center·span."""
    vbe, current, base_current = (np.asarray(values, dtype=float) for values in (vbe, current, base_current))
    inside = (current > center / span) & (current < center * span)
    if inside.sum() < 8:
        raise ModelError(f"{inside.sum()} sweep points between {center / span:.3g} and {center * span:.3g} A")
    columns = np.vstack([np.log(current[inside]), current[inside], np.ones(inside.sum())]).T
    slope, re, offset = np.linalg.lstsq(columns, vbe[inside], rcond=None)[0]
    nvt = thermal_voltage(temp_c)
    beta = float(np.interp(center, current, current / base_current))
    return Junction(n=slope / nvt, saturation=math.exp(-offset / slope), re=re, beta=beta, temp_c=temp_c)


def junction_from(record):
    try:
        return Junction(**{name: float(record[name]) for name in ("n", "saturation", "re", "beta", "temp_c")})
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"junction parameters incomplete or not numbers: {error}") from None


# STACKS
def stack_a(few, many, r1):
    """I1 from I1·k·R1 = VBE(I1/8) - VBE(I1/80)."""
    current = many.nvt() * math.log(RATIO_A) / (K_R * r1)
    for _ in range(100):
        updated = (few.vbe(current / FEW_A) - many.vbe(current / (FEW_A * RATIO_A))) / (K_R * r1)
        if not updated > 0:
            raise ModelError(f"stack A has no positive solution ({updated:g} A)")
        if abs(updated - current) < 1e-15:
            break
        current = updated
    return current


def stack_b(replica, diode, r1, i2, ir1):
    """IB from IB·k·R1 = VBE_R(I2) - VBE_B(I2/10), the replica's RE included."""
    current = (replica.vbe(i2) - diode.vbe(ir1)) / (K_R * r1)
    if not current > 0:
        raise ModelError(f"stack B has no positive solution ({current:g} A)")
    return current


def replica_re(replica, diode, i2, ir1):
    """The replica's series resistance as stack B reads it."""
    return (replica.vbe(i2) - diode.vbe(ir1) - replica.nvt() * math.log(i2 / ir1)) / (i2 - ir1)


# DIVIDER AND OUTPUT
def divider(i1, ib, x, skew=0.0):
    """IBIAS = I1·x/(x + D) with D = K_D·(IB - I1); skew is the junction error of the divider in units of nVT."""
    d = K_D * (ib - i1)
    if not x + d > 0:
        raise ModelError(f"divider has no solution (x {x:g} A, D {d:g} A)")
    weighted = x * math.exp(skew)
    return i1 * weighted / (weighted + d), d


def collector(ibias, stage, r1, servo_offset=0.0):
    """The servo holds the stage's emitters at IBIAS·R1 plus its own offset, so IE = N·(IBIAS + offset/R1)."""
    return UNITS * (ibias + servo_offset / r1) * stage.beta / (stage.beta + 1)


# NULL
def emitter_resistance(stage, r1, rt):
    """Ree of one unit: its own RE, R1 carrying IE, and the shared base resistor over beta."""
    return stage.re + r1 * (1 + 1 / stage.beta) + UNITS * rt / stage.beta


def null_current(stage, r1, rt):
    """IC·Ree = n·VT/2 for each unit."""
    return UNITS * stage.nvt() / (2 * emitter_resistance(stage, r1, rt))


# CORNER
def evaluate(corner):
    """Every current of the bias chain and the null error at one temperature's parameters."""
    try:
        r1, rt = float(corner["r1"]), float(corner["rt"])
        i2, ir1, x = (float(corner["currents"][name]) for name in ("i2", "ir1", "x"))
        servo_offset = float(corner["servo_offset_v"])
        junctions = {name: junction_from(corner["junctions"][name])
                     for name in ("few", "many", "diode", "replica", "stage")}
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"parameter missing or not a number: {error}") from None
    if min(r1, rt, i2, ir1, x) <= 0:
        raise ModelError("resistances and currents must be positive")

    i1 = stack_a(junctions["few"], junctions["many"], r1)
    ib = stack_b(junctions["replica"], junctions["diode"], r1, i2, ir1)
    ibias, d = divider(i1, ib, x)
    ic = collector(ibias, junctions["stage"], r1, servo_offset)
    inull = null_current(junctions["stage"], r1, rt)
    return {"i1": i1, "ib": ib, "d": d, "ibias": ibias, "ic": ic, "inull": inull,
            "re_replica": replica_re(junctions["replica"], junctions["diode"], i2, ir1),
            "ree": emitter_resistance(junctions["stage"], r1, rt) / UNITS,
            "bias_error_pct": 100 * (ic / inull - 1)}


# IIP3
def base_network(frequency, rt, follower_ohm, vb_farad, block_farad):
    """Source-to-base transfer and Thevenin impedance at the bases.

    The follower output, shunted by its cap_cmim, feeds the bases through the 50 ohm termination RT;
    the source reaches them through the DC block."""
    omega = 2j * np.pi * np.where(frequency > 0, frequency, 1.0)
    follower = follower_ohm / (1 + omega * follower_ohm * vb_farad)
    ground = rt + np.where(frequency > 0, follower, follower_ohm)
    source = SOURCE_OHM + 1 / (omega * block_farad)
    transfer = np.where(frequency > 0, ground / (ground + source), 0.0)
    impedance = np.where(frequency > 0, ground * source / (ground + source), ground)
    return transfer, impedance


def two_tone(stage, r1, rt, ic, follower_ohm, vb_farad, block_farad, emf=TONE_EMF_V, spacing=SPACING_HZ):
    """Collector spectrum of the stage under two tones, solved over one beat period.

    Each unit obeys V = n·VT·ln(IC/IS) + IC·(RE + R1·(1 + 1/beta)), so the power series is carried to
    every order. The bases' current returns through the base network at every frequency, and the
    servo holds the mean collector current at ic."""
    time = np.arange(SAMPLES) / (SAMPLES * spacing)
    frequency = np.fft.rfftfreq(SAMPLES, 1 / (SAMPLES * spacing))
    transfer, impedance = base_network(frequency, rt, follower_ohm, vb_farad, block_farad)
    tones = emf * (np.cos(2 * np.pi * F1_BIN * spacing * time) + np.cos(2 * np.pi * (F1_BIN + 1) * spacing * time))
    drive = np.fft.rfft(tones) * transfer

    nvt = stage.nvt()
    series = stage.re + r1 * (1 + 1 / stage.beta)
    unit_target = ic / UNITS
    level = stage.vbe(unit_target) + r1 * (1 + 1 / stage.beta) * unit_target
    base = np.full(SAMPLES, level)
    current = np.full(SAMPLES, unit_target)
    for _ in range(ITERATIONS):
        argument = np.log(stage.saturation * series / nvt) + base / nvt
        current = nvt / series * np.real(wrightomega(argument))
        base_current = np.fft.rfft(UNITS * current / stage.beta)
        level += (unit_target - current.mean()) * (nvt / unit_target + series)
        updated = level + np.fft.irfft(drive - impedance * base_current, SAMPLES)
        updated -= updated.mean() - level
        change = np.max(np.abs(updated - base))
        base = updated
        if change < TOLERANCE:
            break
    else:
        raise ModelError(f"two-tone solution did not settle ({change:g} V after {ITERATIONS} iterations)")
    return np.abs(np.fft.rfft(UNITS * current)) / SAMPLES


def iip3_dbm(spectrum, pin_dbm=PIN_DBM):
    fundamental = spectrum[F1_BIN]
    third = spectrum[F1_BIN - 1]
    if not fundamental > 0 or not third > 0:
        raise ModelError("no fundamental or no third-order product in the spectrum")
    return pin_dbm + 20 * math.log10(fundamental / third) / 2


def iip3(corner, ic=None):
    result = evaluate(corner)
    stage = junction_from(corner["junctions"]["stage"])
    try:
        follower_ohm = float(corner["follower_ohm"])
        vb_farad, block_farad = float(corner["vb_farad"]), float(corner["block_farad"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"base network parameter missing or not a number: {error}") from None
    spectrum = two_tone(stage, float(corner["r1"]), float(corner["rt"]), result["ic"] if ic is None else ic,
                        follower_ohm, vb_farad, block_farad)
    return iip3_dbm(spectrum)


# SWEEPS
def temperatures(params, low, high):
    table = params.get("temperatures")
    if not isinstance(table, dict) or not table:
        raise ModelError("parameter file holds no temperatures")
    try:
        chosen = sorted((float(temp), corner) for temp, corner in table.items() if low <= float(temp) <= high)
    except ValueError:
        raise ModelError("a temperature key is not a number") from None
    if not chosen:
        raise ModelError(f"no temperature between {low:g} and {high:g} C in the parameter file")
    return chosen


def largest_deviation(values, reference):
    """Largest distance of any value from the one at reference, and where it lies."""
    if reference not in values:
        raise ModelError(f"no value at the reference {reference:g}")
    worst = max(values, key=lambda key: abs(values[key] - values[reference]))
    return abs(values[worst] - values[reference]), worst


def iip3_deviation(params, reference_c=27.0):
    """Largest IIP3 change from reference_c over the temperatures of the parameter file."""
    values = {temp: iip3(corner) for temp, corner in temperatures(params, -math.inf, math.inf)}
    deviation, worst = largest_deviation(values, reference_c)
    return deviation, worst, values


def junction_shift(junction, current, area):
    """VBE change of a group of junctions whose mean area moved by area (a fraction)."""
    return -junction.nvt() * math.log(1 + area) - junction.re * current * area / (1 + area)


def mismatch(params, samples, seed=MC_SEED):
    """Bias error and IIP3 at the parameter file's own temperature over seeded draws.

    Junction areas move the stacks' balance and the divider; every MOS copy and amplifier device moves
    the bias error by its coefficient from the injection runs times its current's sigma."""
    try:
        corner = params["corner"]
        loops = {row["target"]: float(row["coefficient"]) for row in params["sensitivities"]["loops"]}
        copies = [float(row["predicted"]) for row in params["sensitivities"]["copies"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"sensitivities missing or not numbers: {error}") from None
    for loop in ("loop_a", "loop_b"):
        if loop not in loops:
            raise ModelError(f"no injection coefficient for {loop}")

    junctions = {name: junction_from(corner["junctions"][name]) for name in ("few", "many", "diode", "replica")}
    nominal = evaluate(corner)
    currents = corner["currents"]
    i1, i2, ir1 = nominal["i1"], float(currents["i2"]), float(currents["ir1"])
    generator = np.random.default_rng(seed)
    errors, linearity = [], []
    for _ in range(samples):
        def area(count):
            return float(generator.normal(0.0, AREA_SIGMA / math.sqrt(count)))

        stack_a_mv = 1e3 * (junction_shift(junctions["few"], i1 / FEW_A, area(FEW_A))
                            - junction_shift(junctions["many"], i1 / (FEW_A * RATIO_A), area(FEW_A * RATIO_A)))
        stack_b_mv = 1e3 * (junction_shift(junctions["replica"], i2, area(1))
                            - junction_shift(junctions["diode"], ir1, area(1)))
        skew = sum(sign * math.log(1 + area(4)) for sign in (1, -1, 1, -1))
        divided, _ = divider(nominal["i1"], nominal["ib"], float(currents["x"]), skew)
        error = (nominal["bias_error_pct"] + loops["loop_a"] * stack_a_mv + loops["loop_b"] * stack_b_mv
                 + 100 * (divided / nominal["ibias"] - 1)
                 + float(np.dot(generator.normal(size=len(copies)), copies)))
        errors.append(error)
        linearity.append(iip3(corner, ic=nominal["inull"] * (1 + error / 100)))
    return np.array(errors), np.array(linearity)


# PARAMETER FILE
def load(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: parameter file is missing (make model-params writes it)") from None
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file ({error.msg}, line {error.lineno})") from None
    if not isinstance(params, dict) or "corner" not in params or "temperatures" not in params:
        raise ModelError(f"{path}: parameter file lacks its corner or its temperatures")
    return params


def params_path(given):
    """The given file, else build/model_params.json when make model-params has written it, else the
    committed file."""
    if given:
        return Path(given), "given"
    if Path(DEFAULT_PARAMS).exists():
        return Path(DEFAULT_PARAMS), "built"
    return COMMITTED_PARAMS, "committed"


def temperature_range(text):
    try:
        low, high = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not LOW:HIGH in C") from None
    if low > high:
        raise argparse.ArgumentTypeError(f"'{text}' runs backwards")
    return low, high


def main(argv=None):
    options = argparse.ArgumentParser(prog=PROGRAM, description="bias error and IIP3 of amebias from its equations")
    options.add_argument("--params", help=f"parameter file (default {DEFAULT_PARAMS} when present, else the "
                         "file committed beside this module)")
    options.add_argument("--temp", type=temperature_range, default=(-40.0, 85.0), help="LOW:HIGH in C")
    options.add_argument("--mc", type=int, default=0, help="mismatch draws at the file's own temperature")
    options.add_argument("--seed", type=int, default=MC_SEED)
    options.add_argument("--csv", help="also write temp_c,bias_error_pct,iip3_dbm to this file")
    # A range such as -40:85 looks like an option to argparse, so it is joined to its flag.
    argv = list(sys.argv[1:] if argv is None else argv)
    for index in range(len(argv) - 1):
        if argv[index] == "--temp":
            argv[index:index + 2] = [f"--temp={argv[index + 1]}"]
            break
    arguments = options.parse_args(argv)
    try:
        path, kind = params_path(arguments.params)
        params = load(path)
        print(f"parameter file {path} ({kind})")
        print(f"parameters from {params.get('source', path)}")
        print(f"{'temp C':>7}{'IC mA':>9}{'null mA':>9}{'error %':>9}{'IIP3 dBm':>10}")
        rows = []
        for temp, corner in temperatures(params, *arguments.temp):
            result = evaluate(corner)
            rows.append((temp, result["bias_error_pct"], iip3(corner)))
            print(f"{temp:>7.1f}{result['ic'] * 1e3:>9.4f}{result['inull'] * 1e3:>9.4f}"
                  f"{result['bias_error_pct']:>9.2f}{rows[-1][2]:>10.2f}")
        if arguments.csv:
            Path(arguments.csv).write_text("temp_c,bias_error_pct,iip3_dbm\n"
                                           + "".join(f"{temp:g},{error:.4f},{linear:.3f}\n" for temp, error, linear in rows))
        if arguments.mc > 0:
            errors, linearity = mismatch(params, arguments.mc, arguments.seed)
            inside = np.mean(np.abs(errors) <= ERROR_LIMIT_PCT) * 100
            print(f"mismatch, {arguments.mc} draws, seed {arguments.seed}, at {params['corner'].get('temp_c')} C")
            print(f"bias error: mean {errors.mean():+.2f} %, sigma {errors.std(ddof=1):.2f} %, "
                  f"from {errors.min():+.2f} to {errors.max():+.2f} %, {inside:.1f} % within ±{ERROR_LIMIT_PCT:g} %")
            print(f"IIP3: median {np.median(linearity):+.2f} dBm, lowest {linearity.min():+.2f} dBm")
    except ModelError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
