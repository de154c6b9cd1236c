import argparse
import json
import shlex
import sys
from pathlib import Path

from .io import MeasurementError
from .mismatch import inject
from .model import ModelError, load

PROGRAM = "amebias.model_params"


def injected(inject_folder, targets):
    """Sensitivities from the runs of make inject."""
    if not Path(inject_folder).is_dir():
        raise ModelError(f"{inject_folder}: no injection runs (make inject writes them)")
    result = inject(inject_folder, targets)
    return {
        "loops": [{"target": row["target"], "coefficient": row["coefficient"]} for row in result["loops"]],
        "copies": [{"target": row["target"], "predicted": row["predicted"]} for row in result["copies"]],
        "base_error_pct": result["base_error"],
    }, f"the injection runs in {inject_folder}"


def recorded(path):
    """Sensitivities from a file that holds them as make inject reported them, with its own source."""
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: file is missing") from None
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not a sensitivity file ({error})") from None
    try:
        loops = [{"target": str(row["target"]), "coefficient": float(row["coefficient"])} for row in record["loops"]]
        copies = [{"target": str(row["target"]), "predicted": float(row["predicted"])} for row in record["copies"]]
        base_error, source = float(record["base_error_pct"]), str(record["source"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: sensitivity missing or not a number ({error})") from None
    return {"loops": loops, "copies": copies, "base_error_pct": base_error}, f"{path} ({source})"


def combine(bench_path, sensitivities, origin, command):
    """The model bench's parameters at one corner with the sensitivities added."""
    params = load(bench_path)
    params["sensitivities"] = sensitivities
    params["source"] = f"{bench_path}, written by {params.get('source', 'the model bench')}, and {origin}"
    params["generator"] = command
    return params


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    options = argparse.ArgumentParser(prog=PROGRAM, description="parameter file of amebias.model")
    options.add_argument("bench", help="model_params.json written by the model bench")
    options.add_argument("inject", nargs="?", help="output folder of make inject")
    options.add_argument("--targets", help="injections, comma-separated (build/inject_targets.txt)")
    options.add_argument("--recorded", help="sensitivity file in place of the injection runs, such as "
                         "amebias/inject_recorded.json")
    arguments = options.parse_args(argv)
    if bool(arguments.inject) == bool(arguments.recorded):
        options.error("give either the injection folder with --targets or --recorded")
    if arguments.inject and not arguments.targets:
        options.error("the injection folder needs --targets")
    command = " ".join(["python3 -m", PROGRAM, *map(shlex.quote, argv)])
    try:
        if arguments.recorded:
            sensitivities, origin = recorded(arguments.recorded)
        else:
            sensitivities, origin = injected(arguments.inject, arguments.targets.split(","))
        params = combine(arguments.bench, sensitivities, origin, command)
    except (ModelError, MeasurementError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print(json.dumps(params, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
