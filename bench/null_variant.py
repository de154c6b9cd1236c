import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "null.sp"
NETLISTS = ROOT / "build" / "netlist"
LOOP_CELL = "amebias_loops"
TOP_CELL = "amebias"

# MISMATCH GROUPS
# The kit's corner libraries, by file, and the device group whose mismatch each one carries.
LIBRARY_GROUPS = {
    "cornermoslv.lib": "mos",
    "cornermoshv.lib": "mos",
    "cornerhbt.lib": "npn",
    "cornerres.lib": "res",
    "cornercap.lib": "cap",
}
GROUPS = {
    "mos": {"mos"},
    "npn": {"npn"},
    "passive": {"res", "cap"},
    "all": {"mos", "npn", "res", "cap"},
}
PAIR_GROUPS = {"nmos": "mos", "pmos": "mos", "npn": "npn", "rsil": "res", "rppd": "res", "cmim": "cap"}
HELD_LIMIT_PCT = 1e-9  # equal devices under plain models agree to rounding
DRAWN_LIMIT_PCT = 1e-6

# INJECTIONS
# Each loop is a pair of ports of amebias_loops: the node that closes the loop and the amplifier
# input that senses it. The source lifts the sense input above the node.
LOOPS = {
    "loop_a": ("A_R", "A_R_SENSE", 1.0),
    "loop_b": ("B_R0", "B_R0_SENSE", 1.0),
    "loop_servo": ("VE", "VE_SENSE", 0.1),  # 1 mV moves IC by about 8 %
}
COPY_STEP_PCT = 1.0
# Every copy of the bias cells, and the input pair and load mirror of each loop amplifier.
COPY_CELLS = {
    "stack_bias": None,
    "ref": None,
    "muldiv": None,
    "stack_amp": ("xm1", "xm2", "xm3", "xm4"),
    "servo": ("xm1", "xm2", "xm3", "xm4"),
}
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SWITCH_GATES = ("en", "enb")

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|checkvalid|timestep too small|aborted", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class VariantError(Exception):
    """A deck that cannot be built as asked, or a run that gave no figure."""


# NETLIST TEXT
def logical_lines(text):
    """Lines with continuations joined and comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise VariantError(f"continuation with nothing to continue: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if match is None:
        raise VariantError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def instance(line):
    """Name, nets, model and parameters of an X instance line."""
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    if len(positional) < 2:
        raise VariantError(f"instance without nets or model: '{line}'")
    return {"name": positional[0].lower(), "nets": [net.lower() for net in positional[1:-1]],
            "model": positional[-1].lower(), "parameters": parameters}


def subcircuits(lines):
    """Each subcircuit by name: its ports and the index range of its body in lines."""
    found = {}
    opened = None
    for index, line in enumerate(lines):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            opened = (tokens[1].lower(), ports, index)
        elif word == ".ends" and opened is not None:
            name, ports, start = opened
            found[name] = {"ports": ports, "start": start, "end": index}
            opened = None
    if opened is not None:
        raise VariantError(f"subcircuit {opened[0]} has no .ends")
    return found


def body(lines, cell):
    return range(cell["start"] + 1, cell["end"])


def find_instance(lines, cell, name):
    for index in body(lines, cell):
        if lines[index].lower().startswith("x") and instance(lines[index])["name"] == name:
            return index
    raise VariantError(f"no instance {name}")


def instances_of(lines, cell, model):
    return [index for index in body(lines, cell)
            if lines[index].lower().startswith("x") and instance(lines[index])["model"] == model]


# DECK
def inline(text, root=ROOT, depth=0):
    """Logical lines of netlist text with every project .include replaced by the file it names."""
    if depth > 4:
        raise VariantError("includes nested too deep")
    lines = []
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".include" and len(tokens) == 2 and not Path(tokens[1].strip("\"'")).is_absolute():
            lines += inline(read(root / tokens[1].strip("\"'")), root, depth + 1)
        else:
            lines.append(line)
    return lines


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise VariantError(f"{path}: cannot be read ({error.strerror})") from None


def read_deck(path=DECK):
    """Title line and logical lines of a bench deck."""
    title, _, rest = read(path).partition("\n")
    return title, inline(rest)


def included_files(netlist_path):
    """Cell netlists that signoff's cell list includes, in order."""
    files = []
    for line in logical_lines(read(netlist_path)):
        tokens = line.split()
        if tokens[0].lower() == ".include":
            files.append(Path(tokens[1].strip("\"'")))
    if not files:
        raise VariantError(f"{netlist_path}: includes no cell netlist")
    return files


def cell_lines(netlist_path):
    lines = []
    for path in included_files(netlist_path):
        lines += logical_lines(read(path))
    return lines


# HEADER
def swap_libraries(header, group):
    """The header with every library outside group set to its plain section, and the sections used."""
    if group not in GROUPS:
        raise VariantError(f"unknown group '{group}' (one of {', '.join(GROUPS)})")
    lines = header.splitlines()
    sections = {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) != 3 or tokens[0].lower() != ".lib":
            continue
        library = Path(tokens[1]).name.lower()
        if library not in LIBRARY_GROUPS:
            continue
        if library in sections:
            raise VariantError(f"header loads {library} twice")
        if not tokens[2].lower().endswith("_mismatch"):
            raise VariantError(f"header loads {library} section {tokens[2]} without mismatch; "
                               "run with samples")
        section = tokens[2] if LIBRARY_GROUPS[library] in GROUPS[group] else tokens[2][:-len("_mismatch")]
        lines[index] = f"{tokens[0]} {tokens[1]} {section}"
        sections[library] = section
    missing = sorted(set(LIBRARY_GROUPS) - set(sections))
    if missing:
        raise VariantError(f"header lacks {', '.join(missing)}")
    return "\n".join(lines) + "\n", sections


def drop_parameter(header, name):
    """The header without the .param line of a command argument, which ngspice would read as a
    number and fail on."""
    kept = [line for line in header.splitlines()
            if not re.fullmatch(rf"\.param\s+{name}\s*=\s*\S+\s*", line.strip(), re.IGNORECASE)]
    return "\n".join(kept) + "\n"


def nominal_header(header):
    for line in header.splitlines():
        tokens = line.split()
        if len(tokens) == 3 and tokens[0].lower() == ".lib" and tokens[2].lower().endswith("_mismatch"):
            raise VariantError(f"header draws mismatch ({tokens[2]}); injections run without samples")
    return header


# MISMATCH CHECK
# Two equal devices of each kind, each at its own bias source. Under a mismatch library they differ,
# under a plain one they agree to rounding.
CHECK_DECK = """mismatch check of the header's libraries
.include {header}
VGN gn 0 1.0
VDN1 dn1 0 1.5
VDN2 dn2 0 1.5
XN1 dn1 gn 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
XN2 dn2 gn 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
VSP sp 0 3.0
VGP gp 0 2.0
VDP1 dp1 0 1.5
VDP2 dp2 0 1.5
XP1 dp1 gp sp sp sg13_hv_pmos w=1u l=1u ng=1 m=1
XP2 dp2 gp sp sp sg13_hv_pmos w=1u l=1u ng=1 m=1
VBQ bq 0 0.8
VCQ1 cq1 0 1.0
VCQ2 cq2 0 1.0
XQ1 cq1 bq 0 0 npn13G2 selft=0 Nx=1
XQ2 cq2 bq 0 0 npn13G2 selft=0 Nx=1
VRS1 rs1 0 1.0
VRS2 rs2 0 1.0
XRS1 rs1 0 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
XRS2 rs2 0 0 rsil w=2e-6 l=9.05e-6 m=1 b=0
VRP1 rp1 0 1.0
VRP2 rp2 0 1.0
XRP1 rp1 0 0 rppd w=1e-6 l=20e-6 m=1 b=0
XRP2 rp2 0 0 rppd w=1e-6 l=20e-6 m=1 b=0
VC1 cm1 0 pwl(0 0 1u 1)
VC2 cm2 0 pwl(0 0 1u 1)
XC1 cm1 0 cap_cmim w=20e-6 l=20e-6 m=1
XC2 cm2 0 cap_cmim w=20e-6 l=20e-6 m=1
.control
set num_threads=1
tran 10n 1u
let n = length(time) - 1
{measures}
.endc
.end
"""
PAIR_SOURCES = {"nmos": "vdn", "pmos": "vdp", "npn": "vcq", "rsil": "vrs", "rppd": "vrp", "cmim": "vc"}


def check_deck(header_name):
    measures = []
    for kind, source in PAIR_SOURCES.items():
        measures.append(f"let pair = 100 * abs(i({source}1)[n] / i({source}2)[n] - 1)")
        measures.append(f'echo "pair_{kind}_pct = $&pair"')
    return CHECK_DECK.format(header=header_name, measures="\n".join(measures))


def judge_pairs(spreads, group):
    """Fails unless the pairs of the kept groups differ and every other pair agrees."""
    kept = GROUPS[group]
    for kind in PAIR_SOURCES:
        if f"pair_{kind}_pct" not in spreads:
            raise VariantError(f"mismatch check printed no pair_{kind}_pct")
    for name in sorted(set(PAIR_GROUPS.values())):
        values = [spreads[f"pair_{kind}_pct"] for kind, owner in PAIR_GROUPS.items() if owner == name]
        if name in kept and max(values) <= DRAWN_LIMIT_PCT:
            raise VariantError(f"{name} devices show no mismatch ({max(values):g} %) "
                               f"though group {group} keeps it")
        if name not in kept and max(values) > HELD_LIMIT_PCT:
            raise VariantError(f"{name} devices still mismatch ({max(values):g} %) "
                               f"though group {group} holds it")


# LOOP INJECTION
def inject_loop(lines, loop):
    """Puts a source in series with the sense input of one loop inside the amebias wrapper."""
    drive_port, sense_port, millivolts = LOOPS[loop]
    cells = subcircuits(lines)
    for name in (TOP_CELL, LOOP_CELL):
        if name not in cells:
            raise VariantError(f"the deck defines no subcircuit {name}")
    ports = cells[LOOP_CELL]["ports"]
    for port in (drive_port, sense_port):
        if port.lower() not in ports:
            raise VariantError(f"{LOOP_CELL} has no port {port}")

    targets = instances_of(lines, cells[TOP_CELL], LOOP_CELL)
    if len(targets) != 1:
        raise VariantError(f"{TOP_CELL} holds {len(targets)} instances of {LOOP_CELL}, expected one")
    index = targets[0]
    tokens = lines[index].split()
    drive = tokens[1 + ports.index(drive_port.lower())]
    sense = 1 + ports.index(sense_port.lower())
    if tokens[sense].lower() != drive.lower():
        raise VariantError(f"{sense_port} is not tied to {drive_port} in {TOP_CELL}")
    tokens[sense] = "inject_sense"
    edited = list(lines)
    edited[index] = " ".join(tokens)
    edited.insert(index + 1, f"VINJECT inject_sense {drive} DC {millivolts}m")
    return edited


# COPY INJECTION
def copy_targets(deck_lines, cell_text_lines, cells=COPY_CELLS):
    """Every current-carrying MOS of the named cells, as instance.device of amebias_loops.

    Enable switches and devices whose drain and source meet at one net (spare copies) are left out."""
    deck_cells = subcircuits(deck_lines)
    if LOOP_CELL not in deck_cells:
        raise VariantError(f"the deck defines no subcircuit {LOOP_CELL}")
    library = subcircuits(cell_text_lines)
    targets = []
    for index in body(deck_lines, deck_cells[LOOP_CELL]):
        if not deck_lines[index].lower().startswith("x"):
            continue
        holder = instance(deck_lines[index])
        if holder["model"] not in cells:
            continue
        cell = library.get(holder["model"])
        if cell is None:
            raise VariantError(f"cell {holder['model']} is not in the netlists")
        wanted = cells[holder["model"]]
        outside = dict(zip(cell["ports"], holder["nets"]))
        for line_index in body(cell_text_lines, cell):
            line = cell_text_lines[line_index]
            if not line.lower().startswith("x"):
                continue
            device = instance(line)
            if device["model"] not in MOS_MODELS or (wanted is not None and device["name"] not in wanted):
                continue
            drain, gate, source = (device["nets"][position] for position in (0, 1, 2))
            if gate in SWITCH_GATES:
                continue
            if outside.get(drain, f"{holder['name']}.{drain}") == outside.get(source, f"{holder['name']}.{source}"):
                continue
            targets.append(f"{holder['name']}.{device['name']}")
        if wanted is not None:
            found = {target.split(".")[1] for target in targets if target.startswith(holder["name"] + ".")}
            if set(wanted) - found:
                raise VariantError(f"{holder['name']} ({holder['model']}) lacks {', '.join(sorted(set(wanted) - found))}")
    return targets


def scaled_cell(cell_text_lines, model, device, factor):
    """A copy of cell model, named model_inject, with the width of one device scaled by factor."""
    library = subcircuits(cell_text_lines)
    if model not in library:
        raise VariantError(f"cell {model} is not in the netlists")
    cell = library[model]
    lines = cell_text_lines[cell["start"]:cell["end"] + 1]
    header = lines[0].split()
    lines[0] = " ".join([header[0], f"{model}_inject"] + header[2:])
    for index, line in enumerate(lines):
        if line.lower().startswith("x") and instance(line)["name"] == device:
            parameters = instance(line)["parameters"]
            width = next((key for key in parameters if key.lower() == "w"), None)
            if width is None:
                raise VariantError(f"{model}.{device} has no w")
            old = f"{width}={parameters[width]}"
            lines[index] = " ".join(f"{width}={spice_number(parameters[width]) * factor:.6g}" if token == old
                                    else token for token in line.split())
            return lines
    raise VariantError(f"cell {model} has no device {device}")


def inject_copy(deck_lines, cell_text_lines, target):
    holder_name, _, device = target.partition(".")
    cells = subcircuits(deck_lines)
    if LOOP_CELL not in cells:
        raise VariantError(f"the deck defines no subcircuit {LOOP_CELL}")
    index = find_instance(deck_lines, cells[LOOP_CELL], holder_name)
    holder = instance(deck_lines[index])
    clone = scaled_cell(cell_text_lines, holder["model"], device, 1 + COPY_STEP_PCT / 100)
    tokens = deck_lines[index].split()
    position = max(position for position, token in enumerate(tokens) if "=" not in token)
    tokens[position] = f"{holder['model']}_inject"
    edited = list(deck_lines)
    edited[index] = " ".join(tokens)
    return clone + edited


def device_geometry(cell_text_lines, deck_lines, target):
    holder_name, _, device = target.partition(".")
    cells = subcircuits(deck_lines)
    holder = instance(deck_lines[find_instance(deck_lines, cells[LOOP_CELL], holder_name)])
    library = subcircuits(cell_text_lines)
    line = cell_text_lines[find_instance(cell_text_lines, library[holder["model"]], device)]
    found = instance(line)
    parameters = {key.lower(): value for key, value in found["parameters"].items()}
    return {"model": found["model"], "w": spice_number(parameters["w"]), "l": spice_number(parameters["l"]),
            "cell": holder["model"]}


# PROBES
def top_prefix(deck_lines):
    """Hierarchical prefix of amebias_loops in the bench, for example xdut.xl."""
    cells = subcircuits(deck_lines)
    inside = set()
    for cell in cells.values():
        inside.update(range(cell["start"], cell["end"] + 1))
    outside = []
    for index, line in enumerate(deck_lines):
        if line.split()[0].lower() == ".control":
            break
        if index not in inside and line.lower().startswith("x") and instance(line)["model"] == TOP_CELL:
            outside.append(instance(line))
    if len(outside) != 1:
        raise VariantError(f"the bench holds {len(outside)} instances of {TOP_CELL}, expected one")
    inner = instances_of(deck_lines, cells[TOP_CELL], LOOP_CELL)
    return f"{outside[0]['name']}.{instance(deck_lines[inner[0]])['name']}"


def add_probes(deck_lines, devices):
    """gm and drain current of each device, printed after the first transient of the control block."""
    prefix = top_prefix(deck_lines)
    measures = []
    for target, geometry in devices.items():
        vector = f"@n.{prefix}.{target}.n{geometry['model']}"
        measures += [f"let probe_gm = {vector}[gm]", f"let probe_ids = {vector}[ids]",
                     f'echo "probe {target} $&probe_gm $&probe_ids"']
    return after_first_transient(deck_lines, measures)


def after_first_transient(deck_lines, measures):
    """The deck with measures placed right after the first transient of its control block."""
    inside = False
    for index, line in enumerate(deck_lines):
        word = line.split()[0].lower()
        inside = inside or word == ".control"
        if inside and word == "tran":
            return deck_lines[:index + 1] + measures + deck_lines[index + 1:]
    raise VariantError("the bench's control block runs no transient")


def read_probes(log_text, devices):
    probes = {}
    for line in log_text.splitlines():
        tokens = line.split()
        if len(tokens) == 4 and tokens[0] == "probe" and tokens[1] in devices:
            try:
                probes[tokens[1]] = {**devices[tokens[1]], "gm": float(tokens[2]), "ids": float(tokens[3])}
            except ValueError:
                raise VariantError(f"unreadable probe line '{line}'") from None
    missing = sorted(set(devices) - set(probes))
    if missing:
        raise VariantError(f"no operating point for {', '.join(missing)}")
    return probes


# RUNS
def simulate(deck_text, folder, name):
    (folder / f"{name}.sp").write_text(deck_text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if run.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {run.returncode}"
        raise VariantError(f"{name}.sp failed: {detail} (see {folder / name}.log)")
    return log


def figures(text):
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE_LINE.match, text.splitlines()) if match}


def measure_null(folder):
    run = subprocess.run([sys.executable, "-m", "amebias.null", "--dir", str(folder)], cwd=ROOT,
                         capture_output=True, text=True)
    (folder / "null_post.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise VariantError(f"amebias.null failed: {run.stderr.strip()}")
    result = figures(run.stdout)
    if "bias_error_pct" not in result:
        raise VariantError("amebias.null printed no bias_error_pct")
    return result


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise VariantError(f"{', '.join(missing)} not set; run as a signoff command bench")
    return (Path(os.environ[name]) for name in names)


def build(deck_lines, title, header_name, netlist, prefix=()):
    return "\n".join([title, f".include {header_name}", f'.include "{netlist}"', *prefix, *deck_lines]) + "\n"


def run_split(group):
    header_path, netlist, folder = environment()
    header, sections = swap_libraries(drop_parameter(read(header_path), "group"), group)
    (folder / "header_variant.spice").write_text(header)

    spreads = figures(simulate(check_deck("header_variant.spice"), folder, "check"))
    judge_pairs(spreads, group)

    title, deck_lines = read_deck()
    included_files(netlist)
    log = simulate(build(deck_lines, title, "header_variant.spice", netlist), folder, "null")
    result = {**{name: value for name, value in figures(log).items() if name == "ic_ma"}, **measure_null(folder)}
    record = {"mode": "split", "group": group, "seed": os.environ.get("SIGNOFF_SEED", ""),
              "sections": sections, "pairs": spreads, "figures": result}
    return record, {**result, **spreads}


def run_inject(target):
    header_path, netlist, folder = environment()
    header = nominal_header(drop_parameter(read(header_path), "inject"))
    (folder / "header_variant.spice").write_text(header)

    title, deck_lines = read_deck()
    cell_text = cell_lines(netlist)
    copies = copy_targets(deck_lines, cell_text)
    probed = {name: device_geometry(cell_text, deck_lines, name) for name in copies}
    if target == "base":
        kind, step, unit, edited = "base", 0.0, "", deck_lines
    elif target in LOOPS:
        kind, step, unit, edited = "loop", LOOPS[target][2], "mV", inject_loop(deck_lines, target)
    elif target in copies:
        kind, step, unit = "copy", COPY_STEP_PCT, "%"
        edited = inject_copy(deck_lines, cell_text, target)
    else:
        raise VariantError(f"unknown injection '{target}' (base, {', '.join(LOOPS)} or one of {', '.join(copies)})")

    log = simulate(build(add_probes(edited, probed), title, "header_variant.spice", netlist), folder, "null")
    probes = read_probes(log, probed)
    result = {**{name: value for name, value in figures(log).items() if name == "ic_ma"}, **measure_null(folder)}
    record = {"mode": "inject", "target": target, "kind": kind, "step": step, "unit": unit,
              "probes": probes, "figures": result}
    return record, result


def list_targets(netlist_folder=NETLISTS):
    title, deck_lines = read_deck()
    cell_text = []
    for path in sorted(Path(netlist_folder).glob("*.spice")):
        cell_text += logical_lines(path.read_text())
    return ["base", *LOOPS, *copy_targets(deck_lines, cell_text)]


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="null_variant",
                                        description="null bench with one mismatch group or one injection")
    choice = arguments.add_mutually_exclusive_group(required=True)
    choice.add_argument("--group", help=f"mismatch kept: {', '.join(GROUPS)}")
    choice.add_argument("--inject", help="base, a loop or instance.device of amebias_loops")
    choice.add_argument("--list", action="store_true", help="print every injection, comma-separated")
    options = arguments.parse_args(argv)
    try:
        if options.list:
            print(",".join(list_targets()))
            return 0
        record, printed = run_split(options.group) if options.group else run_inject(options.inject)
    except (VariantError, OSError) as error:
        print(f"null_variant: {error}", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "variant.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
