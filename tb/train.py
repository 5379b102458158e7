#!/usr/bin/env python3
# ==============================================================================
# train.py   rx_ctrl trained on measured link parameters
# ==============================================================================

import argparse
import json
import os
import sys
import time
from pathlib import Path

for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from bench import BenchError, simulate  # noqa: E402
from model.link import LinkParameters  # noqa: E402

FIGURES = ("ready_us", "prbs31_bits", "prbs31_errors", "tap", "pi", "thr")


def train(parameters_path, ctle_code, folder, show=False):
    """Runs the normal case on the LinkParameters at `parameters_path` with PRBS31 from the far end.

    Returns ready_us (reset to READY after the 2^16-bit check, None if it never got there),
    prbs31_bits, prbs31_errors, the trained codes (tap, pi, trims de do ee eo, thr) and a trace of
    time_us, state, trims, tap, thr and pi at least every 2 us.
    """
    parameters_path = Path(parameters_path).resolve()
    LinkParameters.load(parameters_path)
    if not 0 <= int(ctle_code) < 8:
        raise BenchError(f"CTLE code {ctle_code} is outside 0 to 7")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    trained = folder / "trained.json"
    trained.unlink(missing_ok=True)

    started = time.process_time()
    simulate(folder, ["train"], {"LOGIC_PARAMETERS": str(parameters_path), "LOGIC_CTLE": str(int(ctle_code)),
                                 "LOGIC_TRAINED": str(trained)})
    if not trained.is_file():
        raise BenchError(f"training wrote no result (see {folder / 'sim.log'})")
    result = json.loads(trained.read_text())
    children = os.times()
    result["cpu_s"] = time.process_time() - started + children.children_user + children.children_system

    if show:
        for name in FIGURES:
            value = result[name]
            print(f"{name} = {'nan' if value is None else value}")
        for slicer, code in zip(("de", "do", "ee", "eo"), result["trims"]):
            print(f"trim_{slicer} = {code}")
        print(f"cpu_s = {result['cpu_s']:.1f}")
    return result


def main():
    parser = argparse.ArgumentParser(description="train rx_ctrl on link parameters")
    parser.add_argument("parameters", help="LinkParameters .npz")
    parser.add_argument("ctle", type=int, help="CTLE code")
    parser.add_argument("folder", help="run folder")
    arguments = parser.parse_args()
    result = train(arguments.parameters, arguments.ctle, arguments.folder, show=True)
    return 0 if result["ready_us"] is not None else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
