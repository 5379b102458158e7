# ==============================================================================
# test_pda.py   peak-distortion choice of tap and sampling instant
# ==============================================================================

import numpy as np
import pytest

from model import pda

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
