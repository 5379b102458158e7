# ==============================================================================
# stateye.py   statistical eye and timing budget of the model
# ==============================================================================

import dataclasses
import itertools

import numpy as np
from scipy.special import ndtr, ndtri

from . import compression
from .link import LinkParameters
from .measure import MeasureError, eye_width

# ------------------------------------------------------------------------------
# Budget constants
# ------------------------------------------------------------------------------

TARGET_BER      = 1e-12
RJ_RMS          = 2.8e-12      # both ends combined, 2 ps rms each
RJ_SIGMAS       = 14.06        # peak to peak at 1e-12
DJ_UI           = 0.05
SKEW_LIMIT      = 12e-12
PI_CODES        = 64
RESOLUTION      = 20e-6        # V, ISI grid
SCAN_STEP       = 2e-12
SCAN_SPAN       = 0.75         # UI either side of the sampling instant
TAP_REACH       = 3            # decisions of the other half either side that the tap can still carry

DATA_SLICERS = ("de", "do")


@dataclasses.dataclass
class Codes:
    ctle: int
    tap: int
    pi: int
    trims: tuple = (0, 0, 0, 0)     # signed, de do ee eo
    threshold: int = 0              # signed

    def check(self):
        if not 0 <= self.ctle < 8 or not 0 <= self.tap < 32 or not 0 <= self.pi < PI_CODES:
            raise ValueError(f"codes out of range: ctle {self.ctle}, tap {self.tap}, pi {self.pi}")
        if len(self.trims) != 4 or any(not -32 <= trim < 32 for trim in self.trims):
            raise ValueError(f"trims must be four values from -32 to 31, not {self.trims}")
        if not -64 <= self.threshold < 64:
            raise ValueError(f"threshold code {self.threshold} is outside -64 to 63")


# ------------------------------------------------------------------------------
# Decision level and sampling frame
# ------------------------------------------------------------------------------

def decision_level(parameters, codes, slicer):
    """Summer output at which a slicer flips: its threshold less its own offset and its trim."""
    index = ("de", "do", "ee", "eo").index(slicer)
    threshold = parameters.threshold[codes.threshold & 127] if slicer in ("ee", "eo") else 0.0
    return float(threshold - parameters.offsets[index] - parameters.trim[index, codes.trims[index] & 63])


@dataclasses.dataclass
class Frame:
    """Sampling of one half in the frame of its main bit, which is launched at time zero."""
    main: float          # s, the half's clock edge that decides the main bit
    other: float         # s, the other half's edge after it, less two UI
    other_main: float    # s, main cursor of the other half's decisions from their launch


def main_cursor(parameters, pulse, instant):
    """The edge instant + k UI at which the pulse is largest, so the main bit sits at that edge."""
    ui = parameters.ui
    time = parameters.pulse_time
    first = int(np.ceil((time[0] - instant) / ui))
    last = int(np.floor((time[-1] - instant) / ui))
    if last < first:
        raise MeasureError("the pulse record holds no sampling instant")
    candidates = instant + ui * np.arange(first, last + 1)
    return float(candidates[int(np.argmax(np.interp(candidates, time, pulse)))])


def frame(parameters, codes, half):
    pulse = parameters.pulses[codes.ctle]
    period = 2 * parameters.ui
    own, other = parameters.instants[codes.pi, half], parameters.instants[codes.pi, 1 - half]
    main = main_cursor(parameters, pulse, own)
    apart = (other - own) % period
    other_main = main_cursor(parameters, pulse, other)
    return Frame(main=main, other=main + apart - period, other_main=other_main)


# ------------------------------------------------------------------------------
# Cursors and the ISI distribution
# ------------------------------------------------------------------------------

def settling(parameters, elapsed):
    """Normalised tap settling after the deciding slicer's clock edge, 0 before it and 1 long after."""
    return np.interp(elapsed, parameters.tap_time, parameters.tap_step, left=0.0, right=1.0)


def pulse_weights(parameters, pulse, place, offset):
    """Weight of each earlier (positive index) and later bit of the pulse at the summer output, main bit at index 0."""
    ui = parameters.ui
    time = parameters.pulse_time
    instant = place.main + offset

    earliest = int(np.floor((instant - time[-1]) / ui))
    latest = int(np.ceil((instant - time[0]) / ui))
    indices = np.arange(max(earliest, -64), latest + 1)
    weights = np.interp(instant - indices * ui, time, pulse, left=0.0, right=0.0)
    return dict(zip((-indices).tolist(), weights.tolist()))


def tap_shares(parameters, codes, place, offset):
    """What the first tap adds to the summer output for each bit that the other half decided.

    The first tap follows the other half's latch, which holds each decision from its clock edge to the
    next one of that half, so every decision within reach adds its tap weight times the part of the
    settling that falls between those edges.
    """
    ui = parameters.ui
    instant = place.main + offset
    tap = parameters.tap_weights[codes.tap]
    parity = int(round((place.other - place.other_main) / ui))
    shares = {}
    for step in range(-TAP_REACH, TAP_REACH + 1):
        edge = place.other + 2 * step * ui
        held = settling(parameters, instant - edge) - settling(parameters, instant - edge - 2 * ui)
        shares[-(parity + 2 * step)] = -tap * held
    return shares


def merged(weights, shares):
    total = dict(weights)
    for bit, value in shares.items():
        total[bit] = total.get(bit, 0.0) + value
    return total


def isi_distribution(weights, resolution=RESOLUTION):
    """Levels and probabilities of the sum of weight times an independent, equiprobable +-1 bit.

    Each weight is rounded to the grid, so a level is off by at most half a grid step per weight.
    """
    steps = np.rint(np.abs(np.asarray(weights, dtype=float)) / resolution).astype(np.int64)
    steps = steps[steps > 0]
    span = int(steps.sum())
    pmf = np.zeros(2 * span + 1)
    pmf[span] = 1.0
    reach = 0
    for step in steps:
        spread = np.zeros_like(pmf)
        low, high = span - reach, span + reach + 1
        spread[low - step:high - step] += 0.5 * pmf[low:high]
        spread[low + step:high + step] += 0.5 * pmf[low:high]
        pmf = spread
        reach += step
    keep = pmf > 0
    return (np.flatnonzero(keep) - span) * resolution, pmf[keep]


class Slice:
    """The summer output of one half at one sampling offset, as main cursor plus ISI plus noise.

    Without a limit the pulse's and the tap's weights are one sum. With one, the pulse's sum passes the
    chain's static curve and the tap's share is added after it, because the tap current joins the data
    current at the summer's load. The bits that the tap carries then move both sums, so they are
    enumerated, and every other bit is in one ISI distribution; the levels are gathered on its grid.
    """

    def __init__(self, weights, noise, shares=None, limit=compression.LINEAR):
        if limit == compression.LINEAR:
            weights = merged(weights, shares or {})
            self.main = weights[0]
            self.levels, self.probabilities = isi_distribution([value for bit, value in weights.items() if bit != 0])
        else:
            self.main = float(compression.squeeze(weights[0], limit))
            self.levels, self.probabilities = compressed_isi(weights, shares or {}, limit)
        self.noise = noise

    def below(self, level):
        """Probability that a one (main cursor positive) lands below level."""
        margin = level - self.main - self.levels
        if self.noise > 0:
            return float(np.dot(self.probabilities, ndtr(margin / self.noise)))
        return float(np.dot(self.probabilities, np.where(margin > 0, 1.0, np.where(margin == 0, 0.5, 0.0))))

    def ber(self, level):
        """Bit error ratio with the slicer flipping at level, ones and zeros equally likely."""
        return 0.5 * (self.below(level) + self.below(-level))


def compressed_isi(weights, shares, limit, resolution=RESOLUTION):
    """Levels, from the compressed main cursor, and probabilities of a one's summer output
    f(sum of pulse weights) + sum of tap shares."""
    fed = [bit for bit, value in shares.items() if abs(value) >= resolution / 2]
    rest, chances = isi_distribution([value for bit, value in weights.items() if bit != 0 and bit not in fed])
    main = compression.squeeze(weights[0], limit)
    steps, probabilities = [], []
    for signs in itertools.product((-1.0, 1.0), repeat=len(fed)):
        data = weights[0] + sum(sign * weights.get(bit, 0.0) for sign, bit in zip(signs, fed))
        fed_back = sum(sign * shares[bit] for sign, bit in zip(signs, fed))
        levels = compression.squeeze(data + rest, limit) + fed_back - main
        steps.append(np.rint(levels / resolution).astype(np.int64))
        probabilities.append(chances / 2 ** len(fed))
    steps, inverse = np.unique(np.concatenate(steps), return_inverse=True)
    return steps * resolution, np.bincount(inverse, weights=np.concatenate(probabilities))


def margin_sigmas(bers, target=TARGET_BER):
    """How far each bit error ratio lies inside the target, as a difference of Gaussian quantiles."""
    return ndtri(target) - ndtri(np.clip(np.asarray(bers, dtype=float), 1e-300, 0.5))


# ------------------------------------------------------------------------------
# Eye of one half
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class HalfEye:
    half: int
    level: float          # V, the data slicer's decision level
    offsets: np.ndarray   # s, sampling offsets scanned
    margins: np.ndarray   # Gaussian quantiles inside 1e-12 at the worse sign of the trimmed offset
    bers: np.ndarray      # worse of the two thresholds
    width: float          # s, contour width at the decision level
    centre: float         # s, contour centre from the trained instant
    height: float         # V, contour height at the trained instant


def opening(eye_slice, level, target=TARGET_BER, tolerance=1e-6):
    """Span of decision levels around level whose bit error ratio stays at or below target."""
    if eye_slice.ber(level) > target:
        return 0.0

    def edge(outside):
        inside = level
        for _ in range(60):
            middle = (inside + outside) / 2
            if eye_slice.ber(middle) > target:
                outside = middle
            else:
                inside = middle
            if abs(outside - inside) < tolerance:
                break
        return (inside + outside) / 2

    reach = abs(eye_slice.main) + np.abs(eye_slice.levels).max(initial=0.0) + 10 * eye_slice.noise + 1e-3
    return edge(level + reach) - edge(level - reach)


def trimmed_offset(parameters):
    """Offset of either sign that a slicer keeps after trim: half the largest step of any slicer's trim table.

    The link parameters come from nominal block runs, so the trained codes leave only the nominal residual,
    and the decision level already holds it. With mismatch the calibration can stop anywhere within half a
    step of the split, so half the largest step at the corner is added to it in both directions.
    """
    table = np.roll(np.asarray(parameters.trim, dtype=float), 32, axis=1)
    if table.shape != (4, 64) or not np.all(np.isfinite(table)):
        raise MeasureError("the trim tables must be four rows of 64 finite values")
    steps = np.abs(np.diff(table, axis=1))
    if steps.max() <= 0:
        raise MeasureError("a trim table without a step can't trim")
    return 0.5 * float(steps.max())


def half_eye(parameters, codes, half, offset, target=TARGET_BER, step=SCAN_STEP):
    ui = parameters.ui
    place = frame(parameters, codes, half)
    level = decision_level(parameters, codes, DATA_SLICERS[half])
    pulse, limit = parameters.chain(codes.ctle)

    def at(shift):
        return Slice(pulse_weights(parameters, pulse, place, shift), parameters.noise,
                     tap_shares(parameters, codes, place, shift), limit)

    offsets = np.arange(-SCAN_SPAN * ui, SCAN_SPAN * ui + step / 2, step)
    bers = np.empty(offsets.size)
    for index, shift in enumerate(offsets):
        eye_slice = at(shift)
        bers[index] = max(eye_slice.ber(level - offset), eye_slice.ber(level + offset))
    margins = margin_sigmas(bers, target)
    width, centre = eye_width(offsets, margins)
    centred = at(0.0)
    return HalfEye(half, level, offsets, margins, bers, width, centre, opening(centred, level, target))


# ------------------------------------------------------------------------------
# Width at 1e-12 with the timing terms
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Estimate:
    corner: str
    half: str
    contour_width_ui: float
    contour_height_mv: float
    random_jitter_ui: float
    deterministic_jitter_ui: float
    skew_ui: float
    interpolator_ui: float
    centring_error_ui: float
    eye_width_ui: float
    noise_mv: float
    jitter_ps: float
    offset_mv: float
    halves: tuple

    def figures(self):
        """Printed figures, every one an estimate from the model."""
        return {"eye_width_ui": self.eye_width_ui, "contour_width_ui": self.contour_width_ui,
                "contour_height_mv": self.contour_height_mv, "rj_term_ui": self.random_jitter_ui,
                "dj_term_ui": self.deterministic_jitter_ui, "skew_term_ui": self.skew_ui,
                "pi_term_ui": self.interpolator_ui, "centring_error_ui": self.centring_error_ui}

    def describe(self):
        assumed = (f"estimate from the model at BER 1e-12, {self.corner}, {self.half} half, assuming "
                   f"{self.noise_mv:.2f} mV rms noise, {self.offset_mv:.1f} mV trimmed offset, "
                   f"{self.jitter_ps:.1f} ps rms random jitter ({RJ_SIGMAS} sigma) and {DJ_UI} UI deterministic jitter")
        rows = [("contour width at the decision level", self.contour_width_ui, "UI"),
                ("contour height at the sampling instant", self.contour_height_mv, "mVppd"),
                ("random jitter", -self.random_jitter_ui, "UI"),
                ("deterministic jitter", -self.deterministic_jitter_ui, "UI"),
                ("even/odd skew", -self.skew_ui, "UI"),
                ("interpolator step or centring error", -self.interpolator_ui, "UI"),
                ("eye width", self.eye_width_ui, "UI")]
        return [assumed] + [f"  {name:<40s} {value:9.4f} {unit}" for name, value, unit in rows]


def estimate(parameters: LinkParameters, codes: Codes, offset=None, target=TARGET_BER):
    """Statistical eye of both halves and the width left after the timing terms, for the worse half."""
    codes.check()
    parameters.check()
    if offset is None:
        offset = trimmed_offset(parameters)
    ui = parameters.ui
    jitter = max(parameters.jitter, RJ_RMS)
    half_step = 2 * ui / PI_CODES / 2

    halves = tuple(half_eye(parameters, codes, half, offset, target) for half in (0, 1))
    results = []
    for eye in halves:
        centring = abs(eye.centre)
        terms = {"rj": RJ_SIGMAS * jitter / ui, "dj": DJ_UI, "skew": max(SKEW_LIMIT, abs(parameters.skew)) / ui,
                 "pi": max(half_step, centring) / ui}
        results.append((eye.width / ui - sum(terms.values()), eye, terms, centring))
    width, eye, terms, centring = min(results, key=lambda result: result[0])

    return Estimate(corner=parameters.corner, half="even" if eye.half == 0 else "odd",
                    contour_width_ui=eye.width / ui, contour_height_mv=eye.height * 1e3,
                    random_jitter_ui=terms["rj"], deterministic_jitter_ui=terms["dj"], skew_ui=terms["skew"],
                    interpolator_ui=terms["pi"], centring_error_ui=centring / ui, eye_width_ui=width,
                    noise_mv=parameters.noise * 1e3, jitter_ps=jitter * 1e12, offset_mv=offset * 1e3,
                    halves=halves)


# ------------------------------------------------------------------------------
# Bathtub
# ------------------------------------------------------------------------------

def bathtub(result: Estimate):
    """BER against sampling offset at the worse sign of the trimmed offset, for the half that sets the width."""
    eye = next(eye for eye in result.halves if ("even", "odd")[eye.half] == result.half)
    return eye.offsets, eye.bers


def plot_bathtub(result: Estimate, ui, output, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets, bers = bathtub(result)
    eye = next(eye for eye in result.halves if ("even", "odd")[eye.half] == result.half)
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=80)
    axes.semilogy(offsets / ui, np.clip(bers, 1e-30, 1), color="tab:blue",
                  label=f"ISI, {result.noise_mv:.2f} mV rms noise, {result.offset_mv:.0f} mV offset")
    axes.axhline(TARGET_BER, color="k", lw=0.8, ls="--", label="1e-12")
    if result.eye_width_ui > 0:
        left = eye.centre / ui - result.eye_width_ui / 2
        axes.axvspan(left, left + result.eye_width_ui, color="tab:green", alpha=0.2,
                     label=f"less RJ {result.jitter_ps:.1f} ps rms, DJ, skew, PI: {result.eye_width_ui:.3f} UI")
    axes.set(xlabel="sampling offset (UI)", ylabel="BER (estimate)", ylim=(1e-30, 1), title=title)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    import argparse
    import json
    from pathlib import Path

    parser = argparse.ArgumentParser(description="Statistical eye of a corner's link parameters at 1e-12.")
    parser.add_argument("link", type=Path, help="link.npz written by the model bench")
    parser.add_argument("codes", type=Path, help="codes.json written by the model bench")
    parser.add_argument("--offset", type=float, default=None,
                        help="trimmed slicer offset, V (default: half the largest trim step)")
    parser.add_argument("--plot", type=Path, help="bathtub figure to write")
    parser.add_argument("--title", default=None)
    arguments = parser.parse_args()

    parameters = LinkParameters.load(arguments.link)
    chosen = json.loads(arguments.codes.read_text())
    codes = Codes(ctle=chosen["ctle"], tap=chosen["tap"], pi=chosen["pi"], trims=tuple(chosen.get("trims", (0, 0, 0, 0))),
                  threshold=chosen.get("thr", 0))
    result = estimate(parameters, codes, offset=arguments.offset)
    print("\n".join(result.describe()))
    if arguments.plot:
        title = arguments.title or f"model bathtub, {parameters.corner}"
        plot_bathtub(result, parameters.ui, arguments.plot, title)


if __name__ == "__main__":
    main()
