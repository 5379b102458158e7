# ==============================================================================
# blocks.py   ngspice runner and the block runs of the link model
# ==============================================================================

import contextlib
import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import compression, measure, pda, picode, stateye  # noqa: E402
from model.link import LinkParameters  # noqa: E402
from model.measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Link and bench constants
# ------------------------------------------------------------------------------

UI          = 625e-12
PERIOD      = 2 * UI
DRIVE       = 0.4          # open-circuit volts per side, 800 mVppd into a matched load
DATA_EDGE   = 60e-12
CLOCK_CM    = 1.2
CLOCK_SWING = 0.125        # volts per side, 500 mVppd
CLOCK_EDGE  = 100e-12
CLOCK_REF   = CLOCK_EDGE / 2
TAP_CODES   = 32
CTLE_CODES  = 8

# ------------------------------------------------------------------------------
# Block run constants
# ------------------------------------------------------------------------------

# A StrongARM integrates its input over an aperture of about 50 ps, whose noise bandwidth is
# 1 / (2 x 50 ps).
SLICER_BANDWIDTH = 10e9
NOISE_START      = 1e6
SUMMER_WIRE      = "9f"        # summer output to the error slicer, 60 um
PULSE_STEP       = 2e-12
RANDOM_JITTER    = stateye.RJ_RMS

TAP_START        = 2.5e-9
TAP_SWING        = 0.1         # V single-sided at the summer input, a data level's worth at its output
TAP_WINDOW       = 1.2e-9
TAP_STEP         = 2e-12
TAP_CLEAR        = 10e-3       # V, smallest tap step that is normalised

SEARCH_CLOCK     = 1.25e-9
SEARCH_START     = 2.5e-9
SEARCH_CYCLES    = 8
SEARCH_PASSES    = 6
SEARCH_RETRIES   = 3
SEARCH_SPARED    = 2
SEARCH_SPAN      = 0.8         # V either side of zero in the first pass
TRIM_SEARCHED    = (-32, 31)
THRESHOLD_SEARCHED = (-64, -32, 32, 63)

DEVICE_AREAS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
                "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
                "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")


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
                    r"no such vector|unable to open|undefined parameter")

# A singular matrix met while gmin or source stepping looks for the operating point is a failure only
# if no stepping completed after it. With the converters' outputs idling high at the operating point,
# every slicer evaluates a balanced input there, a metastable point whose Jacobian can be singular.
SINGULAR  = re.compile(r"singular matrix")
RECOVERED = re.compile(r"(?i)(gmin|source) stepping completed")


def run_failure(log):
    """What in an ngspice log says the run failed, or None."""
    found = ERRORS.search(log)
    if found:
        return found.group(0)
    for singular in SINGULAR.finditer(log):
        if not RECOVERED.search(log, singular.end()):
            return singular.group(0)
    return None


def run_ngspice(deck, folder, name):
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
    found = run_failure(log)
    if done.returncode != 0 or found:
        cause = found or f"exit code {done.returncode}"
        raise LaneError(f"ngspice failed in {name} ({cause}); see {folder / name}.log")
    return log


# ------------------------------------------------------------------------------
# Runs shared by the benches of one sign-off run
# ------------------------------------------------------------------------------

# The model and lane benches of a corner make the same block runs. The first bench to reach a run
# makes it and keeps its files beside the benches' folders of the same sign-off run, and the other
# waits for it and copies them. A run is known by its deck and by the lines of every file that the
# deck includes, comments aside, so another corner, seed or patched copy never takes it. A run that
# failed leaves nothing behind, and the other bench makes it again.
SHARED = "shared_runs"
INCLUDE = re.compile(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$')


def run_key(deck):
    """Digest of the deck with each included file's lines in place of its path, comments left out."""
    digest = hashlib.sha256()
    for line in deck.splitlines():
        found = INCLUDE.match(line)
        lines = Path(found[1]).read_text().splitlines() if found else [line]
        for kept in lines:
            if kept.strip() and not kept.lstrip().startswith("*"):
                digest.update(kept.encode() + b"\n")
    return digest.hexdigest()[:32]


def shared_store(deck):
    """Folder of this run among the sign-off run's shared runs, two levels above the bench's own."""
    return Path(setting("DIR")).parent.parent / SHARED / run_key(deck)


def ngspice(deck, folder, name, share=True, runner=run_ngspice):
    """Log of the run, made here or copied from another bench's run of the same deck."""
    if not share:
        return runner(deck, folder, name)
    try:
        store = shared_store(deck)
    except OSError as error:
        raise LaneError(f"an included file of {name} can't be read: {error}") from error
    folder.mkdir(parents=True, exist_ok=True)
    store.mkdir(parents=True, exist_ok=True)
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "done").is_file():
            for file in store.iterdir():
                if file.name not in ("lock", "done"):
                    shutil.copy2(file, folder / file.name)
            print(f"lane: ngspice {folder.name}/{name} taken from another bench's run", file=sys.stderr, flush=True)
            return (folder / f"{name}.log").read_text()
        before = {file.name: file.stat().st_mtime_ns for file in folder.iterdir()}
        log = runner(deck, folder, name)
        for file in folder.iterdir():
            if file.is_file() and before.get(file.name) != file.stat().st_mtime_ns:
                shutil.copy2(file, store / file.name)
        (store / "done").touch()
    return log


def measured(log, name):
    match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise LaneError(f"the measure {name} found nothing")
    return float(match[1])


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


def code_sources(prefix, count, value):
    """DC sources for the bits of a two's complement code, named prefix0 upwards."""
    port = value & ((1 << count) - 1)
    return [f"v{prefix}{bit} {prefix}{bit} 0 {(port >> bit & 1) * vdd():.4g}" for bit in range(count)]


# ------------------------------------------------------------------------------
# Block run: interpolator code table
# ------------------------------------------------------------------------------

TABLE_RUN     = 12e-9
LOADED_RUN    = 15e-9
MEASURED      = list(range(17)) + [24, 40, 56]
LOADED        = 0
SETTLED       = 1e-12        # s, last period against the bench period
LOAD_SETTLED  = 0.25e-12     # s, change of the load delay over the last divider cycle
DIVIDER       = 4            # clock periods a clk_div cycle


def clock_runs(files, folder, name, codes, loaded, stop, longer=None):
    """Rising edges of clk_e and clk_o for each code, each code from its own operating point with the
    bench clocks at their common mode. Codes named in longer run to their own stop time."""
    stops = {code: stop for code in codes}
    stops.update(longer or {})
    deck = [preamble(files, name), ".option klu", "vdd vdd 0 {vdd}", "iref vdd iref 20u", "xbias iref vbn vdd 0 bias",
            *clock_sources(max(stops.values()))]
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
        control += [f"tran 2p {stops[code]:.6g} 0 10p", f"wrdata {name}{code}.txt v(clk_e) v(clk_o)", "destroy all"]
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

    Each code's edges settle within 8.3 ns of its operating point at tt, ss, ff and at ss, 1.71 V and
    -40 C, which lies inside the specification's range, so each code runs 12 ns. The edges then lie
    within 0.2 ps of those of a 20 ns run at tt, ss and ff, and within 0.4 ps at -40 C.
    """
    if not np.all(np.isfinite(rising)):
        raise MeasureError(f"{name} has an edge that is not a number")
    if rising.size < 3 or abs(rising[-1] - rising[-2] - PERIOD) > SETTLED:
        raise MeasureError(f"{name} has not settled to the bench period")
    return rising[-1] % PERIOD


def load_delays(bare, loaded):
    """The loaded run's rising edges less the bare run's edges of the same count."""
    count = loaded.size
    if count < DIVIDER + 2 or bare.size < count:
        raise MeasureError(f"the loaded run has {count} rising edges and the bare run {bare.size}")
    delays = loaded - bare[:count]
    if not np.all(np.isfinite(delays)):
        raise MeasureError("an edge of the loaded or bare run is not a number")
    return delays


def same_edge_delay(bare, loaded):
    """Delay of the load: the loaded run's edges less the bare run's edges of the same count, averaged
    over the last clk_div cycle.

    Both runs start alike from their operating points and settle alike, so the difference of edges of
    the same count settles far sooner than either edge. The deserialisers' and divider's clock load
    follows their state, so the delay repeats every clk_div cycle (about 0.3 ps peak to peak at tt);
    each of the last two delays must agree with the one a cycle before.
    """
    delays = load_delays(bare, loaded)
    if np.any(np.abs(delays[-DIVIDER - 2:]) > PERIOD / 4):
        raise MeasureError("the loaded and bare runs' edges of the same count lie a quarter period apart")
    drift = np.abs(delays[-2:] - delays[-DIVIDER - 2:-DIVIDER])
    if np.any(drift > LOAD_SETTLED):
        raise MeasureError(f"the load delay moved {drift.max() / 1e-12:.2f} ps over its last clk_div cycle")
    return float(np.mean(delays[-DIVIDER:]))


def settled_since(rising, name, tolerance=SETTLED):
    """End of the first period from which every later period lies within tolerance of the bench period.

    A run must last past this edge for settled_edge to pass, so the latest of these over the codes
    sets how long a code must run.
    """
    if rising.size < 3 or not np.all(np.isfinite(rising)):
        raise MeasureError(f"{name} has too few edges or one that is not a number")
    moving = np.abs(np.diff(rising) - PERIOD) > tolerance
    first = measure.steady_from(moving)
    if first == moving.size:
        raise MeasureError(f"{name} has not settled to the bench period")
    return float(rising[first + 1])


def load_settled_since(bare, loaded, tolerance=LOAD_SETTLED):
    """Loaded run's edge from which each load delay lies within tolerance of the one a clk_div cycle
    before."""
    delays = load_delays(bare, loaded)
    moving = np.abs(delays[DIVIDER:] - delays[:-DIVIDER]) > tolerance
    first = measure.steady_from(moving)
    if first >= moving.size - 1:
        raise MeasureError("the load delay moved over its last clk_div cycle")
    return float(loaded[first + DIVIDER])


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
    # the bare code 0 runs as long as the loaded one, so that every loaded edge has its pair
    runs = clock_runs(files, folder, "codes", MEASURED, False, TABLE_RUN, longer={LOADED: LOADED_RUN})
    bare = {(code, half): settled_edge(rising, f"clk_{half} at code {code}") for (code, half), rising in runs.items()}
    loaded = clock_runs(files, folder, "loaded", [LOADED], True, LOADED_RUN)
    load_delay = {half: same_edge_delay(runs[LOADED, half], loaded[LOADED, half]) for half in "eo"}
    settled = {"table": max(settled_since(rising, f"clk_{half} at code {code}") for (code, half), rising in runs.items()),
               "loaded": max(load_settled_since(runs[LOADED, half], loaded[LOADED, half]) for half in "eo")}

    def rotated(code, half):
        quadrant, step = divmod(code, 16)
        return bare[step, half] + quadrant * PERIOD / 4

    symmetry = max(abs(wrapped(bare[code, half] - rotated(code, half))) for code in (24, 40, 56) for half in "eo")
    closing = max(abs(wrapped(bare[16, half] - rotated(16, half))) for half in "eo")

    table = np.zeros((picode.CODES, 2))
    for code in range(picode.CODES):
        for column, half in enumerate("eo"):
            table[code, column] = (rotated(code, half) + load_delay[half] - CLOCK_REF) % PERIOD
    return table, load_delay, max(symmetry, closing), settled


# ------------------------------------------------------------------------------
# Block runs: pulse response and tap weights
# ------------------------------------------------------------------------------

FRONT_END = [
    "vdd vdd 0 {vdd}", "iref vdd iref 20u", "xbias iref vbn vdd 0 bias",
    "xterm rxp rxn inp inn vcm vdd 0 rx_term",
    "xctle inp inn vcm ctp ctn code0 code1 code2 cal vbn vdd 0 ctle",
]
QUIET_SLICER = " ".join(["0"] * 13) + " vdd 0 slicer"


def pulse_deck(files, code, bits, drive, name):
    """Pulse run of one CTLE code at the even summer output and at the pads, tap code 0.

    The slicers' clocks are held low, so they load the summers as in their reset phase.
    """
    deck = [preamble(files, "pulse response"), ".option rshunt=1e12", *FRONT_END,
            *driver(bits, from_mean=False, drive=drive), "vcal cal 0 0",
            *code_sources("code", 3, code),
            "xdcore ctp ctn 0 0 " + " ".join(["0"] * 17)
            + " sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob vbn vdd 0 dcore",
            "xroutes ctp ctn sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob 0 dcore_routes",
            f"xslice_ee sum_ep sum_en 0 e_e e_eb {QUIET_SLICER}",
            f"xslice_eo sum_op sum_on 0 e_o e_ob {QUIET_SLICER}"]
    control = [*CONTROL, "set wr_singlescale", "set wr_vecnames", f"tran 2p {len(bits) * UI:.6g} 0 20p",
               "let summer = v(sum_ep) - v(sum_en)", "let pads = v(rxp) - v(rxn)",
               f"wrdata {name}.txt summer pads", ".endc", ".end"]
    return "\n".join(deck + control) + "\n"


def pulse_runs(files, folder, launch_bits=3, after_bits=26):
    """Pulse response at the even summer output and at the pads for every CTLE code, tap code 0.

    Each summer pulse starts one UI before the pads' pulse arrives (model.pda.from_arrival). Also
    returns the largest value removed before that over the codes.
    """
    bits = [0] * launch_bits + [1] + [0] * after_bits
    for code in range(CTLE_CODES):
        ngspice(pulse_deck(files, code, bits, DRIVE, f"pulse{code}"), folder, f"pulse{code}")

    launch = launch_bits * UI
    responses = []
    removed = 0.0
    for code in range(CTLE_CODES):
        time, waves = measure.read_waveforms(folder / f"pulse{code}.txt", ["summer", "pads"])
        pads = pda.pulse_response(time, waves["pads"], launch, UI)
        summer, early = pda.from_arrival(time, pda.pulse_response(time, waves["summer"], launch, UI), pads, UI)
        responses.append((time, summer, pads))
        removed = max(removed, early)
    return launch, responses, removed


def compression_run(files, folder, code, launch, responses):
    """Limit of the chain's static compression at a CTLE code, from its pulse at half drive.

    The run stops two UI after the full-drive pulse's peak, where both main cursors are read.
    Returns the limit, the main cursor's compression as a signed fraction and the peak's instant.
    A DC sweep of the chain can't stand in, because at DC the CTLE's degeneration is not bypassed:
    at tt and CTLE code 3 its transfer stays within 0.4% of its small-signal line up to 220 mV at
    the summer, while the full-drive main cursor is 2.1% below twice the half-drive one.
    """
    time, full, _ = responses[code]
    peak = float(time[int(np.argmax(full))])
    launch_bits = int(round(launch / UI))
    bits = [0] * launch_bits + [1] + [0] * int(np.ceil((peak - launch) / UI + 2))
    name = f"half{code}"
    ngspice(pulse_deck(files, code, bits, DRIVE / 2, name), folder, name)
    half_time, waves = measure.read_waveforms(folder / f"{name}.txt", ["summer"])
    half = np.interp(time, half_time, pda.pulse_response(half_time, waves["summer"], launch, UI), right=np.nan)
    limit = compression.limit_of(time, full, half, peak)
    return limit, pda.compression(time, full, half, peak), peak


def tap_weights(files, folder):
    """Half the differential summer step between tap polarities, for every tap code, CTLE in cal mode."""
    # Most of these operating points fail plain Newton at tt and ff and end in gmin stepping anyway, so
    # the deck goes straight there. The weights are those of the plain start to the printed digits.
    deck = [preamble(files, "tap weights"), ".option noopiter", *FRONT_END, "vcal cal 0 {vdd}",
            *code_sources("code", 3, 0),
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
# Input-referred noise at the slicer
# ------------------------------------------------------------------------------

def noise_run(files, folder, codes):
    """Noise at the even summer output, from the far-end driver's 50 ohm through channel, rx_term, CTLE
    and summer, integrated to the slicer's noise bandwidth. Both summers and their slicers load the CTLE,
    the tap pair is switched to one side at the trained code, and the slicer clocks are held low.
    Returns the rms noise and the summer output's common mode."""
    deck = [preamble(files, "noise at the slicer input"), ".option sparse", *FRONT_END, "vcal cal 0 0",
            *code_sources("code", 3, codes["ctle"]), *code_sources("t", 5, codes["tap"]),
            "vtapp tapp 0 {vdd}", "vtapn tapn 0 0"]
    for side, phase in (("p", 0), ("n", 180)):
        deck += [f"vtx{side} tx{side}_src 0 dc 0 ac 0.5 {phase}", f"rtx{side} tx{side}_src tx{side} 50",
                 f"ctx{side} tx{side} 0 200f", f"cac{side} tx{side} ch{side} 100n"]
    deck.append("xchannel chp chn rxp rxn backplane")
    for half in ("e", "o"):
        deck += [f"xsum_{half} ctp ctn tapp tapn sum_{half}p sum_{half}n t0 t1 t2 t3 t4 vbn vdd 0 summer",
                 f"xslice_d{half} sum_{half}p sum_{half}n 0 qd{half} qdb{half} {QUIET_SLICER}",
                 f"xslice_x{half} sum_{half}p sum_{half}n 0 qx{half} qxb{half} {QUIET_SLICER}",
                 f"Cw_{half}p sum_{half}p 0 {SUMMER_WIRE}", f"Cw_{half}n sum_{half}n 0 {SUMMER_WIRE}"]
    control = [*CONTROL, "op", "let common = (v(sum_ep) + v(sum_en)) / 2", "print common",
               f"noise v(sum_ep, sum_en) vtxp dec 40 {NOISE_START:.4g} {SLICER_BANDWIDTH:.4g}",
               "setplot noise2", "print onoise_total", ".endc", ".end"]
    log = ngspice("\n".join(deck + control) + "\n", folder, "noise")
    if "SPARSE" not in log.upper():
        raise LaneError("the noise run did not use the sparse solver, so its figure can't be trusted")
    total = measured(log, "onoise_total")
    if not np.isfinite(total) or total <= 0:
        raise MeasureError(f"the integrated noise is {total}")
    return total, measured(log, "common")


# ------------------------------------------------------------------------------
# First-tap settling after the deciding slicer's clock edge
# ------------------------------------------------------------------------------

def tap_code_for_settling(weights, trained):
    """The trained tap code, or the smallest code with a clear step where the trained one has none."""
    weights = np.asarray(weights, dtype=float)
    if weights[trained] >= TAP_CLEAR:
        return trained
    clear = np.flatnonzero(weights >= TAP_CLEAR)
    if not clear.size:
        raise MeasureError(f"no tap code moves the summer by {TAP_CLEAR * 1e3:.0f} mV")
    return int(clear[0])


def tap_run(files, folder, tap_code, weight):
    """The even summer's output step when the odd decision flips, normalised 0 to 1 from the odd clock edge.

    The input runs in blocks of four bits, so the odd decision flips every second odd edge while the
    even summer's input stays put. clk_e is held low: the even slicers would otherwise kick back onto
    the even summer one UI after the odd edge and that step would be read as tap settling. The even
    decision then stays put and its tap offsets the odd summer, so the input swing is raised by the
    tap weight (the summer's gain is near one) to keep the odd slicer's overdrive near TAP_SWING.
    """
    swing = TAP_SWING + weight
    deck = [preamble(files, "first-tap settling"), "vdd vdd 0 {vdd}", "iref vdd iref 20u",
            "xbias iref vbn vdd 0 bias"]
    deck += [
        ".subckt clkinv a y vdd vss",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4 " + DEVICE_AREAS,
        "xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 " + DEVICE_AREAS,
        ".ends",
        "vclk_e ck_e_in 0 {vdd}",
        f"vclk_o ck_o_in 0 pulse({{vdd}} 0 {TAP_START - UI - 50e-12:.6g} 50p 50p {UI - 50e-12:.6g} {PERIOD:.6g})",
        "xdrv_e ck_e_in clk_e vdd 0 clkinv", "xdrv_o ck_o_in clk_o vdd 0 clkinv",
        "cck_e clk_e 0 30f", "cck_o clk_o 0 30f",
    ]
    points = [(0.0, -1)]
    for block in range(1, 5):
        edge = TAP_START + (4 * block + 0.35) * UI
        level = 1 if block % 2 else -1
        points += [(edge, -level), (edge + 40e-12, level)]
    pwl = " ".join(f"{time:.6g} {value}" for time, value in points)
    deck += [f"vcursor cursor 0 pwl({pwl})",
             f"bsource_p srcp 0 v=1.27+0.5*{swing}*v(cursor)", f"bsource_n srcn 0 v=1.27-0.5*{swing}*v(cursor)",
             "rsource_p srcp inp 600", "rsource_n srcn inn 600", "csource_p inp 0 20f", "csource_n inn 0 20f",
             "xdut inp inn clk_e clk_o t0 t1 t2 t3 t4 " + " ".join(["0"] * 12)
             + " sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob vbn vdd 0 dcore",
             "xroutes inp inn sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob 0 dcore_routes",
             *code_sources("t", 5, tap_code),
             "xerr_e sum_ep sum_en clk_e e_e e_eb " + " ".join(["0"] * 13) + " vdd 0 slicer",
             "xerr_o sum_op sum_on clk_o e_o e_ob " + " ".join(["0"] * 13) + " vdd 0 slicer",
             "cdeser_e d_e 0 10f", "cdeser_o d_o 0 10f", "cerr_e e_e 0 10f", "cerr_o e_o 0 10f"]
    stop = TAP_START + 4 * 4 * UI + TAP_WINDOW
    control = [*CONTROL, "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop:.6g} 0 10p",
               "let summer = v(sum_ep) - v(sum_en)", "let odd = v(sum_op) - v(sum_on)",
               "wrdata tap.txt summer odd v(clk_o) v(d_o) v(d_ob)", ".endc", ".end"]
    ngspice("\n".join(deck + control) + "\n", folder, "tap")
    time, waves = measure.read_waveforms(folder / "tap.txt", ["summer", "odd", "v(clk_o)"])
    edges = measure.crossings(time, waves["v(clk_o)"], vdd() / 2)
    flips = [edge for edge in edges if any(abs(edge - (TAP_START + 4 * block * UI + UI)) < UI / 2
                                           for block in range(1, 4))]
    return settling_shape(time, waves["summer"], flips), odd_overdrive(time, waves["odd"], flips)


def settling_shape(time, summer, edges, window=TAP_WINDOW, step=TAP_STEP):
    """Mean of the summer's steps after each edge, each normalised from 0 at its edge to 1 a window later."""
    if not len(edges):
        raise MeasureError("no decision edge to measure the tap's settling from")
    elapsed = np.arange(0, window + step / 2, step)
    shapes = []
    for edge in edges:
        if edge + window > time[-1]:
            raise MeasureError("the record ends before the tap has settled")
        values = np.interp(edge + elapsed, time, summer)
        change = values[-1] - values[0]
        if abs(change) < 5e-3:
            raise MeasureError(f"the summer moved {change * 1e3:.2f} mV after a decision, so the tap did not switch")
        shapes.append((values - values[0]) / change)
    return elapsed, np.mean(shapes, axis=0)


def odd_overdrive(time, odd, edges):
    return float(min(abs(np.interp(edge, time, odd)) for edge in edges))


# ------------------------------------------------------------------------------
# Slicer offset, trim and threshold tables
# ------------------------------------------------------------------------------

def cell_preamble(files, title):
    return "\n".join([f"* {title}", *(f'.include "{files[name]}"' for name in ("header", "netlist")), ""])


def slicer_deck(files, common, cases, spans, centres):
    """One slicer a case, each on the summer's source impedance with its own clock driver and codes, its
    input ramped across span either side of its centre. The slicers share the time steps of their common
    clock edges, which costs about half as much as a run a case."""
    deck = [cell_preamble(files, "slicer flip points"), "vsupply vdd 0 {vdd}",
            ".subckt clkinv a y vdd vss",
            "xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4 " + DEVICE_AREAS,
            "xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 " + DEVICE_AREAS,
            ".ends",
            f"vclock clk_in 0 pulse({{vdd}} 0 {SEARCH_CLOCK - 50e-12:.6g} 50p 50p {SEARCH_CLOCK / 2 - 50e-12:.6g} "
            f"{SEARCH_CLOCK:.6g})"]
    ramp_end = SEARCH_START + SEARCH_CYCLES * SEARCH_CLOCK
    columns = []
    for index, (trim, threshold, upward) in enumerate(cases):
        low, high = centres[index] - spans[index], centres[index] + spans[index]
        if not upward:
            low, high = high, low
        for side, sign in (("p", 1), ("n", -1)):
            start, end = common + sign * low / 2, common + sign * high / 2
            deck += [f"vsrc{side}{index} src{side}{index} 0 pwl(0 {start:.6f} {SEARCH_START:.6g} {start:.6f} "
                     f"{ramp_end:.6g} {end:.6f})",
                     f"rsrc{side}{index} src{side}{index} in{side}{index} 800",
                     f"csrc{side}{index} in{side}{index} 0 30f"]
        deck += [f"xdriver{index} clk_in clk{index} vdd 0 clkinv", f"cclock{index} clk{index} 0 30f"]
        deck += code_sources(f"trim{index}_", 6, trim) + code_sources(f"thr{index}_", 7, threshold)
        deck += [f"xslice{index} inp{index} inn{index} clk{index} q{index} qb{index} "
                 + " ".join(f"trim{index}_{bit}" for bit in range(6)) + " "
                 + " ".join(f"thr{index}_{bit}" for bit in range(7)) + " vdd 0 slicer",
                 f"cload_q{index} q{index} 0 30f", f"cload_qb{index} qb{index} 0 30f"]
        columns += [f"v(clk{index})", f"v(q{index})", f"in{index}"]
    stop = ramp_end + 1.5 * SEARCH_CLOCK
    control = [*CONTROL, "set wr_singlescale", "set wr_vecnames",
               f"tran 10p {stop:.6g} 0 50p",
               *[f"let in{index} = v(inp{index}) - v(inn{index})" for index in range(len(cases))],
               "wrdata flips.txt " + " ".join(columns), ".endc", ".end"]
    return "\n".join(deck + control) + "\n"


class NoFlip(MeasureError):
    """The slicer did not turn within the ramp; side is +1 past its end and -1 before its start."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def flip_point(time, clock, output, differential, upward, level, start=SEARCH_START, late=0.9 * SEARCH_CLOCK):
    """Input at the first clock edge on a ramp whose decision has turned the output.

    Each decision is read from the output `late` after its edge, just before the next decision can show,
    because a slicer near its flip point regenerates slowly and the latch can start from a level between
    its rails.
    """
    edges = measure.crossings(time, clock, level)
    edges = edges[(edges > start) & (edges + late < time[-1])]
    if not edges.size:
        raise MeasureError("no clock edge on the ramp")
    high = np.interp(edges + late, time, output) > level
    turned = high if upward else ~high
    if turned[0]:
        raise NoFlip("the slicer had turned before the ramp started", -1)
    if not turned.any():
        raise NoFlip("the slicer never turned on the ramp", +1)
    return float(np.interp(edges[int(np.argmax(turned))], time, differential))


def slicer_search(files, folder, common):
    """Flip points of the slicer cell by ramps of narrowing span, each centred on the last flip.

    An upward ramp credits the flip to the first edge above the flip point, so the point lies up to one
    step below it. The next ramp is centred half a step back and spans a step either side, because a
    slicer near its flip point can regenerate slowly and credit the edge after. A ramp that misses the
    flip point is moved by its own width and run again, up to SEARCH_RETRIES times. Near some codes the
    slicer's decision depends on its last one over a few millivolts, so the last SEARCH_SPARED passes
    may be missing. Each case returns the flip point of its last ramp that turned, with that ramp's step
    as its resolution, and the retries stop for a case once it holds enough flips.
    """
    cases = [(0, 0, True), (0, 0, False)]
    cases += [(trim, 0, True) for trim in TRIM_SEARCHED]
    cases += [(0, threshold, True) for threshold in THRESHOLD_SEARCHED]
    centres = [0.0] * len(cases)
    spans = [SEARCH_SPAN] * len(cases)
    passes = [0] * len(cases)
    flips = [None] * len(cases)
    steps = [None] * len(cases)
    for number in range(SEARCH_PASSES + SEARCH_RETRIES):
        enough = SEARCH_PASSES if number < SEARCH_PASSES else SEARCH_PASSES - SEARCH_SPARED
        open_cases = [index for index in range(len(cases)) if passes[index] < enough]
        if not open_cases:
            break
        subset = [cases[index] for index in open_cases]
        run = folder / f"pass{number}"
        ngspice(slicer_deck(files, common, subset, [spans[index] for index in open_cases],
                            [centres[index] for index in open_cases]), run, "flips")
        names = [name for place in range(len(subset)) for name in (f"v(clk{place})", f"v(q{place})", f"in{place}")]
        time, waves = measure.read_waveforms(run / "flips.txt", names)
        for place, index in enumerate(open_cases):
            upward = cases[index][2]
            try:
                found = flip_point(time, waves[f"v(clk{place})"], waves[f"v(q{place})"], waves[f"in{place}"],
                                   upward, vdd() / 2)
            except NoFlip as missed:
                centres[index] += 2 * spans[index] * missed.side * (1 if upward else -1)
                continue
            step = 2 * spans[index] / SEARCH_CYCLES
            centres[index] = found - step / 2 if upward else found + step / 2
            spans[index] = step
            passes[index] += 1
            flips[index], steps[index] = centres[index], step
    missed = [cases[index] for index in range(len(cases)) if passes[index] < SEARCH_PASSES - SEARCH_SPARED]
    if missed:
        raise MeasureError(f"the slicer search did not converge for trim, threshold and direction {missed}")
    return cases, flips, steps


def ladder_run(files, folder):
    """Gate voltages of the auxiliary pair for every trim code and every threshold code, by operating point."""
    deck = [cell_preamble(files, "trim and threshold ladders"), "vsupply vdd 0 {vdd}", "vin inp 0 1.3", "vref inn 0 1.3",
            "vclk clk 0 0", *[f"vtrim{bit} trim{bit} 0 0" for bit in range(6)],
            *[f"vthr{bit} thr{bit} 0 0" for bit in range(7)],
            "xdut inp inn clk q qb trim0 trim1 trim2 trim3 trim4 trim5 thr0 thr1 thr2 thr3 thr4 thr5 thr6 vdd 0 slicer"]
    control = [*CONTROL]
    for port in range(64):
        control += [f"alter vtrim{bit} = {(port >> bit & 1) * vdd():.4g}" for bit in range(6)]
        control += ["op", f"let trim_{port} = v(xdut.aux1)", f"print trim_{port}", "destroy all"]
    control += [f"alter vtrim{bit} = 0" for bit in range(6)]
    for port in range(128):
        control += [f"alter vthr{bit} = {(port >> bit & 1) * vdd():.4g}" for bit in range(7)]
        control += ["op", f"let thr_{port} = v(xdut.aux2)", f"print thr_{port}", "destroy all"]
    log = ngspice("\n".join(deck + control + [".endc", ".end"]) + "\n", folder, "ladders")
    trims = np.array([measured(log, f"trim_{port}") for port in range(64)])
    thresholds = np.array([measured(log, f"thr_{port}") for port in range(128)])
    return trims, thresholds


def code_table_of(searched, flips, gates, bits):
    """Flip point for every port code, from a polynomial in the ladder voltage through the searched codes.

    The ladder's own steps are exact from its operating points. The pair's transfer from gate voltage to
    flip point is smooth, so a polynomial of at most third order carries it between the searched codes.
    """
    ports = [code & ((1 << bits) - 1) for code in searched]
    known = np.array([gates[port] for port in ports])
    values = np.asarray(flips, dtype=float)
    order = np.argsort(known)
    if np.any(np.diff(known[order]) <= 0):
        raise MeasureError("two searched codes give the same ladder voltage")
    if np.ptp(values) < 1e-4:
        raise MeasureError("the searched codes flip at the same input, so the ladder does not reach the slicer")
    outside = (gates < known[order][0] - 1e-9) | (gates > known[order][-1] + 1e-9)
    if np.any(outside):
        raise MeasureError("a code's ladder voltage lies outside the searched codes")
    degree = min(3, known.size - 1)
    return np.polyval(np.polyfit(known, values, degree), gates)


def slicer_tables(files, folder, common):
    """Offset of the slicer cell, and the trim and threshold tables in the link parameters' convention.

    A slicer decides one when input + offset + trim exceeds its threshold. The offset is the mean of the
    upward and downward flips at codes 0, which cancels hysteresis. Trim and threshold are differences of
    upward flips from the upward flip at code 0, so both tables are zero there.
    """
    cases, flips, steps = slicer_search(files, folder, common)
    gates_trim, gates_threshold = ladder_run(files, folder)
    up, down = flips[0], flips[1]
    offset = -(up + down) / 2
    trim_cases = [(0, up)] + [(case[0], flip) for case, flip in zip(cases, flips) if case[0]]
    threshold_cases = [(0, up)] + [(case[1], flip) for case, flip in zip(cases, flips) if case[1]]
    trim_flips = code_table_of([code for code, _ in trim_cases], [flip for _, flip in trim_cases], gates_trim, 6)
    threshold_flips = code_table_of([code for code, _ in threshold_cases], [flip for _, flip in threshold_cases],
                                    gates_threshold, 7)
    return {"offset": offset, "hysteresis": up - down, "trim": trim_flips[0] - trim_flips,
            "threshold": threshold_flips - threshold_flips[0], "resolution": max(steps)}


# ------------------------------------------------------------------------------
# Link parameters of one corner
# ------------------------------------------------------------------------------

def pulse_grid(launch, responses, step=PULSE_STEP):
    """Summer pulse responses of every CTLE code on one time grid from the launch."""
    stop = min(time[-1] for time, _, _ in responses)
    pulse_time = step * np.arange(-np.floor(launch / step), np.floor((stop - launch) / step))
    return pulse_time, np.array([np.interp(launch + pulse_time, time, summer) for time, summer, _ in responses])


def nominal_skew(table):
    """Worst of odd edge less even edge less one UI over the code table, without mismatch."""
    return float(max((wrapped(table[code, 1] - table[code, 0] - UI) for code in range(table.shape[0])), key=abs))


def assemble(corner, table, launch, responses, weights, settling, noise, slicers, skew=None, jitter=RANDOM_JITTER,
             limit=compression.LINEAR, limit_code=-1):
    """LinkParameters from code_table, pulse_runs, tap_weights, tap_run, noise_run, slicer_tables and
    compression_run.

    The four slicers are one cell, so the nominal schematic gives them one offset and one trim table.
    Without a skew bench, the code table's own skew stands for the measured skew.
    """
    pulse_time, pulses = pulse_grid(launch, responses)
    tap_time, tap_step = settling
    parameters = LinkParameters(
        corner=corner, ui=UI, pulse_time=pulse_time, pulses=pulses, tap_weights=np.asarray(weights, dtype=float),
        tap_time=tap_time, tap_step=tap_step, instants=(np.asarray(table) + CLOCK_REF) % PERIOD,
        offsets=np.full(4, slicers["offset"]), trim=np.tile(slicers["trim"], (4, 1)),
        threshold=np.asarray(slicers["threshold"], dtype=float), noise=float(noise), jitter=float(jitter),
        skew=nominal_skew(table) if skew is None else float(skew), compression_limit=float(limit),
        compression_code=int(limit_code))
    parameters.check()
    return parameters


def code_steps(table):
    """Smallest and largest step of the even edge over the code table, and the worst DNL in steps."""
    edges = np.unwrap(np.asarray(table)[:, 0] / PERIOD * 2 * np.pi) / (2 * np.pi) * PERIOD
    steps = np.diff(np.append(edges, edges[0] + PERIOD))
    nominal = PERIOD / steps.size
    return float(steps.min()), float(steps.max()), float(max(np.abs(steps / nominal - 1)))


# ------------------------------------------------------------------------------
# Block runs at the first codes
# ------------------------------------------------------------------------------

def complete(files, folder, corner, table, launch, responses, weights, codes):
    """Compression, noise, tap and slicer runs after the code table, pulse and tap weight runs, then the
    corner's link parameters. Returns the parameters and what the runs found on the way."""
    found = {}
    found["limit"], found["compression"], found["peak"] = compression_run(files, folder / "pulse", codes["ctle"],
                                                                         launch, responses)
    found["noise"], found["common"] = noise_run(files, folder / "noise", codes)
    tap_code = tap_code_for_settling(weights, codes["tap"])
    settling, found["overdrive"] = tap_run(files, folder / "tap", tap_code, weights[tap_code])
    found["slicers"] = slicer_tables(files, folder / "slicer", found["common"])
    parameters = assemble(corner, table, launch, responses, weights, settling, found["noise"], found["slicers"],
                          limit=found["limit"], limit_code=codes["ctle"])
    return parameters, found
