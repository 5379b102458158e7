#!/usr/bin/env python3
# ==============================================================================
# lane.py   block runs, code choice and the transistor lane
# ==============================================================================

import contextlib
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import agreement, measure, pda, picode, prbs, stateye  # noqa: E402
from model.measure import MeasureError  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import parallel  # noqa: E402

# ------------------------------------------------------------------------------
# Link and bench constants
# ------------------------------------------------------------------------------

UI          = 625e-12
PERIOD      = 2 * UI
WORD        = 4 * PERIOD     # one clk_div cycle, four even and four odd bits
DRIVE       = 0.4          # open-circuit volts per side, 800 mVppd into a matched load
DATA_EDGE   = 60e-12
CLOCK_CM    = 1.2
CLOCK_SWING = 0.125        # volts per side, 500 mVppd
CLOCK_EDGE  = 100e-12
CLOCK_REF   = CLOCK_EDGE / 2
PRBS_SEED   = 0x5A
TAP_CODES   = 32
CTLE_CODES  = 8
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


class LaneError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment and ngspice
# ------------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise LaneError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


def vdd():
    return float(setting("VDD"))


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


# ngspice runs these decks on its SPARSE solver unless told otherwise. KLU factors faster with the
# same time points. Under KLU the pulse runs' operating point at ff, for the third code after two
# transients, met an overflow in a poly resistor's body expression during gmin stepping, so the pulse
# runs stay on SPARSE. With the drawn core's extraction the same operating point, reached after two
# transients, made ngspice crash at ff now and then, so each code is a run of its own, with 1e12 ohm
# from every node to ground. The code table and the lane ask for KLU.
def preamble(files, title):
    return "\n".join([f"* {title}", *(f'.include "{files[name]}"' for name in ("header", "netlist", "lane", "channel")), ""])


# head of every deck's control section, one ngspice thread a run
CONTROL = [".control", "set num_threads=1"]

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|singular matrix|unable to open|undefined parameter")


def ngspice(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"lane: ngspice {folder.name}/{name} took {seconds:.1f} CPU s", file=sys.stderr, flush=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        cause = found.group(0) if found else f"exit code {done.returncode}"
        raise LaneError(f"ngspice failed in {name} ({cause}); see {folder / name}.log")
    return log


def measured(log, name):
    match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise LaneError(f"the measure {name} found nothing")
    return float(match[1])


# ------------------------------------------------------------------------------
# Bench sources
# ------------------------------------------------------------------------------

def clock_sources(stop):
    """Bench quadrature clocks through 50 ohm per side. They start at their common mode, so that the
    AC-coupled converters begin at their mean."""
    lines = []
    for phase, delay in (("i", 0.0), ("q", PERIOD / 4)):
        def level(time):
            into = (time - delay) % PERIOD
            if into < CLOCK_EDGE:
                return -1 + 2 * into / CLOCK_EDGE
            if into < UI:
                return 1.0
            if into < UI + CLOCK_EDGE:
                return 1 - 2 * (into - UI) / CLOCK_EDGE
            return -1.0

        corners = sorted({time for start in np.arange(delay - PERIOD, stop + PERIOD, PERIOD)
                          for time in (start, start + CLOCK_EDGE, start + UI, start + UI + CLOCK_EDGE)
                          if CLOCK_EDGE < time < stop})
        points = [(0.0, 0.0), (CLOCK_EDGE, level(CLOCK_EDGE))] + [(time, level(time)) for time in corners]
        for side, sign in (("p", 1), ("n", -1)):
            pwl = " ".join(f"{time:.6g} {CLOCK_CM + sign * CLOCK_SWING * value:.4g}" for time, value in points)
            lines.append(f"vck{phase}{side} ck{phase}{side}_src 0 pwl({pwl})")
            lines.append(f"rck{phase}{side} ck{phase}{side}_src ck{phase}{side} 50")
    return lines


def driver(bits, from_mean=True, name="data", drive=DRIVE):
    """Far-end driver: PWL of the bits, 50 ohm and 200 fF per side, AC coupled on the board.

    From the mean, the driver starts at zero differential, so the operating point leaves the board's
    coupling capacitors at the pattern's mean and the received signal carries no offset for their
    10 us time constant. A pulse run starts at its first level, which then stands from the start.
    """
    points = [(0.0, 0.0), (DATA_EDGE, 2 * int(bits[0]) - 1)] if from_mean else [(0.0, 2 * int(bits[0]) - 1)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * UI
            points += [(start, 2 * int(bits[index - 1]) - 1), (start + DATA_EDGE, 2 * int(bits[index]) - 1)]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        pwl = " ".join(f"{time:.6g} {sign * drive * level:.4g}" for time, level in points)
        lines += [f"v{name}{side} tx{side}_src 0 pwl({pwl})",
                  f"rtx{side} tx{side}_src tx{side} 50",
                  f"ctx{side} tx{side} 0 200f",
                  f"cac{side} tx{side} ch{side} 100n"]
    lines.append("xchannel chp chn rxp rxn backplane")
    return lines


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


# ------------------------------------------------------------------------------
# Block run: interpolator code table
# ------------------------------------------------------------------------------

TABLE_RUN     = 20e-9
LOADED_RUN    = 10e-9
MEASURED      = list(range(17)) + [24, 40, 56]
LOADED        = 0
SETTLED       = 1e-12        # s, last period against the bench period
LOAD_SETTLED  = 0.25e-12     # s, change of the load delay in the last period


def clock_runs(files, folder, name, codes, loaded, stop):
    """Rising edges of clk_e and clk_o for each code, each code from its own operating point with the
    bench clocks at their common mode."""
    deck = [preamble(files, name), ".option klu", "vdd vdd 0 {vdd}", "iref vdd iref 20u", "xbias iref vbn vdd 0 bias",
            *clock_sources(stop)]
    deck += [f"vu{bit} unit{bit} 0 0" for bit in range(16)] + ["vs0 sign0 0 0", "vs1 sign1 0 0"]
    deck.append("xclock ckip ckin ckqp ckqn " + " ".join(f"unit{bit}" for bit in range(16))
                + " sign0 sign1 clk_e clk_o vbn vdd 0 clocking")
    if loaded:
        # both slicers, both deserialisers and a divider on each clock, as in the lane
        deck += ["vinp slice_p 0 1.31", "vinn slice_n 0 1.29"]
        for half in ("e", "o"):
            for kind in ("d", "x"):
                deck.append(f"xslice_{kind}{half} slice_p slice_n clk_{half} q_{kind}{half} qb_{kind}{half} "
                            + " ".join(["0"] * 13) + " vdd 0 slicer")
                deck.append(f"xdes_{kind}{half} q_{kind}{half} clk_{half} ld w{kind}{half}0 w{kind}{half}1 "
                            f"w{kind}{half}2 w{kind}{half}3 vdd 0 deser4")
            deck.append(f"xdiv_{half} clk_{half} div_{half} {'ld' if half == 'e' else 'ld_dummy'} vdd 0 div4")

    control = [*CONTROL, "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        units, signs = picode.lines(code)
        control += [f"alter vu{bit} = {units[bit] * vdd():.4g}" for bit in range(16)]
        control += [f"alter vs{bit} = {signs[bit] * vdd():.4g}" for bit in range(2)]
        control += [f"tran 2p {stop:.6g} 0 10p", f"wrdata {name}{code}.txt v(clk_e) v(clk_o)", "destroy all"]
    control += [".endc", ".end"]
    ngspice("\n".join(deck + control) + "\n", folder, name)

    edges = {}
    for code in codes:
        time, waves = measure.read_waveforms(folder / f"{name}{code}.txt", ["v(clk_e)", "v(clk_o)"])
        for half in ("e", "o"):
            edges[code, half] = measure.crossings(time, waves[f"v(clk_{half})"], vdd() / 2)
    return edges


def settled_edge(rising, name):
    """The last rising edge within the period, once the one before lies a period earlier.

    The converters' bias loops settle in about twelve periods at tt, ss and ff, but a 15 ns run left clk_o
    unsettled at ss, 1.71 V and -40 C, which lies inside the specification's range, so each code runs 20 ns.
    """
    if not np.all(np.isfinite(rising)):
        raise MeasureError(f"{name} has an edge that is not a number")
    if rising.size < 3 or abs(rising[-1] - rising[-2] - PERIOD) > SETTLED:
        raise MeasureError(f"{name} has not settled to the bench period")
    return rising[-1] % PERIOD


def same_edge_delay(bare, loaded):
    """Delay of the load: the loaded run's last edge less the bare run's edge of the same count.

    Both runs start alike from their operating points and settle alike, so the difference of edges of
    the same count settles far sooner than either edge. The last two differences must agree.
    """
    count = loaded.size
    if count < 3 or bare.size < count:
        raise MeasureError(f"the loaded run has {count} rising edges and the bare run {bare.size}")
    delays = loaded[count - 2:] - bare[count - 2:count]
    if not np.all(np.isfinite(delays)):
        raise MeasureError("an edge of the loaded or bare run is not a number")
    if np.any(np.abs(delays) > PERIOD / 4):
        raise MeasureError("the loaded and bare runs' edges of the same count lie a quarter period apart")
    if abs(delays[1] - delays[0]) > LOAD_SETTLED:
        raise MeasureError(f"the load delay moved {abs(delays[1] - delays[0]) / 1e-12:.2f} ps in its last period")
    return float(delays[1])


def wrapped(value):
    return (value + PERIOD / 2) % PERIOD - PERIOD / 2


def code_table(files, folder):
    """Sampling clock edges at the slicers for every code, after the bench I clock's crossing.

    The four quadrants use the same devices with the bench phases turned by a quarter period, so in a run
    without mismatch each code's edge is that of code mod 16, a quarter period later for each quadrant.
    Codes 0 to 16 are run, and 24, 40 and 56 check the rule: their worst difference is printed. The clock
    path runs alone, and code 0 is run again with the slicers, deserialisers and dividers on the clocks:
    the drivers see the same CMOS edge at every code, so that load delays every code alike.
    """
    runs = clock_runs(files, folder, "codes", MEASURED, False, TABLE_RUN)
    bare = {(code, half): settled_edge(rising, f"clk_{half} at code {code}") for (code, half), rising in runs.items()}
    loaded = clock_runs(files, folder, "loaded", [LOADED], True, LOADED_RUN)
    load_delay = {half: same_edge_delay(runs[LOADED, half], loaded[LOADED, half]) for half in "eo"}

    def rotated(code, half):
        quadrant, step = divmod(code, 16)
        return bare[step, half] + quadrant * PERIOD / 4

    symmetry = max(abs(wrapped(bare[code, half] - rotated(code, half))) for code in (24, 40, 56) for half in "eo")
    closing = max(abs(wrapped(bare[16, half] - rotated(16, half))) for half in "eo")

    table = np.zeros((picode.CODES, 2))
    for code in range(picode.CODES):
        for column, half in enumerate("eo"):
            table[code, column] = (rotated(code, half) + load_delay[half] - CLOCK_REF) % PERIOD
    return table, load_delay, max(symmetry, closing)


# ------------------------------------------------------------------------------
# Block runs: pulse response and tap weights
# ------------------------------------------------------------------------------

FRONT_END = [
    "vdd vdd 0 {vdd}", "iref vdd iref 20u", "xbias iref vbn vdd 0 bias",
    "xterm rxp rxn inp inn vcm vdd 0 rx_term",
    "xctle inp inn vcm ctp ctn code0 code1 code2 cal vbn vdd 0 ctle",
]
QUIET_SLICER = " ".join(["0"] * 13) + " vdd 0 slicer"


def pulse_runs(files, folder, launch_bits=3, after_bits=26):
    """Pulse response at the even summer output and at the pads for every CTLE code, tap code 0.

    The slicers' clocks are held low, so they load the summers as in their reset phase.
    """
    bits = [0] * launch_bits + [1] + [0] * after_bits
    for code in range(CTLE_CODES):
        deck = [preamble(files, "pulse response"), ".option rshunt=1e12", *FRONT_END,
                *driver(bits, from_mean=False), "vcal cal 0 0",
                *[f"vcode{bit} code{bit} 0 {(code >> bit & 1) * vdd():.4g}" for bit in range(3)],
                "xdcore ctp ctn 0 0 " + " ".join(["0"] * 17)
                + " sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob vbn vdd 0 dcore",
                "xroutes ctp ctn sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob 0 dcore_routes",
                f"xslice_ee sum_ep sum_en 0 e_e e_eb {QUIET_SLICER}",
                f"xslice_eo sum_op sum_on 0 e_o e_ob {QUIET_SLICER}"]
        control = [*CONTROL, "set wr_singlescale", "set wr_vecnames", f"tran 2p {len(bits) * UI:.6g} 0 20p",
                   "let summer = v(sum_ep) - v(sum_en)", "let pads = v(rxp) - v(rxn)",
                   f"wrdata pulse{code}.txt summer pads", ".endc", ".end"]
        ngspice("\n".join(deck + control) + "\n", folder, f"pulse{code}")

    launch = launch_bits * UI
    responses = []
    for code in range(CTLE_CODES):
        time, waves = measure.read_waveforms(folder / f"pulse{code}.txt", ["summer", "pads"])
        responses.append((time, pda.pulse_response(time, waves["summer"], launch, UI),
                          pda.pulse_response(time, waves["pads"], launch, UI)))
    return launch, responses


def tap_weights(files, folder):
    """Half the differential summer step between tap polarities, for every tap code, CTLE in cal mode."""
    # Most of these operating points fail plain Newton at tt and ff and end in gmin stepping anyway, so
    # the deck goes straight there. The weights are those of the plain start to the printed digits.
    deck = [preamble(files, "tap weights"), ".option noopiter", *FRONT_END, "vcal cal 0 {vdd}",
            *[f"vcode{bit} code{bit} 0 0" for bit in range(3)],
            *[f"vtap{bit} t{bit} 0 0" for bit in range(5)], "vtapp tapp 0 0", "vtapn tapn 0 {vdd}",
            "xsum ctp ctn tapp tapn sump sumn t0 t1 t2 t3 t4 vbn vdd 0 summer",
            f"xslice_d sump sumn 0 qd qdb {QUIET_SLICER}", f"xslice_x sump sumn 0 qx qxb {QUIET_SLICER}"]
    control = [*CONTROL]
    for code in range(TAP_CODES):
        control += [f"alter vtap{bit} = {(code >> bit & 1) * vdd():.4g}" for bit in range(5)]
        for polarity in (0, 1):
            control += [f"alter vtapp = {polarity * vdd():.4g}", f"alter vtapn = {(1 - polarity) * vdd():.4g}",
                        "op", f"let tap_{code}_{polarity} = v(sump) - v(sumn)", f"print tap_{code}_{polarity}",
                        "destroy all"]
    control += [".endc", ".end"]
    log = ngspice("\n".join(deck + control) + "\n", folder, "taps")
    return np.array([(measured(log, f"tap_{code}_0") - measured(log, f"tap_{code}_1")) / 2
                     for code in range(TAP_CODES)])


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
    ngspice("\n".join(deck + control) + "\n", folder, "lane")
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


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Progress:
    """One line a stage on standard error, with the CPU seconds that the stage took."""

    def __init__(self):
        self.seconds = {}

    @contextlib.contextmanager
    def stage(self, name):
        print(f"lane: {name} ...", file=sys.stderr, flush=True)
        before = cpu_seconds()
        yield
        self.seconds[name] = cpu_seconds() - before
        print(f"lane: {name} took {self.seconds[name]:.0f} CPU s", file=sys.stderr, flush=True)


def model_stages(files, folder, progress, lane=False):
    """Block runs, the corner's link parameters, the logic trained on them and the model's eye.

    The lane prints the model's eye figures under the prefix model_, so that no name is printed twice.
    """
    prefix = "model_" if lane else ""
    with progress.stage("block runs"):
        table, load_delay, spread = code_table(files, folder / "codes")
        launch, responses = pulse_runs(files, folder / "pulse")
        weights = tap_weights(files, folder / "taps")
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
    report("model_centre_ps", (choice.centre % PERIOD) / 1e-12)
    report("instant_table_ps", table[codes["pi"], 0] / 1e-12)
    report("table_load_delay_ps", load_delay["e"] / 1e-12)
    report("table_symmetry_ps", spread / 1e-12)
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
    # blocks imports this file again as the module lane, so its errors are that module's classes
    sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tb")]
    import blocks
    import train

    try:
        main()
    except (LaneError, blocks.LaneError, MeasureError, train.BenchError, parallel.NetlistError, ValueError,
            OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
