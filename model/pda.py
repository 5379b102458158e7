# ==============================================================================
# pda.py   peak-distortion eye and the first choice of codes
# ==============================================================================

import dataclasses

import numpy as np

from .measure import MeasureError, eye_width, sample


@dataclasses.dataclass
class Choice:
    tap_code: int
    centre: float       # from the pulse's launch, s
    width: float        # s
    height: float       # single-sided, V


def pulse_response(time, response, launch, ui):
    """Response to one +1 bit in a run of -1 bits, as half the step from the steady level before launch."""
    before = response[(time > launch - 2 * ui) & (time < launch)]
    if not before.size:
        raise MeasureError("no steady level before the pulse")
    return (response - before.mean()) / 2


def from_arrival(time, pulse, pads, margin, share=0.01):
    """The summer's pulse from margin before the pads' pulse arrives, zero before, and the largest
    value removed.

    The summer can't answer before its input moves, so what it shows earlier belongs to the start of
    the run: at ff the core's latches resolve from their operating point after the launch and kick
    the summer. The pads' pulse arrives where it first reaches share of its peak.
    """
    time, pulse, pads = (np.asarray(values, dtype=float) for values in (time, pulse, pads))
    if pads.shape != time.shape or pulse.shape != time.shape:
        raise MeasureError("the pulse, the pads' pulse and the time differ in length")
    peak = pads.max(initial=0.0)
    if not np.isfinite(peak) or peak <= 0:
        raise MeasureError("the pads' pulse has no positive peak")
    early = time < time[int(np.argmax(pads >= share * peak))] - margin
    return np.where(early, 0.0, pulse), float(np.abs(pulse[early]).max(initial=0.0))


def cursors(time, pulse, instant, ui, count):
    """p(instant + k ui) for k from -2 to count - 3; zero past the record's end."""
    points = instant + ui * np.arange(-2, count - 2)
    return np.interp(points, time, pulse, left=0.0, right=0.0)


def worst_opening(values, tap_weight):
    """Single-sided worst-case opening with the main cursor at index 2 and the first post-cursor at 3."""
    main, first = values[2], values[3]
    rest = np.abs(np.delete(values, [2, 3])).sum()
    return main - abs(first - tap_weight) - rest


def choose(time, pulse, launch, ui, tap_weights, count=24, step=2e-12):
    """The tap code and the sampling instant at the centre of the worst-case eye."""
    peak = time[int(np.argmax(pulse))]
    offsets = np.arange(-ui, ui + step / 2, step)
    weights = np.asarray(tap_weights, dtype=float)

    best = max(range(offsets.size), key=lambda index: max(
        worst_opening(cursors(time, pulse, peak + offsets[index], ui, count), weight) for weight in weights))
    values = cursors(time, pulse, peak + offsets[best], ui, count)
    tap_code = int(np.argmin(np.abs(weights - values[3])))

    openings = np.array([worst_opening(cursors(time, pulse, peak + offset, ui, count), weights[tap_code])
                         for offset in offsets])
    width, centre = eye_width(offsets - offsets[best], openings)
    centre += offsets[best]
    height = worst_opening(cursors(time, pulse, peak + centre, ui, count), weights[tap_code])
    return Choice(tap_code, peak + centre - launch, width, float(height))


def main_cursors(time, full, half, instant):
    """Main cursors of the pulse responses at full and at half drive, both sampled at instant."""
    main_full, main_half = sample(time, full, [instant])[0], sample(time, half, [instant])[0]
    if not (np.isfinite(main_full) and np.isfinite(main_half)):
        raise MeasureError("a main cursor is not a number")
    if main_full <= 0 or main_half <= 0:
        raise MeasureError("a main cursor is not positive, so the drives are swapped or the pulse is missing")
    return float(main_full), float(main_half)


def compression(time, full, half, instant):
    """Main cursor at full drive against twice that at half drive, as a signed fraction.

    Both pulse responses are sampled at the full-drive instant. A chain that limits gives a negative
    figure, and a linear one zero.
    """
    main_full, main_half = main_cursors(time, full, half, instant)
    return (main_full - 2 * main_half) / (2 * main_half)
