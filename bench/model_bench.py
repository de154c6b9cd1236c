import argparse
import importlib.util
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from amebias.io import MeasurementError, read_wrdata  # noqa: E402
from amebias import model  # noqa: E402

SPEC = importlib.util.spec_from_file_location("null_variant", ROOT / "bench" / "null_variant.py")
variant = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(variant)
VariantError = variant.VariantError

# PROBES
# Operating point of the bias chain at the end of the null bench's bias transient.
DEVICES = {
    "i1": ("xmul.xmna", "sg13_hv_nmos"),
    "ib": ("xbiasb.xm1", "sg13_hv_pmos"),
    "ir1": ("xref.xmr1", "sg13_hv_pmos"),
    "i2": ("xref.xmi2", "sg13_hv_pmos"),
    "x": ("xref.xmr2", "sg13_hv_pmos"),
    "ibias": ("xmul.xmpo2", "sg13_hv_pmos"),
    "follower": ("xservo.xmns", "sg13_hv_nmos"),
}

# BLOCK RUNS
# The kit's thermal resistance of an Nx = 1 junction (3.26e3·4^0.9 K/W) heats the replica by its
# own power; the unit run gives it that rise as dtemp.
THERMAL_OHM = 3.26e3 * 4 ** 0.9
SWEEP = (0.30, 1.15, 0.5e-3)
TEMPERATURES = [-40.0 + 12.5 * step for step in range(11)]
REFERENCE_C = 27.0
RESISTOR_VOLTS = 0.1
CAP_RAMP = 1e6  # V/s


def fail(message):
    raise VariantError(message)


# NULL RUN
def probe_lines(prefix):
    lines = ["let model_n = length(time) - 1"]
    for name, (device, kind) in DEVICES.items():
        lines += [f"let model_probe = @n.{prefix}.{device}.n{kind}[ids]", f'echo "probe {name} $&model_probe"']
    lines += [f"let model_probe = v({prefix}.b_c)[model_n] - v({prefix}.xcore.er)[model_n]",
              'echo "probe vce_replica $&model_probe"',
              f"let model_probe = v(rfout)[model_n] - v({prefix.split('.')[0]}.ve)[model_n]",
              'echo "probe vce_stage $&model_probe"']
    return lines


def with_probes(deck_lines):
    return variant.after_first_transient(deck_lines, probe_lines(variant.top_prefix(deck_lines)))


def read_probes(log):
    wanted = [*DEVICES, "vce_replica", "vce_stage"]
    found = {}
    for line in log.splitlines():
        tokens = line.split()
        if len(tokens) == 3 and tokens[0] == "probe" and tokens[1] in wanted:
            try:
                found[tokens[1]] = abs(float(tokens[2]))
            except ValueError:
                fail(f"unreadable probe line '{line}'")
    missing = [name for name in wanted if name not in found]
    if missing:
        fail(f"null run printed no {', '.join(missing)}")
    return found


# UNIT RUN
def cell_line(cell_text, cell, device):
    library = variant.subcircuits(cell_text)
    if cell not in library:
        fail(f"cell {cell} is not in the netlists")
    return cell_text[variant.find_instance(cell_text, library[cell], device)]


def geometry(line):
    found = variant.instance(line)
    return found["model"], " ".join(f"{key}={value}" for key, value in found["parameters"].items())


def unit_deck(header_name, netlist, cell_text, probes, figures, temp_c):
    library = variant.subcircuits(cell_text)
    segment = next((cell_text[index] for index in variant.body(cell_text, library["stage"])
                    if cell_text[index].lower().startswith("x")
                    and variant.instance(cell_text[index])["model"] == "rsil"), None)
    if segment is None:
        fail("the stage holds no rsil segment")
    rsil, rsil_size = geometry(segment)
    rppd, rt_size = geometry(cell_line(cell_text, "stage", "xrt"))
    cmim, block_size = geometry(cell_line(cell_text, "stage", "xcin"))
    _, vb_size = geometry(cell_line(cell_text, "servo", "xcvb"))
    replica_rise = probes["i2"] * probes["vce_replica"] * THERMAL_OHM

    segments = [f"XR1S{index} r1_{index} r1_{index + 1} 0 {rsil} {rsil_size}" for index in range(10)]
    segments[-1] = segments[-1].replace("r1_10", "0")
    temps = sorted(set(TEMPERATURES) | {REFERENCE_C, temp_c})
    sweeps = []
    for temp in temps:
        sweeps += [f"option temp={temp:g}", f"dc VB {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                   f"wrdata unit_{temp:g}.txt i(vcs) i(ves) i(vcr) i(ver) i(vcp) i(vep) i(vr1) i(vrt)"]
    lines = [
        "model bench: npn13G2 units, R1 and the base network's parts",
        f".include {header_name}",
        f'.include "{netlist}"',
        "VB b 0 0.7",
        f"VCS cs 0 {probes['vce_stage']:.6g}",
        f"XQS cs b es 0 npn13G2 selft=0 dtemp={figures['stage_dtemp_k']:.6g} Nx=1",
        "VES es 0 0",
        f"VCR cr 0 {probes['vce_replica']:.6g}",
        f"XQR cr b er 0 npn13G2 selft=0 dtemp={replica_rise:.6g} Nx=1",
        "VER er 0 0",
        "VCP cp b 0",
        "XQP cp b ep 0 npn13G2 selft=0 Nx=1",
        "VEP ep 0 0",
        f"VR1 r1_0 0 {RESISTOR_VOLTS}",
        *segments,
        f"VRT rt 0 {RESISTOR_VOLTS}",
        f"XRT rt 0 0 {rppd} {rt_size}",
        f"VCV cv 0 pwl(0 0 1u {CAP_RAMP * 1e-6:g})",
        f"XCV cv 0 {cmim} {vb_size}",
        f"VCB cb 0 pwl(0 0 1u {CAP_RAMP * 1e-6:g})",
        f"XCB cb 0 {cmim} {block_size}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *sweeps,
        "tran 10n 1u",
        "let model_n = length(time) - 1",
        "let cap_vb = -i(vcv)[model_n]",
        "let cap_block = -i(vcb)[model_n]",
        'echo "cap vb $&cap_vb"',
        'echo "cap block $&cap_block"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", temps, replica_rise


def read_caps(log):
    caps = {}
    for line in log.splitlines():
        tokens = line.split()
        if len(tokens) == 3 and tokens[0] == "cap":
            try:
                caps[tokens[1]] = abs(float(tokens[2])) / CAP_RAMP
            except ValueError:
                fail(f"unreadable capacitance line '{line}'")
    for name in ("vb", "block"):
        if not caps.get(name, 0) > 0:
            fail(f"unit run printed no capacitance for {name}")
    return caps


def unit_curves(path):
    names, data = read_wrdata(path, widths=(9,))
    columns = dict(zip(names, data.T))
    def current(name):
        return abs(columns[name])
    return {
        "vbe": columns[names[0]],
        "stage": (current("i(vcs)"), current("i(ves)")),
        "replica": (current("i(vcr)"), current("i(ver)")),
        "plain": (current("i(vcp)"), current("i(vep)")),
        "r1": RESISTOR_VOLTS / current("i(vr1)")[0],
        "rt": RESISTOR_VOLTS / current("i(vrt)")[0],
    }


# PARAMETERS
def corner_parameters(curves, temp, temp_c, probes, figures, caps):
    scale = (temp + model.ZERO_CELSIUS) / (temp_c + model.ZERO_CELSIUS)
    i1, unit = probes["i1"] * scale, figures["ic_ma"] * 1e-3 / model.UNITS * scale
    vbe = curves["vbe"]

    def fit(device, center, emitter, rise=0.0):
        collector_current, emitter_current = curves[device]
        current = emitter_current if emitter else collector_current
        junction = model.fit_junction(vbe, current, emitter_current - collector_current, temp + rise, center)
        return vars(junction)

    stage = fit("stage", unit, emitter=False, rise=figures["stage_dtemp_k"])
    follower_amps = probes["follower"] + figures["ic_ma"] * 1e-3 / stage["beta"]
    return {
        "temp_c": temp,
        "r1": curves["r1"],
        "rt": curves["rt"],
        "currents": {name: probes[name] for name in ("i2", "ir1", "x")},
        "servo_offset_v": figures["servo_offset_mv"] * 1e-3,
        "junctions": {
            "few": fit("plain", i1 / model.FEW_A, emitter=True),
            "many": fit("plain", i1 / (model.FEW_A * model.RATIO_A), emitter=True),
            "diode": fit("plain", probes["ir1"], emitter=True),
            "replica": fit("replica", probes["i2"], emitter=True, rise=figures["replica_dtemp_k"]),
            "stage": stage,
        },
        "follower_ohm": stage["n"] * model.thermal_voltage(temp + figures["stage_dtemp_k"]) / follower_amps,
        "vb_farad": caps["vb"],
        "block_farad": caps["block"],
    }


def run():
    header_path, netlist, folder = variant.environment()
    header_name = "header.spice"
    (folder / header_name).write_text(variant.read(header_path))
    temp_c = next((float(match.group(1)) for match in
                   map(re.compile(r"^\.temp\s+(\S+)", re.IGNORECASE).match, variant.read(header_path).splitlines())
                   if match), None)
    if temp_c is None:
        fail("the header sets no .temp")

    title, deck_lines = variant.read_deck()
    log = variant.simulate(variant.build(with_probes(deck_lines), title, header_name, netlist), folder, "null")
    probes = read_probes(log)
    printed = variant.figures(log)
    for name in ("ic_ma", "stage_dtemp_k", "servo_offset_mv"):
        if name not in printed:
            fail(f"null run printed no {name}")
    transistors = variant.measure_null(folder)

    cell_text = variant.cell_lines(netlist)
    deck, temps, replica_rise = unit_deck(header_name, netlist, cell_text, probes, printed, temp_c)
    figures = {**printed, "replica_dtemp_k": replica_rise}
    unit_log = variant.simulate(deck, folder, "unit")
    caps = read_caps(unit_log)
    table = {}
    for temp in temps:
        curves = unit_curves(folder / f"unit_{temp:g}.txt")
        table[f"{temp:g}"] = corner_parameters(curves, temp, temp_c, probes, figures, caps)

    params = {"source": f"model bench at {os.environ.get('SIGNOFF_CORNER', 'its corner')}",
              "corner": table[f"{temp_c:g}"], "temperatures": table,
              "simulated": {**probes, **figures, "inull": transistors["inull_ma"] * 1e-3,
                            "bias_error_pct": transistors["bias_error_pct"]}}
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")

    predicted = model.evaluate(params["corner"])
    deviation, worst, _ = model.iip3_deviation(params)
    return {
        "null_error_diff_pp": abs(predicted["bias_error_pct"] - transistors["bias_error_pct"]),
        "iip3_dev_db": deviation,
        "iip3_dev_worst_c": worst,
        "iip3_model_dbm": model.iip3(params["corner"]),
        "error_model_pct": predicted["bias_error_pct"],
        "error_transistors_pct": transistors["bias_error_pct"],
        "ic_dev_pct": 100 * (predicted["ic"] / (printed["ic_ma"] * 1e-3) - 1),
        "null_dev_pct": 100 * (predicted["inull"] / (transistors["inull_ma"] * 1e-3) - 1),
        "i1_dev_pct": 100 * (predicted["i1"] / probes["i1"] - 1),
        "ib_dev_pct": 100 * (predicted["ib"] / (probes["ib"] + probes["ir1"]) - 1),
        "ibias_dev_pct": 100 * (predicted["ibias"] / probes["ibias"] - 1),
    }


def main(argv=None):
    argparse.ArgumentParser(prog="model_bench", description="model of amebias against its transistors").parse_args(argv)
    try:
        printed = run()
    except (VariantError, MeasurementError, model.ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
