import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from .io import MeasurementError

PROGRAM = "amebias.mismatch"

# KIT MISMATCH
# sg13_hv threshold and current-factor sigma of one device, times the square root of W·L in um2,
# from the kit's hv MOS mismatch library.
THRESHOLD_MV_UM = {"sg13_hv_nmos": 7.0, "sg13_hv_pmos": 4.5}
CURRENT_FACTOR_PCT_UM = {"sg13_hv_nmos": 0.5, "sg13_hv_pmos": 0.4}

# Amplifier that senses each loop, whose input pair is also stepped one device at a time.
AMPLIFIERS = {"loop_a": "xampa", "loop_b": "xampb", "loop_servo": "xservo"}
PAIR = ("xm1", "xm2")

# RECORDS
def records(folder, mode):
    """Every variant.json under folder written in this mode."""
    found = []
    for path in sorted(Path(folder).rglob("variant.json")):
        try:
            record = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise MeasurementError(f"{path}: unreadable ({error})") from None
        if not isinstance(record, dict):
            raise MeasurementError(f"{path}: not a run record")
        if record.get("mode") == mode:
            record["path"] = str(path)
            found.append(record)
    if not found:
        raise MeasurementError(f"{folder}: no {mode} runs")
    return found


def figure(record, name):
    try:
        value = float(record["figures"][name])
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{record['path']}: no figure {name}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{record['path']}: {name} is {value}")
    return value


# SPLIT
def split(folder, groups, samples):
    """Mean and sigma of bias_error_pct for each mismatch group, from exactly samples seeds each."""
    runs = records(folder, "split")
    table = []
    for group in groups:
        mine = [record for record in runs if record.get("group") == group]
        seeds = {record.get("seed") for record in mine}
        if len(mine) != samples or len(seeds) != samples:
            raise MeasurementError(f"group {group}: {len(mine)} runs on {len(seeds)} seeds, expected {samples}")
        values = np.array([figure(record, "bias_error_pct") for record in mine])
        kept = sorted({section for record in mine for section in record.get("sections", {}).values()
                       if section.endswith("_mismatch")})
        if not kept:
            raise MeasurementError(f"group {group}: no run kept a mismatch library")
        table.append({"group": group, "runs": len(values), "seeds": sorted(seeds),
                      "mean": values.mean(), "sigma": values.std(ddof=1),
                      "least": values.min(), "greatest": values.max(), "kept": kept})
    strays = {record.get("group") for record in runs} - set(groups)
    if strays:
        raise MeasurementError(f"runs of groups not asked for: {', '.join(sorted(map(str, strays)))}")
    return table


def print_split(table):
    print(f"{'group':<9}{'runs':>5}  {'seeds':<13}{'mean %':>9}{'sigma %':>9}{'least %':>9}{'greatest %':>11}"
          "  mismatch kept")
    for row in table:
        seeds = f"{row['seeds'][0]}-{row['seeds'][-1]}"
        print(f"{row['group']:<9}{row['runs']:>5}  {seeds:<13}{row['mean']:>9.2f}{row['sigma']:>9.2f}"
              f"{row['least']:>9.2f}{row['greatest']:>11.2f}  {', '.join(row['kept'])}")


# INJECTION
def operating_point(probes, name):
    """Model, W·L in um2, gm and drain current of one probed device."""
    try:
        probe = probes[name]
        model = probe["model"]
        area = float(probe["w"]) * float(probe["l"]) * 1e12
        gm, current = float(probe["gm"]), float(probe["ids"])
    except KeyError as error:
        raise MeasurementError(f"no operating point for {name} ({error} missing)") from None
    except (TypeError, ValueError):
        raise MeasurementError(f"unreadable operating point for {name}") from None
    if model not in THRESHOLD_MV_UM:
        raise MeasurementError(f"{name}: no kit mismatch for model {model}")
    if not all(math.isfinite(value) for value in (area, gm, current)) or area <= 0 or current == 0:
        raise MeasurementError(f"{name}: {area:g} um2 carrying {current:g} A")
    return model, area, abs(gm), abs(current)


def device_sigma_pct(probes, name):
    """gm/ID, threshold sigma in mV, and the sigma of the device's current at fixed terminal
    voltages in percent (gm/ID times the threshold sigma, and the current factor, in quadrature)."""
    model, area, gm, current = operating_point(probes, name)
    threshold_mv = THRESHOLD_MV_UM[model] / math.sqrt(area)
    factor_pct = CURRENT_FACTOR_PCT_UM[model] / math.sqrt(area)
    return gm / current, threshold_mv, math.hypot(gm / current * threshold_mv * 0.1, factor_pct)


def injection(record):
    """Kind, step and unit of one injection run."""
    kind, unit = record.get("kind"), record.get("unit")
    try:
        step = float(record.get("step"))
    except (TypeError, ValueError):
        step = math.nan
    if (kind, unit) not in (("loop", "mV"), ("copy", "%")) or not step > 0:
        raise MeasurementError(f"{record['path']}: not an injection ({kind}, {record.get('step')} {unit})")
    return kind, step, unit


def inject(folder, targets):
    """Coefficient of bias error for each injection, and each copy's predicted sigma, largest first."""
    runs = {}
    for record in records(folder, "inject"):
        target = record.get("target")
        if target in runs:
            raise MeasurementError(f"two runs of {target}")
        runs[target] = record
    missing = [target for target in ["base", *targets] if target not in runs]
    if missing:
        raise MeasurementError(f"no run of {', '.join(dict.fromkeys(missing))}")

    base = runs["base"]
    base_error = figure(base, "bias_error_pct")
    base_null = figure(base, "inull_ma")
    probes = base.get("probes")
    rows = []
    for target in targets:
        if target == "base":
            continue
        record = runs[target]
        kind, step, unit = injection(record)
        change = figure(record, "bias_error_pct") - base_error
        row = {"target": target, "kind": kind, "step": step, "unit": unit, "change": change,
               "coefficient": change / step, "null_move": 100 * (figure(record, "inull_ma") / base_null - 1)}
        if kind == "copy":
            gm_id, threshold, current = device_sigma_pct(probes, target)
            row.update(area=operating_point(probes, target)[1], gm_id=gm_id, threshold=threshold,
                       device_sigma=current, predicted=abs(row["coefficient"]) * current)
        elif target not in AMPLIFIERS:
            raise MeasurementError(f"{record['path']}: no amplifier known for loop {target}")
        rows.append(row)
    copies = sorted((row for row in rows if "predicted" in row), key=lambda row: row["predicted"], reverse=True)
    loops = [row for row in rows if "predicted" not in row]
    total = math.sqrt(sum(row["predicted"] ** 2 for row in copies))
    return {"base_error": base_error, "copies": copies, "loops": loops, "total": total}


def loop_check(rows, loop):
    """A loop's coefficient per mV at its amplifier input, and the same figure from the width steps
    of the amplifier's input pair (1 mV of threshold is gm/ID times 0.1 % of current)."""
    by_target = {row["target"]: row for row in rows}
    pair = [by_target.get(f"{AMPLIFIERS[loop]}.{device}") for device in PAIR]
    if loop not in by_target or None in pair:
        return None
    from_pair = np.mean([abs(row["coefficient"]) * row["gm_id"] * 0.1 for row in pair])
    return abs(by_target[loop]["coefficient"]), float(from_pair)


def print_inject(result, top):
    print(f"base bias_error_pct = {result['base_error']:.4f}")
    print(f"{'loop':<14}{'step':>8}{'change pp':>11}{'pp per mV':>11}{'pair, pp per mV':>17}{'null move %':>13}")
    rows = result["copies"] + result["loops"]
    for row in result["loops"]:
        check = loop_check(rows, row["target"])
        from_pair = f"{check[1]:.3f}" if check else "-"
        print(f"{row['target']:<14}{row['step']:>5g} {row['unit']:<2}{row['change']:>11.4f}"
              f"{row['coefficient']:>11.4f}{from_pair:>17}{row['null_move']:>13.4f}")

    print(f"{'copy':<14}{'change pp':>10}{'pp per %':>10}{'gm/ID':>7}{'W*L um2':>9}{'sigma VT mV':>13}"
          f"{'sigma I %':>11}{'predicted pp':>14}{'null move %':>13}")
    for row in result["copies"]:
        print(f"{row['target']:<14}{row['change']:>10.4f}{row['coefficient']:>10.4f}{row['gm_id']:>7.1f}"
              f"{row['area']:>9.0f}{row['threshold']:>13.3f}{row['device_sigma']:>11.3f}{row['predicted']:>14.3f}"
              f"{row['null_move']:>13.4f}")
    print(f"predicted MOS sigma, root sum of squares: {result['total']:.2f} pp")

    print(f"largest {min(top, len(result['copies']))} contributors:")
    running = 0.0
    for row in result["copies"][:top]:
        running += row["predicted"] ** 2
        share = 100 * running / result["total"] ** 2 if result["total"] > 0 else 0.0
        print(f"  {row['target']:<14}{row['predicted']:>7.3f} pp  {share:5.1f} % of the variance so far")


def main(argv=None):
    arguments = argparse.ArgumentParser(prog=PROGRAM, description="summaries of the mismatch split and "
                                        "the injection runs")
    modes = arguments.add_subparsers(dest="mode", required=True)
    split_mode = modes.add_parser("split", help="mean and sigma of each group")
    split_mode.add_argument("folder")
    split_mode.add_argument("--groups", required=True, help="comma-separated")
    split_mode.add_argument("--samples", type=int, required=True)
    inject_mode = modes.add_parser("inject", help="coefficients and predicted sigma")
    inject_mode.add_argument("folder")
    inject_mode.add_argument("--targets", required=True, help="comma-separated, as given to signoff")
    inject_mode.add_argument("--top", type=int, default=10)
    options = arguments.parse_args(argv)

    try:
        if options.mode == "split":
            print_split(split(options.folder, options.groups.split(","), options.samples))
        else:
            print_inject(inject(options.folder, options.targets.split(",")), options.top)
    except MeasurementError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
