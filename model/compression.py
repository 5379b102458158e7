# ==============================================================================
# compression.py   static compression of the front end and summer
# ==============================================================================

import numpy as np

from .measure import MeasureError
from .pda import main_cursors

LINEAR = float("inf")


# ------------------------------------------------------------------------------
# Curve of the chain
# ------------------------------------------------------------------------------

def squeeze(values, limit):
    """Summer output y = L tanh(u / L) for the output u of a linear chain of the same small-signal gain."""
    values = np.asarray(values, dtype=float)
    if limit == LINEAR:
        return values
    return limit * np.tanh(values / limit)


def unsqueeze(values, limit):
    """Output u of the linear chain that gives the summer output y, u = L artanh(y / L)."""
    values = np.asarray(values, dtype=float)
    if limit == LINEAR:
        return values
    if np.any(np.abs(values) >= limit):
        raise MeasureError(f"a summer output of {np.abs(values).max() * 1e3:.1f} mV reaches the chain's limit "
                           f"of {limit * 1e3:.1f} mV")
    return limit * np.arctanh(values / limit)


# ------------------------------------------------------------------------------
# Limit from the pulse at two drives
# ------------------------------------------------------------------------------

def limit_of(time, full, half, instant):
    """Limit L of the chain from its pulse responses at full and at half drive, both sampled at instant.

    A pulse run starts at rest, because the board's coupling capacitors hold its first level, so its lone
    bit swings the linear chain from 0 to 2 p(t) and the measured pulse is m = f(2p) / 2. At half drive
    h = f(p) / 2. With f(u) = L tanh(u / L) and t = tanh(p / L) = 2h / L,

        m = 2h / (1 + t^2),   so   t^2 = 2h / m - 1   and   L = 2h / t.

    A chain that gains (m >= 2h) is taken as linear. A tanh can't halve the ratio m / 2h, so t must stay
    below one, and a pair of drives that does not meet that is swapped or garbled.
    """
    main_full, main_half = main_cursors(time, full, half, instant)
    squared = 2 * main_half / main_full - 1
    if squared <= 0:
        return LINEAR
    if squared >= 1:
        raise MeasureError(f"the full-drive main cursor ({main_full * 1e3:.2f} mV) is at most the half-drive one "
                           f"({main_half * 1e3:.2f} mV), so the drives are swapped or a run is garbled")
    return float(2 * main_half / np.sqrt(squared))


def linearised(pulse, limit):
    """Pulse of the linear chain, p = L artanh(2m / L) / 2, from the pulse m measured from rest."""
    return unsqueeze(2 * np.asarray(pulse, dtype=float), limit) / 2


def outer_gain(level, limit):
    """Gain of the chain at a linear output level against its small-signal gain, f(u) / u."""
    if not level > 0:
        raise MeasureError(f"the outer level is {level * 1e3:.2f} mV, not positive")
    return float(squeeze(level, limit) / level)
