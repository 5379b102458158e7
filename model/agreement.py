# ==============================================================================
# agreement.py   model summer outputs against the transistor lane
# ==============================================================================

import dataclasses

import numpy as np
from scipy.optimize import least_squares

from . import compression, measure, stateye
from .measure import MeasureError

WAVE_STEP = 2e-12


# ------------------------------------------------------------------------------
# Levels of the model
# ------------------------------------------------------------------------------

def data_level(parameters, codes):
    """Main cursor at the trained sampling instant, the lower of the two halves, for the trained CTLE code."""
    levels = []
    for half in (0, 1):
        place = stateye.frame(parameters, codes, half)
        levels.append(float(np.interp(place.main, parameters.pulse_time, parameters.pulses[codes.ctle])))
    return min(levels)


def outer_level(parameters, codes):
    """Largest output of the linear chain at the trained sampling instant, every cursor adding to the main
    one, the higher of the two halves."""
    pulse, _ = parameters.chain(codes.ctle)
    levels = []
    for half in (0, 1):
        weights = stateye.pulse_weights(parameters, pulse, stateye.frame(parameters, codes, half), 0.0)
        levels.append(float(np.abs(list(weights.values())).sum()))
    return max(levels)


def threshold_range(parameters):
    """The smaller magnitude of the two ends of the threshold table (codes 63 and -64)."""
    top, bottom = float(parameters.threshold[63]), float(parameters.threshold[64])
    if not top > 0 > bottom:
        raise MeasureError(f"the threshold table runs from {bottom * 1e3:.1f} to {top * 1e3:.1f} mV, not across zero")
    return min(top, -bottom)


# ------------------------------------------------------------------------------
# Summer outputs by superposition
# ------------------------------------------------------------------------------

def earlier_edges(instants, period):
    """The clock edges of a half from the lane's first usable one back to time zero, then the lane's own."""
    instants = np.sort(np.asarray(instants, dtype=float))
    if instants.size < 2:
        raise MeasureError("a half needs two or more clock edges")
    before = instants[0] - period * np.arange(int(instants[0] // period), 0, -1)
    return np.concatenate([before[before > 0], instants])


def summer_waves(parameters, codes, sent, edges, stop, step=WAVE_STEP):
    """Both summer outputs for the sent bits (0 or 1, bit n launched at n UI from a quiet line), with the
    first tap of each summer driven by the other half's decisions at its clock edges.

    The pulses of the linear chain superpose, the sum passes the chain's static curve, and the tap's
    feedback is added after it. The halves decide in time order, each on its own summer output at its
    edge against its data slicer's decision level, and every decision adds the tap weight times the
    settling from its edge onwards to the other summer. Returns the time grid, the waves by half ("e",
    "o") and the decisions.
    """
    ui = parameters.ui
    time = np.arange(0.0, stop, step)
    pulse_time = parameters.pulse_time
    pulse, limit = parameters.chain(codes.ctle)
    symbols = 2.0 * np.asarray(sent, dtype=float) - 1
    launches = ui * np.arange(symbols.size)
    if np.any(np.abs(symbols) != 1):
        raise MeasureError("sent bits must be 0 or 1")

    linear = np.zeros_like(time)
    for launch, symbol in zip(launches, symbols):
        window = (time >= launch + pulse_time[0]) & (time <= launch + pulse_time[-1])
        linear[window] += symbol * np.interp(time[window] - launch, pulse_time, pulse)
    data = compression.squeeze(linear, limit)

    tap = parameters.tap_weights[codes.tap]
    levels = {"e": stateye.decision_level(parameters, codes, "de"), "o": stateye.decision_level(parameters, codes, "do")}
    ordered = sorted((float(edge), half) for half in ("e", "o") for edge in edges[half])
    decisions = {"e": [], "o": []}
    for edge, half in ordered:
        other = "o" if half == "e" else "e"
        value = compression.squeeze(np.interp(edge, time, linear), limit)
        value -= tap * feedback(parameters, decisions[other], edge)
        decisions[half].append((edge, 1 if value > levels[half] else -1))

    waves = {half: data - tap * feedback(parameters, decisions["o" if half == "e" else "e"], time)
             for half in ("e", "o")}
    return time, waves, decisions


def feedback(parameters, decisions, when):
    """Level of a latch that takes each decision at its edge, through the tap's settling, from the first decision."""
    when = np.asarray(when, dtype=float)
    level = np.zeros_like(when)
    previous = None
    for edge, decision in decisions:
        if previous is None:
            level = level + decision * (when >= edge)
        elif decision != previous:
            level = level + (decision - previous) * stateye.settling(parameters, when - edge)
        previous = decision
    return level


# ------------------------------------------------------------------------------
# Eye figures and their agreement
# ------------------------------------------------------------------------------

def eye_figures(time, value, instants, bits, offsets):
    """Height at the instants, and width of the eye scanned over the offsets, as the lane measures them."""
    heights = measure.eye_scan(time, value, instants, bits, offsets)
    width, _ = measure.eye_width(offsets, heights)
    return measure.eye_height(measure.sample(time, value, instants), bits), width, heights


def error_pct(model, transistor):
    if not np.isfinite(model) or not np.isfinite(transistor):
        raise MeasureError("a figure to compare is missing")
    if transistor <= 0:
        raise MeasureError(f"the transistor eye is closed ({transistor:.4g}), so no relative error exists")
    return 100 * abs(model - transistor) / transistor


def compress(values, gain, limit):
    return limit * np.tanh(gain * values / limit)


def fit_compression(model_samples, transistor_samples):
    """Gain and limit of limit * tanh(gain * v / limit) that map the model's samples onto the transistors'."""
    model_samples = np.asarray(model_samples, dtype=float)
    transistor_samples = np.asarray(transistor_samples, dtype=float)
    peak = float(np.abs(transistor_samples).max())
    if model_samples.size < 4 or peak <= 0:
        raise MeasureError("too few samples to fit the compression")
    fit = least_squares(lambda x: compress(model_samples, x[0], x[1]) - transistor_samples, x0=[1.0, 2 * peak],
                        bounds=([0.1, 0.2 * peak], [10.0, 100 * peak]))
    return float(fit.x[0]), float(fit.x[1])


@dataclasses.dataclass
class Agreement:
    height_error_pct: float
    width_error_pct: float
    compressed_height_error_pct: float
    compressed_width_error_pct: float
    gain: float
    limit: float
    halves: dict
    model_errors: int

    def figures(self):
        """Printed figures: the errors against the transistor lane, and the same after the fitted compression."""
        return {"height_error_pct": self.height_error_pct, "width_error_pct": self.width_error_pct,
                "height_error_compressed_pct": self.compressed_height_error_pct,
                "width_error_compressed_pct": self.compressed_width_error_pct,
                "model_height_mv": min(half["height"] for half in self.halves.values()) * 1e3,
                "model_decision_errors": self.model_errors}


def compare(parameters, codes, sent, eyes, transistor_waves, stop):
    """The model's eye against the transistor lane's, half by half, at the lane's own instants and bits.

    eyes holds, for "e" and "o", the lane's instants, bits and scan offsets; transistor_waves holds the
    lane's time and its summer outputs. Each error is the worse of the two halves. The compressed errors
    pass the model's waves through the static compression that best fits the transistor samples at the
    instants, which splits off the share of the error that the chain's limiting makes.
    """
    edges = {half: earlier_edges(eyes[half]["instants"], 2 * parameters.ui) for half in ("e", "o")}
    time, waves, decisions = summer_waves(parameters, codes, sent, edges, stop)

    lane_time = transistor_waves["time"]
    pairs = []
    for half in ("e", "o"):
        instants = eyes[half]["instants"]
        pairs.append((measure.sample(time, waves[half], instants),
                      measure.sample(lane_time, transistor_waves[half], instants)))
    gain, limit = fit_compression(np.concatenate([pair[0] for pair in pairs]), np.concatenate([pair[1] for pair in pairs]))

    halves = {}
    for half in ("e", "o"):
        instants, bits, offsets = eyes[half]["instants"], eyes[half]["bits"], eyes[half]["offsets"]
        lane_height, lane_width, lane_heights = eye_figures(lane_time, transistor_waves[half], instants, bits, offsets)
        height, width, heights = eye_figures(time, waves[half], instants, bits, offsets)
        squeezed_height, squeezed_width, _ = eye_figures(time, compress(waves[half], gain, limit), instants, bits, offsets)
        halves[half] = {"lane_height": lane_height, "lane_width": lane_width, "height": height, "width": width,
                        "heights": heights, "lane_heights": lane_heights,
                        "height_error": error_pct(height, lane_height), "width_error": error_pct(width, lane_width),
                        "squeezed_height_error": error_pct(squeezed_height, lane_height),
                        "squeezed_width_error": error_pct(squeezed_width, lane_width)}

    errors = 0
    for half in ("e", "o"):
        taken = [decision for edge, decision in decisions[half] if edge >= eyes[half]["instants"][0] - 1e-15]
        wanted = 2 * np.asarray(eyes[half]["bits"]) - 1
        errors += int(np.count_nonzero(np.asarray(taken[:wanted.size]) != wanted))

    return Agreement(height_error_pct=max(halves[half]["height_error"] for half in halves),
                     width_error_pct=max(halves[half]["width_error"] for half in halves),
                     compressed_height_error_pct=max(halves[half]["squeezed_height_error"] for half in halves),
                     compressed_width_error_pct=max(halves[half]["squeezed_width_error"] for half in halves),
                     gain=gain, limit=limit, halves=halves, model_errors=errors)
