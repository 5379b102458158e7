#!/usr/bin/env python3
# ==============================================================================
# bench.py   logic bench of rx_ctrl on Icarus and Verilator
# ==============================================================================

import json
import os
import subprocess
import sys
import time
from pathlib import Path

# One core: numpy's BLAS threads would otherwise spin beside the simulator.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import cocotb_tools.runner  # noqa: E402
from cocotb_tools.runner import get_runner  # noqa: E402

import standin  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "tb_top.sv"]
CONTROL = ROOT / "tb" / "forceable.vlt"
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
# Simulators through cocotb
# ------------------------------------------------------------------------------

SIMULATORS = ("icarus", "verilator")

# Verilator starts every variable at a random value from a fixed seed rather
# than at zero, so that a flip-flop left out of the reset can still upset a case.
BUILD_ARGS = {"icarus":    ["-g2012"],
              "verilator": ["--timing", "--x-assign", "unique", "--x-initial", "unique"]}
PLUSARGS   = {"icarus":    [],
              "verilator": ["+verilator+seed+1", "+verilator+rand+reset+2"]}

# The runner's make for Verilator would take four cores beside the other benches.
cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = 1


def children_cpu_s():
    children = os.times()
    return children.children_user + children.children_system


def simulate(folder, cases, environment, simulator="icarus"):
    """Builds in folder/build, runs `cases` and returns what each case recorded, with the CPU seconds
    of the build and of the run."""
    if simulator not in SIMULATORS:
        raise BenchError(f"unknown simulator {simulator}")
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner(simulator)
    started = children_cpu_s()
    sources = [CONTROL] + SOURCES if simulator == "verilator" else SOURCES
    runner.build(sources=sources, hdl_toplevel="tb_top", build_dir=folder / "build",
                 timescale=("1ns", "1ps"), build_args=BUILD_ARGS[simulator], always=True,
                 log_file=folder / "build.log")
    built = children_cpu_s()
    runner.test(test_module="cases", hdl_toplevel="tb_top", build_dir=folder / "build", test_dir=folder,
                testcase=cases, seed=1, plusargs=PLUSARGS[simulator], log_file=folder / "sim.log",
                extra_env={"LOGIC_RESULTS": str(results), "PYTHONPATH": os.pathsep.join(
                    [str(ROOT / "tb"), str(ROOT)]), **environment})
    cpu = {"build_cpu_s": built - started, "cpu_s": children_cpu_s() - started}
    if not results.is_file():
        raise BenchError(f"the simulation recorded no case (see {folder / 'sim.log'})")
    return read_results(results), cpu


def read_results(path):
    results = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            result = json.loads(line)
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not a JSON record") from None
        if not isinstance(result, dict) or not isinstance(result.get("case"), str) \
                or not isinstance(result.get("passed"), bool):
            raise BenchError(f"{path.name} line {number}: a record needs a case and a verdict")
        results.append(result)
    return results


def known_misses(path=MISSES):
    """Listed misses by simulator, from lines of a simulator, a case and the reason."""
    misses = {simulator: {} for simulator in SIMULATORS}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 2)
        if len(fields) < 3:
            raise BenchError(f"{path.name} line {number}: a listed miss needs a simulator, a case and a reason")
        simulator, name, reason = fields
        if simulator not in SIMULATORS:
            raise BenchError(f"{path.name} line {number}: unknown simulator {simulator}")
        if name not in CASES:
            raise BenchError(f"{path.name} line {number}: unknown case {name}")
        misses[simulator][name] = reason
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


def run(folder, simulator, cases, environment):
    """Results and CPU seconds of one simulator; a build or run that breaks leaves every case unrecorded."""
    try:
        return simulate(folder / simulator, cases, environment, simulator)
    except (BenchError, OSError, RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
        print(f"logic: {simulator}: {error or 'the simulator stopped'}", file=sys.stderr)
        return [], None


def figures(verdicts, cases):
    """Rows of the bench from the judged results of each simulator, in the order printed."""
    rows = {}
    icarus = verdicts["icarus"]
    if icarus["unknown"] is None:
        raise BenchError("the Icarus reset case recorded nothing")
    rows["unknown_outputs"] = icarus["unknown"]
    rows["calfail_reported"] = min(verdict["calfail"] for verdict in verdicts.values())
    rows["unlisted_failures"] = sum(verdict["unlisted"] for verdict in verdicts.values())
    for simulator, verdict in verdicts.items():
        rows[f"calfail_reported_{simulator}"] = verdict["calfail"]
        rows[f"unlisted_failures_{simulator}"] = verdict["unlisted"]
        rows[f"cases_passed_{simulator}"] = verdict["passed"]
    rows["cases"] = len(cases)
    return rows


def main():
    started = time.process_time() + children_cpu_s()
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = sys.argv[2].split(",") if len(sys.argv) > 2 else CASES

    link = standin.build(STANDIN)
    link.save(folder / "link_tt.npz")
    misses = known_misses()
    environment = {"LOGIC_PARAMETERS": str(folder / "link_tt.npz")}

    verdicts = {}
    costs = {}
    for simulator in SIMULATORS:
        results, costs[simulator] = run(folder, simulator, cases, environment)
        lines, unknown, calfail, unlisted = judge(results, cases, misses[simulator])
        for line in lines:
            print(f"{simulator} {line}")
        passed = sum(1 for result in results if result["case"] in cases and result["passed"])
        verdicts[simulator] = {"unknown": unknown, "calfail": calfail, "unlisted": unlisted, "passed": passed}
        normal = next((result for result in results if result["case"] == "normal"), None)
        if normal and normal.get("ready_us") is not None:
            suffix = "" if simulator == "icarus" else f"_{simulator}"
            print(f"ready_us{suffix} = {normal['ready_us']:.1f}")

    for name, value in figures(verdicts, cases).items():
        print(f"{name} = {value}")
    for simulator, cost in costs.items():
        if cost is not None:
            print(f"build_cpu_s_{simulator} = {cost['build_cpu_s']:.1f}")
            print(f"cpu_s_{simulator} = {cost['cpu_s']:.1f}")
    print(f"cpu_s = {time.process_time() + children_cpu_s() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
