#!/usr/bin/env python3
# ==============================================================================
# lane.py   code choice, training and the transistor lane
# ==============================================================================

import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
import parallel  # noqa: E402
from blocks import (CLOCK_REF, CONTROL, CTLE_CODES, PERIOD, UI, LaneError, Progress, clock_sources,  # noqa: E402
                    cpu_seconds, driver, ngspice, preamble, setting, vdd)
from model import agreement, compression, measure, pda, picode, prbs, stateye  # noqa: E402
from model.measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Link and bench constants
# ------------------------------------------------------------------------------

WORD        = 4 * PERIOD     # one clk_div cycle, four even and four odd bits
PRBS_SEED   = 0x5A
SCAN_STEP   = 5e-12

# The first PRBS bits fill a deserialiser word at about 15.5 ns (channel delay and word latency at ff),
# and the converters' bias loops settle within 10 ns, so the compared words start 17 ns in.
WORDS       = 16           # 128 bits compared
SETTLE      = 17e-9        # no compared clk_div edge before this

CODE_PORTS = (
    [f"ctle{bit}" for bit in range(3)] + [f"tap{bit}" for bit in range(5)]
    + [f"pi_unit{bit}" for bit in range(16)] + ["pi_sign0", "pi_sign1"]
    + [f"trim_{name}{bit}" for name in ("de", "do", "ee", "eo") for bit in range(6)]
    + [f"thr{bit}" for bit in range(7)] + ["cal"]
)
OUTPUT_PORTS = [f"{name}{bit}" for name in ("d_e", "d_o", "e_e", "e_o") for bit in range(4)] + ["clk_div"]


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def files_needed():
    needed = {
        "header": Path(setting("HEADER")),
        "netlist": Path(setting("NETLIST")),
        "lane": ROOT / "spice" / "lane.spice",
        "channel": ROOT / "build" / "channel" / "backplane.spice",
    }
    for name, path in needed.items():
        if not path.is_file():
            raise LaneError(f"the {name} file {path} is missing (run make first)")
    return needed


# The drawn cells come extracted with every finger an instance of its own. Without mismatch the
# identical fingers are merged into one instance each, which leaves the circuit as it is and halves
# a slicer run's CPU; with mismatch each finger draws its own value, so the netlist stays whole.
def merged_netlist(files, folder):
    header = files["header"].read_text()
    if not re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", header):
        print("lane: mismatch is on or not read in the header, so no fingers are merged", file=sys.stderr)
        return files["netlist"]
    text, removed = parallel.merged(files["netlist"].read_text())
    path = folder / "cells_merged.spice"
    path.write_text(text)
    print(f"lane: {removed} parallel fingers merged into their first instance", file=sys.stderr)
    return path


# ------------------------------------------------------------------------------
# Model: first choice of codes
# ------------------------------------------------------------------------------

def choose_codes(table, launch, responses, weights):
    """CTLE code, its tap code, and the interpolator code nearest the centre of its worst-case eye.

    The CTLE code is the lowest whose eye is within 10% of the widest, because less peaking amplifies
    less noise and crosstalk and leaves the first post-cursor to the tap.
    """
    choices = [pda.choose(time, summer, launch, UI, weights) for time, summer, _ in responses]
    widest = max(choice.width for choice in choices)
    ctle = min(code for code in range(CTLE_CODES) if choices[code].width >= 0.9 * widest)
    choice = choices[ctle]

    def distance(edge):
        return abs((edge + CLOCK_REF - choice.centre + UI / 2) % UI - UI / 2)

    pi = min(range(picode.CODES), key=lambda code: max(distance(table[code, 0]), distance(table[code, 1])))
    return {"ctle": ctle, "tap": choice.tap_code, "pi": pi}, choice, choices


# ------------------------------------------------------------------------------
# Whole transistor lane
# ------------------------------------------------------------------------------

def code_levels(codes):
    """Port name to 1 or 0 for every code input of the lane."""
    levels = dict.fromkeys(CODE_PORTS, 0)
    for bit in range(3):
        levels[f"ctle{bit}"] = codes["ctle"] >> bit & 1
    for bit in range(5):
        levels[f"tap{bit}"] = codes["tap"] >> bit & 1
    units, signs = picode.lines(codes["pi"])
    for bit in range(16):
        levels[f"pi_unit{bit}"] = units[bit]
    levels["pi_sign0"], levels["pi_sign1"] = signs
    for slicer, trim in zip(("de", "do", "ee", "eo"), codes.get("trims", (0, 0, 0, 0))):
        for bit in range(6):
            levels[f"trim_{slicer}{bit}"] = (trim & 63) >> bit & 1
    for bit in range(7):
        levels[f"thr{bit}"] = (codes.get("thr", 0) & 127) >> bit & 1
    return levels


PROBES = {
    "sum_e": "v(xip.sum_ep) - v(xip.sum_en)",
    "sum_o": "v(xip.sum_op) - v(xip.sum_on)",
    "clk_e": "v(xip.clk_e)",
    "clk_o": "v(xip.clk_o)",
    "idd": "-i(vdd)",
    **{port: f"v({port})" for port in OUTPUT_PORTS},
}


def lane_run(files, folder, codes, sent):
    """Whole transistor lane, stopped half a word after the last compared clk_div edge."""
    stop = SETTLE + (WORDS + 0.5) * WORD
    levels = code_levels(codes)
    ports = ["rxp rxn ckip ckin ckqp ckqn iref", *(("hi" if levels[port] else "0") for port in CODE_PORTS),
             *OUTPUT_PORTS, "vdd 0 iroscan"]
    deck = [preamble(files, "transistor lane"), ".option klu", "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}",
            "iref hi iref 20u",
            *clock_sources(stop), *driver(sent), "xip " + " ".join(ports),
            *[f"cload_{port} {port} 0 20f" for port in OUTPUT_PORTS]]
    control = [*CONTROL, "set wr_singlescale", "set wr_vecnames",
               f"tran 10p {stop:.6g} 0 40p", "rusage all",
               *[f"let {name} = {expression}" for name, expression in PROBES.items()],
               "wrdata lane.txt " + " ".join(PROBES), ".endc", ".end"]
    ngspice("\n".join(deck + control) + "\n", folder, "lane", share=False)
    return measure.read_waveforms(folder / "lane.txt", list(PROBES))


def received_streams(time, waves, level):
    """Bits of each deserialiser at the clk_div rising edges after settling, earliest first."""
    edges = measure.crossings(time, waves["clk_div"], level)
    edges = edges[edges > SETTLE][:WORDS]
    if edges.size < WORDS or edges[-1] > time[-1]:
        raise MeasureError(f"clk_div gave {edges.size} rising edges after settling, {WORDS} are needed")
    streams = {}
    for name in ("d_e", "d_o", "e_e", "e_o"):
        samples = np.stack([measure.sample(time, waves[f"{name}{bit}"], edges) for bit in range(4)], axis=1)
        streams[name] = measure.logic_levels(samples.reshape(-1), 2 * level)
    return edges, streams


def compare(streams, sent):
    """Errors of both data streams against the sent bits.

    Each half is aligned on its own, and the odd stream must then start exactly one bit after the even
    one (modulo the PRBS7 period), so that the words read e0, o0, e1, o1 and so on.
    """
    found = {}
    for half in ("d_e", "d_o"):
        received = streams[half]
        best = None
        for parity in (0, 1):
            shift, errors = measure.align(received, sent[parity::2], range(len(sent) // 2))
            if best is None or errors < best[1]:
                best = (2 * shift + parity, errors)
        found[half] = best
    apart = (found["d_o"][0] - found["d_e"][0]) % 127
    if apart != 1:
        raise MeasureError(f"the odd bits start {apart} bits after the even ones (modulo 127), not one, "
                           "so the halves are not one stream")
    return found


def eye(time, value, instants, sent, centre):
    """Eye at the summer output around the slicer's clock edges, with the bits mapped by the model's latency."""
    nearest = np.rint((instants - centre) / UI).astype(int)
    usable = (nearest >= 3) & (nearest < len(sent) - 3)
    instants, nearest = instants[usable], nearest[usable]
    mapping = max(range(-3, 4), key=lambda shift: measure.eye_height(
        measure.sample(time, value, instants), sent[nearest + shift]))
    bits = sent[nearest + mapping]
    offsets = np.arange(-0.75 * UI, 0.75 * UI + SCAN_STEP / 2, SCAN_STEP)
    heights = measure.eye_scan(time, value, instants, bits, offsets)
    width, middle = measure.eye_width(offsets, heights)
    height = measure.eye_height(measure.sample(time, value, instants), bits)
    return {"height": height, "width": width, "middle": middle, "instants": instants, "bits": bits,
            "offsets": offsets, "heights": heights}


def energy(time, current, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("too few points to average the supply current")
    average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return average * vdd() * UI


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def report(name, value):
    print(f"{name} = {value:.6g}")


def model_stages(files, folder, progress, lane=False):
    """Block runs, the corner's link parameters, the logic trained on them and the model's eye.

    The lane prints the model's eye figures under the prefix model_, so that no name is printed twice.
    """
    prefix = "model_" if lane else ""
    with progress.stage("block runs"):
        with progress.stage("code table"):
            table, load_delay, spread, settled = blocks.code_table(files, folder / "codes")
        with progress.stage("pulse runs"):
            launch, responses, early = blocks.pulse_runs(files, folder / "pulse")
        with progress.stage("tap weights"):
            weights = blocks.tap_weights(files, folder / "taps")
        first, choice, choices = choose_codes(table, launch, responses, weights)
        parameters, found = blocks.complete(files, folder, setting("CORNER"), table, launch, responses, weights,
                                            first)
        parameters.save(folder / "link.npz")

    with progress.stage("training"):
        trained = train.train(folder / "link.npz", first["ctle"], folder / "train")
    if trained["ready_us"] is not None:
        codes = {"ctle": first["ctle"], "tap": trained["tap"], "pi": trained["pi"], "trims": trained["trims"],
                 "thr": trained["thr"]}
    elif lane:
        raise LaneError(f"the logic did not train on the model: {trained['state']}, cause {trained['cause']}")
    else:
        # The training rows then go unmeasured, and the eye is read at the first search's codes, so that
        # a design whose eye has closed still reports how far it has closed.
        print(f"lane: the logic did not train on the model: {trained['state']}, cause {trained['cause']}; "
              "the model eye is read at the first search's codes", file=sys.stderr)
        codes = dict(first, trims=(0, 0, 0, 0), thr=0)
    model_codes = stateye.Codes(ctle=codes["ctle"], tap=codes["tap"], pi=codes["pi"], trims=tuple(codes["trims"]),
                                threshold=codes["thr"])
    (folder / "codes.json").write_text(json.dumps(codes) + "\n")

    with progress.stage("model eye"):
        estimate = stateye.estimate(parameters, model_codes)
    print("\n".join(estimate.describe()), file=sys.stderr)

    for code, one in enumerate(choices):
        report(f"model_width_ps_ctle{code}", one.width / 1e-12)
    for name, value in estimate.figures().items():
        report(prefix + name, value)
    if trained["ready_us"] is not None:
        report("ready_us", trained["ready_us"])
        report("prbs31_bits", trained["prbs31_bits"])
        report("prbs31_errors", trained["prbs31_errors"])
    report("data_level_mv", agreement.data_level(parameters, model_codes) * 1e3)
    report("threshold_range_mv", agreement.threshold_range(parameters) * 1e3)
    report("noise_uv", found["noise"] * 1e6)
    report("trimmed_offset_mv", estimate.offset_mv)
    for name in ("trim", "threshold"):
        report(f"{name}_min_mv", found["slicers"][name].min() * 1e3)
        report(f"{name}_max_mv", found["slicers"][name].max() * 1e3)
    report("ctle_code", codes["ctle"])
    report("tap_code", codes["tap"])
    report("pi_code", codes["pi"])
    report("thr_code", codes["thr"])
    for slicer, trim in zip(("de", "do", "ee", "eo"), codes["trims"]):
        report(f"trim_{slicer}_code", trim)
    outer = agreement.outer_level(parameters, model_codes)
    gain = compression.outer_gain(outer, parameters.compression_limit)
    print(f"lane: compression at CTLE code {codes['ctle']} from the runs pulse/pulse{codes['ctle']} and "
          f"pulse/half{codes['ctle']}: main cursor {100 * found['compression']:+.2f}% at full drive against "
          f"twice that at half drive, limit {parameters.compression_limit * 1e3:.0f} mV, gain at the outer "
          f"level of {outer * 1e3:.1f} mV {gain:.4f} of the small-signal gain", file=sys.stderr)
    print(f"lane: the summer pulses moved up to {early * 1e3:.2f} mV before the pads' pulse arrived, "
          "which is removed from them", file=sys.stderr)
    report("pulse_early_mv", early * 1e3)
    report("compression_main_pct", 100 * found["compression"])
    report("compression_outer_mv", outer * 1e3)
    report("compression_outer_gain", gain)
    report("model_centre_ps", (choice.centre % PERIOD) / 1e-12)
    report("instant_table_ps", table[codes["pi"], 0] / 1e-12)
    report("table_load_delay_ps", load_delay["e"] / 1e-12)
    report("table_symmetry_ps", spread / 1e-12)
    report("table_settled_ns", settled["table"] / 1e-9)
    report("loaded_settled_ns", settled["loaded"] / 1e-9)
    smallest, largest, dnl = blocks.code_steps(table)
    report("pi_step_min_ps", smallest / 1e-12)
    report("pi_step_max_ps", largest / 1e-12)
    report("pi_dnl_steps", dnl)
    return parameters, model_codes, codes, choice, trained


def lane_stages(files, folder, progress, parameters, model_codes, codes, choice):
    """The corner's whole transistor deck with the trained codes, the compare, the eye and the model beside it."""
    count = int(np.ceil((SETTLE + (WORDS + 2) * WORD) / UI))
    sequence = prbs.prbs(7, count, PRBS_SEED)
    with progress.stage("transistor deck"):
        time, waves = lane_run(files, folder / "lane", codes, sequence)

    with progress.stage("compare"):
        level = vdd() / 2
        edges, streams = received_streams(time, waves, level)
        found = compare(streams, sequence)
        errors = sum(errors for _, errors in found.values())
        bits = sum(streams[half].size for half in ("d_e", "d_o"))

        eyes = {}
        for half in ("e", "o"):
            instants = measure.crossings(time, waves[f"clk_{half}"], level)
            instants = instants[(instants > SETTLE) & (instants < time[-1] - UI)]
            eyes[half] = eye(time, waves[f"sum_{half}"], instants, sequence, choice.centre)
        np.savez(folder / "eye.npz", time=time, sum_e=waves["sum_e"], sum_o=waves["sum_o"],
                 instants_e=eyes["e"]["instants"], instants_o=eyes["o"]["instants"],
                 offsets=eyes["e"]["offsets"], heights_e=eyes["e"]["heights"], heights_o=eyes["o"]["heights"])
        against = agreement.compare(parameters, model_codes, sequence, eyes,
                                    {"time": time, "e": waves["sum_e"], "o": waves["sum_o"]}, time[-1])

    lane_instant = np.mean((eyes["e"]["instants"] - CLOCK_REF) % PERIOD)
    report("errors", errors)
    report("bits", bits)
    report("errors_even", found["d_e"][1])
    report("errors_odd", found["d_o"][1])
    report("eye_height_mv", measure.worst([eyes[half]["height"] * 1e3 for half in eyes], min))
    report("eye_width_ui", measure.worst([eyes[half]["width"] / UI for half in eyes], min))
    for name, value in against.figures().items():
        report(name, value)
    report("instant_lane_ps", lane_instant / 1e-12)
    report("instant_eye_ps", ((lane_instant + eyes["e"]["middle"]) % PERIOD) / 1e-12)
    report("energy_pj_per_bit", energy(time, waves["idd"], edges[0], edges[-1]) / 1e-12)
    report("lane_cpu_s", progress.seconds["transistor deck"])


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        raise LaneError("usage: lane.py model|lane")
    folder = Path(setting("DIR"))
    files = files_needed()
    files["netlist"] = merged_netlist(files, folder)
    progress = Progress()

    parameters, model_codes, codes, choice, trained = model_stages(files, folder, progress, sys.argv[1] == "lane")
    if sys.argv[1] == "lane":
        lane_stages(files, folder, progress, parameters, model_codes, codes, choice)

    for name, seconds in progress.seconds.items():
        report(f"cpu_{name.replace(' ', '_')}_s", seconds)
    report("script_cpu_s", cpu_seconds())


if __name__ == "__main__":
    sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tb")]
    import train

    try:
        main()
    except (LaneError, MeasureError, train.BenchError, parallel.NetlistError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
