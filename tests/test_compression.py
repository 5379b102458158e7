# ==============================================================================
# test_compression.py   static compression of the chain on a tanh chain
# ==============================================================================

import numpy as np
import pytest

from model import compression
from model.measure import MeasureError

UI = 625e-12
PEAK = 3e-9
MAIN = 0.12
POST = 0.03
LIMIT = 0.5


def triangle(time, peak, height):
    return height * np.clip(1 - np.abs(time - peak) / UI, 0, None)


def linear_pulse(time):
    return triangle(time, PEAK, MAIN) + triangle(time, PEAK + UI, POST)


def from_rest(time, limit, drive=1.0):
    """Pulse measured from rest on the chain L tanh(u / L): the lone bit swings u from 0 to 2 drive p."""
    return limit * np.tanh(2 * drive * linear_pulse(time) / limit) / 2


TIME = np.arange(0, 8e-9, 1e-12)


# ------------------------------------------------------------------------------
# Curve
# ------------------------------------------------------------------------------

def test_squeeze_is_the_tanh_and_unsqueeze_its_inverse():
    values = np.array([-0.3, -0.05, 0.0, 0.02, 0.3])
    squeezed = compression.squeeze(values, LIMIT)
    assert squeezed == pytest.approx(LIMIT * np.tanh(values / LIMIT))
    assert squeezed[0] == pytest.approx(-squeezed[-1])
    assert compression.unsqueeze(squeezed, LIMIT) == pytest.approx(values)


def test_a_linear_chain_passes_values_unchanged():
    values = np.array([-0.3, 0.0, 0.7])
    assert compression.squeeze(values, compression.LINEAR).tolist() == values.tolist()
    assert compression.unsqueeze(values, compression.LINEAR).tolist() == values.tolist()


@pytest.mark.parametrize("value", [LIMIT, -LIMIT, 1.2 * LIMIT])
def test_an_output_at_or_past_the_limit_has_no_linear_value(value):
    with pytest.raises(MeasureError):
        compression.unsqueeze([0.1, value], LIMIT)


def test_outer_gain_is_the_chord_of_the_curve():
    assert compression.outer_gain(0.25, LIMIT) == pytest.approx(np.tanh(0.5) / 0.5)
    assert compression.outer_gain(0.25, compression.LINEAR) == 1.0
    with pytest.raises(MeasureError):
        compression.outer_gain(0.0, LIMIT)


# ------------------------------------------------------------------------------
# Limit from two drives
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("limit", [0.25, 0.5, 1.0])
def test_the_limit_of_a_tanh_chain_is_recovered(limit):
    full, half = from_rest(TIME, limit), from_rest(TIME, limit, drive=0.5)
    assert compression.limit_of(TIME, full, half, PEAK) == pytest.approx(limit, rel=1e-6)


def test_a_linear_chain_has_no_limit():
    full = linear_pulse(TIME)
    assert compression.limit_of(TIME, full, full / 2, PEAK) == compression.LINEAR
    assert compression.limit_of(TIME, 1.01 * full, full / 2, PEAK) == compression.LINEAR


def test_linearised_pulse_is_the_linear_chain_s():
    full = from_rest(TIME, LIMIT)
    assert compression.linearised(full, LIMIT) == pytest.approx(linear_pulse(TIME), abs=1e-12)
    doubled = compression.linearised(full, 2 * LIMIT)
    assert np.interp(PEAK, TIME, doubled) < MAIN - 3e-3


def test_swapped_drives_fail():
    full, half = from_rest(TIME, LIMIT), from_rest(TIME, LIMIT, drive=0.5)
    with pytest.raises(MeasureError, match="swapped"):
        compression.limit_of(TIME, half, full, PEAK)


@pytest.mark.parametrize("garble", ["negated", "zero", "nan", "late"])
def test_a_missing_or_garbled_pulse_fails(garble):
    full, half = from_rest(TIME, LIMIT), from_rest(TIME, LIMIT, drive=0.5)
    instant = PEAK
    if garble == "negated":
        full, half = -full, -half
    elif garble == "zero":
        half = np.zeros_like(half)
    elif garble == "nan":
        half = np.full_like(half, np.nan)
    else:
        instant = 9e-9
    with pytest.raises(MeasureError):
        compression.limit_of(TIME, full, half, instant)
