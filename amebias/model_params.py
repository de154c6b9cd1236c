import argparse
import json
import sys
from pathlib import Path

from .io import MeasurementError
from .mismatch import inject
from .model import ModelError, load

PROGRAM = "amebias.model_params"


def combine(bench_path, inject_folder, targets):
    """The model bench's parameters at one corner with the injection runs' coefficients added."""
    params = load(bench_path)
    result = inject(inject_folder, targets)
    params["sensitivities"] = {
        "loops": [{"target": row["target"], "coefficient": row["coefficient"]} for row in result["loops"]],
        "copies": [{"target": row["target"], "predicted": row["predicted"]} for row in result["copies"]],
        "base_error_pct": result["base_error"],
    }
    params["source"] = f"{bench_path} and the injection runs in {inject_folder}"
    return params


def main(argv=None):
    options = argparse.ArgumentParser(prog=PROGRAM, description="parameter file of amebias.model")
    options.add_argument("bench", help="model_params.json written by the model bench")
    options.add_argument("inject", help="output folder of make inject")
    options.add_argument("--targets", required=True, help="injections, comma-separated (build/inject_targets.txt)")
    arguments = options.parse_args(argv)
    try:
        if not Path(arguments.inject).is_dir():
            raise ModelError(f"{arguments.inject}: no injection runs (make inject writes them)")
        params = combine(arguments.bench, arguments.inject, arguments.targets.split(","))
    except (ModelError, MeasurementError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print(json.dumps(params, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
