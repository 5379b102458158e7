#!/usr/bin/env python3
# ==============================================================================
# bench.py   logic bench of rx_ctrl on Icarus
# ==============================================================================

import json
import os
import sys
import time
from pathlib import Path

# One core: numpy's BLAS threads would otherwise spin beside the simulator.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from cocotb_tools.runner import get_runner  # noqa: E402

import standin  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "tb_top.sv"]
STANDIN = ROOT / "tests" / "cases" / "link_tt.toml"
MISSES  = ROOT / "tb" / "misses"

# The reset case must come first, while the flip-flops still hold x.
CASES = ["reset", "normal", "calfail_high", "calfail_low", "dr6_stuck_zero", "dr6_stuck_one",
         "dr6_reset_generator", "prbs7_lock", "dr7_clock_stopped", "dr7_clock_stopped_slow_host", "r21_late_start",
         "idle_hold", "r36_ready_hold", "r39_pclk_50", "r39_pclk_25", "r39_pclk_12m5", "r39_pclk_100_ppm",
         "r31_tap_from_zero", "r31_tap_from_top", "timeout_cal", "timeout_coarse", "timeout_centre",
         "timeout_adapt", "timeout_ready_check", "timeout_training"]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Icarus through cocotb
# ------------------------------------------------------------------------------

def simulate(folder, cases, environment):
    """Builds in folder/build, runs `cases` and returns what each case recorded."""
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="tb_top", build_dir=folder / "build",
                 timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                 log_file=folder / "build.log")
    runner.test(test_module="cases", hdl_toplevel="tb_top", build_dir=folder / "build", test_dir=folder,
                testcase=cases, seed=1, log_file=folder / "sim.log",
                extra_env={"LOGIC_RESULTS": str(results), "PYTHONPATH": os.pathsep.join(
                    [str(ROOT / "tb"), str(ROOT)]), **environment})
    if not results.is_file():
        raise BenchError(f"the simulation recorded no case (see {folder / 'sim.log'})")
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]


def known_misses(path=MISSES):
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if not reason.strip():
            raise BenchError(f"{path.name} line {number}: a listed miss needs a reason")
        misses[name] = reason.strip()
    return misses


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def judge(results, cases, misses):
    """Figures of the bench: every case must have recorded, and a case that did not counts as failed."""
    by_name = {result["case"]: result for result in results}
    unlisted = 0
    lines = []
    for name in cases:
        result = by_name.get(name)
        passed = bool(result and result["passed"])
        if passed:
            verdict = "pass"
        elif name in misses:
            verdict = f"listed miss ({misses[name]})"
        else:
            verdict = "FAIL" if result else "FAIL (no record)"
            unlisted += 1
        details = {key: value for key, value in (result or {}).items() if key not in ("case", "passed")}
        lines.append(f"case {name}: {verdict} {json.dumps(details)}")

    reset = by_name.get("reset")
    unknown = reset["unknown_outputs"] if reset else None
    calfail = int(all(by_name.get(name, {}).get("passed") for name in ("calfail_high", "calfail_low")))
    return lines, unknown, calfail, unlisted


def main():
    started = time.process_time()
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = sys.argv[2].split(",") if len(sys.argv) > 2 else CASES

    link = standin.build(STANDIN)
    link.save(folder / "link_tt.npz")
    misses = known_misses()
    results = simulate(folder, cases, {"LOGIC_PARAMETERS": str(folder / "link_tt.npz")})
    lines, unknown, calfail, unlisted = judge(results, cases, misses)
    for line in lines:
        print(line)

    normal = next((result for result in results if result["case"] == "normal"), None)
    if normal and normal.get("ready_us") is not None:
        print(f"ready_us = {normal['ready_us']:.1f}")
    if unknown is None:
        raise BenchError("the reset case recorded nothing")
    print(f"unknown_outputs = {unknown}")
    print(f"calfail_reported = {calfail}")
    print(f"unlisted_failures = {unlisted}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
