# ==============================================================================
# test_pda.py   peak-distortion choice of tap and sampling instant
# ==============================================================================

import numpy as np
import pytest

from model import pda
from model.measure import MeasureError

UI = 625e-12
STEP = 1e-12


def triangle(time, peak, height):
    return height * np.clip(1 - np.abs(time - peak) / UI, 0, None)


def test_pulse_response_is_half_the_step_from_the_steady_level():
    time = np.arange(0, 10e-9, STEP)
    response = -0.2 + 2 * triangle(time, 5e-9, 0.15)
    pulse = pda.pulse_response(time, response, 3e-9, UI)
    assert pulse.max() == pytest.approx(0.15, abs=1e-9)
    assert abs(pulse[time < 3e-9]).max() < 1e-12


def test_what_the_summer_shows_before_the_pads_move_is_removed():
    time = np.arange(0, 12e-9, STEP)
    pads = triangle(time, 6e-9, 0.3)
    pulse = triangle(time, 7e-9, 0.1) + triangle(time, 2.5e-9, 0.012)
    cleaned, removed = pda.from_arrival(time, pulse, pads, UI)
    assert removed == pytest.approx(0.012, abs=1e-6)
    assert abs(cleaned[time < 3.5e-9]).max() == 0
    assert cleaned[time >= 6.5e-9] == pytest.approx(pulse[time >= 6.5e-9], abs=1e-12)


def test_the_margin_before_the_pads_arrive_is_kept():
    time = np.arange(0, 12e-9, STEP)
    pads = triangle(time, 6e-9, 0.3)
    early = 0.004 * np.clip(1 - np.abs(time - 5.1e-9) / 0.2e-9, 0, None)
    cleaned, removed = pda.from_arrival(time, early, pads, UI)
    assert removed == 0
    assert cleaned.max() == pytest.approx(0.004, abs=1e-6)
    cleaned, removed = pda.from_arrival(time, early, pads, 0.2 * UI)
    assert removed == pytest.approx(0.004, abs=1e-6)


@pytest.mark.parametrize("pads", ["flat", "negative", "nan", "short"])
def test_arrival_without_a_pads_pulse_fails(pads):
    time = np.arange(0, 12e-9, STEP)
    pulse = triangle(time, 7e-9, 0.1)
    values = {"flat": np.zeros_like(time), "negative": -triangle(time, 6e-9, 0.3),
              "nan": np.full_like(time, np.nan), "short": triangle(time, 6e-9, 0.3)[:100]}[pads]
    with pytest.raises(MeasureError):
        pda.from_arrival(time, pulse, values, UI)


def test_triangle_needs_no_tap_and_is_centred_on_its_peak():
    time = np.arange(0, 12e-9, STEP)
    pulse = triangle(time, 6e-9, 0.1)
    choice = pda.choose(time, pulse, 2e-9, UI, np.arange(32) * 3e-3)
    assert choice.tap_code == 0
    assert choice.centre == pytest.approx(4e-9, abs=3e-12)
    assert choice.width / UI == pytest.approx(1.0, abs=0.02)
    assert choice.height == pytest.approx(0.1, abs=1e-3)


def test_first_post_cursor_sets_the_tap():
    time = np.arange(0, 12e-9, STEP)
    pulse = triangle(time, 6e-9, 0.1) + triangle(time, 6e-9 + UI, 0.045)
    choice = pda.choose(time, pulse, 2e-9, UI, np.arange(32) * 3e-3)
    assert choice.tap_code == 15
    assert choice.height == pytest.approx(0.1, abs=2e-3)


def test_a_tap_of_the_wrong_sign_is_never_chosen():
    time = np.arange(0, 12e-9, STEP)
    pulse = triangle(time, 6e-9, 0.1) - triangle(time, 6e-9 + UI, 0.03)
    choice = pda.choose(time, pulse, 2e-9, UI, np.arange(32) * 3e-3)
    assert choice.tap_code == 0
    assert choice.height == pytest.approx(0.07, abs=2e-3)


# ------------------------------------------------------------------------------
# Compression of the main cursor
# ------------------------------------------------------------------------------

def test_a_linear_chain_has_no_compression():
    time = np.arange(0, 12e-9, STEP)
    full = triangle(time, 6e-9, 0.2) + triangle(time, 6e-9 + UI, 0.05)
    assert pda.compression(time, full, full / 2, 6e-9) == pytest.approx(0.0, abs=1e-9)


def test_a_limiting_chain_reads_negative():
    time = np.arange(0, 12e-9, STEP)
    half = triangle(time, 6e-9, 0.1)
    assert pda.compression(time, np.clip(2 * half, None, 0.15), half, 6e-9) == pytest.approx(-0.25, abs=1e-6)
    assert pda.compression(time, 1.8 * half, half, 6e-9) == pytest.approx(-0.10, abs=1e-6)


def test_swapped_drives_read_far_from_zero():
    time = np.arange(0, 12e-9, STEP)
    half = triangle(time, 6e-9, 0.1)
    assert pda.compression(time, half, 2 * half, 6e-9) == pytest.approx(-0.75, abs=1e-6)
    assert pda.compression(time, 2 * half, half, 6e-9) == pytest.approx(0.0, abs=1e-9)


def test_a_missing_or_garbled_pulse_fails():
    time = np.arange(0, 12e-9, STEP)
    half = triangle(time, 6e-9, 0.1)
    with pytest.raises(MeasureError):
        pda.compression(time, np.zeros_like(half), half, 6e-9)
    with pytest.raises(MeasureError):
        pda.compression(time, -2 * half, -half, 6e-9)
    with pytest.raises(MeasureError):
        pda.compression(time, 2 * half, np.full_like(half, np.nan), 6e-9)
    with pytest.raises(MeasureError):
        pda.compression(time, 2 * half, half, 20e-9)
