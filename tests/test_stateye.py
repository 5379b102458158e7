# ==============================================================================
# test_stateye.py   statistical eye, timing terms and bathtub
# ==============================================================================

import dataclasses

import numpy as np
import pytest
from scipy.special import ndtri

from model import stateye
from model.link import LinkParameters
from model.measure import MeasureError

UI = 625e-12
STEP = 2 * UI / 64
PEAK = 5e-9
HEIGHT = 0.1
TRIM_STEP = 24e-3      # V a code, so that a trim leaves 12 mV of either sign
SIGNED = np.where(np.arange(64) < 32, np.arange(64), np.arange(64) - 64)


def triangle(time, peak, height):
    return height * np.clip(1 - np.abs(time - peak) / UI, 0, None)


def link(pulse=None, noise=1.5e-3, tap_weight=0.0, settled=1.0, inl=None, skew_of_odd=0.0):
    """A link whose pulse peaks at PEAK, sampled there by code 0, with a tap that is `settled` one UI on."""
    time = np.arange(-2e-9, 20e-9, 1e-12)
    pulse = triangle(time, PEAK, HEIGHT) if pulse is None else pulse(time)
    codes = np.arange(64)
    even = PEAK + codes * STEP + (np.zeros(64) if inl is None else inl)
    instants = np.stack([even % (2 * UI), (even + UI + skew_of_odd) % (2 * UI)], axis=1)
    tap_time = np.array([0.0, 200e-12, UI, 900e-12])
    tap_step = np.array([0.0, 0.0, settled, 1.0])
    return LinkParameters(corner="test", ui=UI, pulse_time=time, pulses=np.tile(pulse, (8, 1)),
                          tap_weights=np.full(32, tap_weight), tap_time=tap_time, tap_step=tap_step,
                          instants=instants, offsets=np.zeros(4), trim=np.tile(TRIM_STEP * SIGNED, (4, 1)),
                          threshold=np.zeros(128), noise=noise, jitter=2.8e-12, skew=0.0)


def closed_width(noise, offset, height=HEIGHT):
    """Triangle of one UI half-width: the inner one lies at height (1 - 2|t|/UI) with probability 1/4."""
    return 1 - (offset + noise * -ndtri(4 * stateye.TARGET_BER)) / height


# ------------------------------------------------------------------------------
# ISI distribution and decision level
# ------------------------------------------------------------------------------

def test_isi_of_two_cursors_has_four_equal_levels():
    levels, probabilities = stateye.isi_distribution([0.1, -0.04])
    assert np.allclose(levels, [-0.14, -0.06, 0.06, 0.14], atol=1e-9)
    assert np.allclose(probabilities, 0.25)


def test_isi_of_no_cursor_is_a_single_level():
    levels, probabilities = stateye.isi_distribution([])
    assert levels.tolist() == [0.0] and probabilities.tolist() == [1.0]


def test_decision_level_takes_threshold_less_offset_and_trim():
    parameters = link()
    parameters.offsets[:] = [3e-3, -2e-3, 1e-3, 0.0]
    parameters.trim[0, 5] = -4e-3
    parameters.threshold[10] = 0.09
    parameters.threshold[128 - 10] = -0.09
    codes = stateye.Codes(ctle=0, tap=0, pi=0, trims=(5, 0, 0, 0), threshold=10)
    assert stateye.decision_level(parameters, codes, "de") == pytest.approx(1e-3)
    assert stateye.decision_level(parameters, codes, "do") == pytest.approx(2e-3)
    assert stateye.decision_level(parameters, codes, "ee") == pytest.approx(0.089)
    codes.threshold = -10
    assert stateye.decision_level(parameters, codes, "eo") == pytest.approx(-0.09)


# ------------------------------------------------------------------------------
# Triangular eye against its closed form
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("noise, offset", [(1.5e-3, 12e-3), (3e-3, 12e-3), (1.5e-3, 24e-3), (0.5e-3, 0.0)])
def test_triangular_eye_width_matches_its_closed_form(noise, offset):
    result = stateye.estimate(link(noise=noise), stateye.Codes(ctle=0, tap=0, pi=0), offset=offset)
    assert result.contour_width_ui == pytest.approx(closed_width(noise, offset), abs=5e-4)


def test_triangular_eye_height_matches_its_closed_form():
    result = stateye.estimate(link(noise=1.5e-3), stateye.Codes(ctle=0, tap=0, pi=0))
    expected = 2 * (HEIGHT - 1.5e-3 * -ndtri(2 * stateye.TARGET_BER))
    assert result.contour_height_mv == pytest.approx(expected * 1e3, abs=0.05)


def test_timing_terms_follow_the_budget():
    result = stateye.estimate(link(), stateye.Codes(ctle=0, tap=0, pi=0))
    assert result.random_jitter_ui == pytest.approx(14.06 * 2.8e-12 / UI)
    assert result.deterministic_jitter_ui == 0.05
    assert result.skew_ui == pytest.approx(12e-12 / UI)
    assert result.interpolator_ui == pytest.approx(STEP / 2 / UI)
    deducted = result.random_jitter_ui + 0.05 + result.skew_ui + result.interpolator_ui
    assert result.eye_width_ui == pytest.approx(result.contour_width_ui - deducted)
    assert deducted == pytest.approx(0.148, abs=1e-3)


def test_measured_skew_counts_only_above_the_limit():
    parameters = link()
    parameters.skew = -20e-12
    result = stateye.estimate(parameters, stateye.Codes(ctle=0, tap=0, pi=0))
    assert result.skew_ui == pytest.approx(20e-12 / UI)


# ------------------------------------------------------------------------------
# First tap
# ------------------------------------------------------------------------------

def with_post_cursor(time):
    return triangle(time, PEAK, HEIGHT) + triangle(time, PEAK + UI, 0.04)


def test_a_settled_tap_removes_the_first_post_cursor():
    result = stateye.estimate(link(pulse=with_post_cursor, noise=0.2e-3, tap_weight=0.04),
                              stateye.Codes(ctle=0, tap=3, pi=0))
    assert result.contour_height_mv == pytest.approx(2 * (HEIGHT - 0.2e-3 * 6.93) * 1e3, abs=0.3)


def test_a_half_settled_tap_leaves_half_the_cursor_and_half_the_old_decision():
    result = stateye.estimate(link(pulse=with_post_cursor, noise=0.2e-3, tap_weight=0.04, settled=0.5),
                              stateye.Codes(ctle=0, tap=3, pi=0))
    residual = 0.02 + 0.02
    assert result.contour_height_mv == pytest.approx(2 * (HEIGHT - residual - 0.2e-3 * 7.0) * 1e3, abs=0.5)


def test_a_tap_of_the_wrong_sign_doubles_the_post_cursor():
    result = stateye.estimate(link(pulse=with_post_cursor, noise=0.2e-3, tap_weight=-0.04),
                              stateye.Codes(ctle=0, tap=3, pi=0))
    assert result.contour_height_mv == pytest.approx(2 * (HEIGHT - 0.08 - 0.2e-3 * 7.0) * 1e3, abs=0.5)


# ------------------------------------------------------------------------------
# Compression of the chain
# ------------------------------------------------------------------------------

LIMIT = 0.2


def squeezed(value, limit=LIMIT):
    return limit * np.tanh(value / limit)


def tanh_chain(limit=LIMIT, **options):
    """The link of a chain L tanh(u / L) whose pulses were measured from rest, 2 m = f(2 p)."""
    parameters = link(pulse=lambda time: squeezed(2 * with_post_cursor(time), limit) / 2, **options)
    return dataclasses.replace(parameters, compression_limit=limit, compression_code=0)


def test_a_compressed_eye_is_the_inner_level_through_the_curve():
    result = stateye.estimate(tanh_chain(noise=0.2e-3), stateye.Codes(ctle=0, tap=0, pi=0), offset=0.0)
    inner = squeezed(HEIGHT - 0.04)
    assert result.contour_height_mv == pytest.approx(2 * (inner - 0.2e-3 * 7.0) * 1e3, abs=0.3)
    measured = stateye.estimate(dataclasses.replace(tanh_chain(noise=0.2e-3), compression_limit=float("inf"),
                                                    compression_code=-1), stateye.Codes(ctle=0, tap=0, pi=0), offset=0.0)
    assert measured.contour_height_mv < result.contour_height_mv - 30


def test_the_tap_adds_after_the_curve():
    result = stateye.estimate(tanh_chain(noise=0.2e-3, tap_weight=0.04), stateye.Codes(ctle=0, tap=3, pi=0),
                              offset=0.0)
    inner = min(squeezed(HEIGHT + 0.04) - 0.04, squeezed(HEIGHT - 0.04) + 0.04)
    assert result.contour_height_mv == pytest.approx(2 * (inner - 0.2e-3 * 7.0) * 1e3, abs=0.3)
    assert abs(result.contour_height_mv - 2e3 * squeezed(HEIGHT)) > 10


def test_a_far_limit_gives_the_linear_eye():
    codes = stateye.Codes(ctle=0, tap=3, pi=0)
    linear = stateye.estimate(link(pulse=with_post_cursor, tap_weight=0.03, settled=0.5), codes)
    far = stateye.estimate(dataclasses.replace(link(pulse=with_post_cursor, tap_weight=0.03, settled=0.5),
                                               compression_limit=1e6, compression_code=0), codes)
    assert far.contour_height_mv == pytest.approx(linear.contour_height_mv, abs=0.05)
    assert far.contour_width_ui == pytest.approx(linear.contour_width_ui, abs=2e-3)


def test_compression_of_another_ctle_code_fails():
    with pytest.raises(MeasureError):
        stateye.estimate(tanh_chain(), stateye.Codes(ctle=1, tap=0, pi=0))


@pytest.mark.parametrize("limit, code", [(float("nan"), 0), (-0.2, 0), (0.2, -1), (0.2, 8)])
def test_a_garbled_compression_fails(limit, code):
    with pytest.raises(ValueError):
        stateye.estimate(dataclasses.replace(link(), compression_limit=limit, compression_code=code),
                         stateye.Codes(ctle=0, tap=0, pi=0))


# ------------------------------------------------------------------------------
# Centring on a code table with known INL
# ------------------------------------------------------------------------------

def test_centring_error_beyond_half_a_step_is_deducted():
    inl = np.zeros(64)
    inl[10] = 1.5 * STEP - 10 * STEP      # code 10 samples 1.5 steps late
    result = stateye.estimate(link(inl=inl), stateye.Codes(ctle=0, tap=0, pi=10))
    assert result.centring_error_ui == pytest.approx(1.5 * STEP / UI, abs=2e-3)
    assert result.interpolator_ui == pytest.approx(1.5 * STEP / UI, abs=2e-3)
    assert result.contour_width_ui == pytest.approx(closed_width(1.5e-3, 12e-3), abs=5e-4)


def test_centring_error_within_half_a_step_deducts_half_a_step():
    inl = np.zeros(64)
    inl[10] = 0.3 * STEP - 10 * STEP
    result = stateye.estimate(link(inl=inl), stateye.Codes(ctle=0, tap=0, pi=10))
    assert result.centring_error_ui == pytest.approx(0.3 * STEP / UI, abs=2e-3)
    assert result.interpolator_ui == pytest.approx(0.5 * STEP / UI)


@pytest.mark.parametrize("odd_error, worse", [(1.2, "odd"), (-1.2, "odd"), (0.0, "even")])
def test_the_worse_half_sets_the_width(odd_error, worse):
    inl = np.zeros(64)
    inl[0] = 0.6 * STEP
    parameters = link(inl=inl, skew_of_odd=(odd_error - 0.6) * STEP)
    result = stateye.estimate(parameters, stateye.Codes(ctle=0, tap=0, pi=0))
    assert result.half == worse
    assert result.centring_error_ui == pytest.approx(max(0.6, abs(odd_error)) * STEP / UI, abs=2e-3)


# ------------------------------------------------------------------------------
# Bathtub
# ------------------------------------------------------------------------------

def test_bathtub_crosses_1e12_at_the_contour_edges():
    result = stateye.estimate(link(), stateye.Codes(ctle=0, tap=0, pi=0))
    offsets, bers = stateye.bathtub(result)
    half_width = closed_width(1.5e-3, 12e-3) * UI / 2
    assert bers[np.argmin(np.abs(offsets))] < 1e-30
    assert bers[np.argmin(np.abs(offsets - (half_width + 6e-12)))] > stateye.TARGET_BER
    assert bers[np.argmin(np.abs(offsets - (half_width - 6e-12)))] < stateye.TARGET_BER
    assert bers[np.argmin(np.abs(offsets + (half_width + 6e-12)))] > stateye.TARGET_BER


def test_bathtub_plot_is_written(tmp_path):
    result = stateye.estimate(link(), stateye.Codes(ctle=0, tap=0, pi=0))
    stateye.plot_bathtub(result, UI, tmp_path / "bathtub.png", "test link")
    assert (tmp_path / "bathtub.png").stat().st_size > 1000


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("codes", [stateye.Codes(ctle=8, tap=0, pi=0), stateye.Codes(ctle=0, tap=32, pi=0),
                                   stateye.Codes(ctle=0, tap=0, pi=64), stateye.Codes(ctle=0, tap=0, pi=0, trims=(0, 0, 40, 0)),
                                   stateye.Codes(ctle=0, tap=0, pi=0, threshold=64)])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(ValueError):
        stateye.estimate(link(), codes)


def test_parameters_with_nan_fail():
    parameters = link()
    parameters.pulses[2, 100] = np.nan
    with pytest.raises(ValueError):
        stateye.estimate(parameters, stateye.Codes(ctle=0, tap=0, pi=0))


def test_a_closed_eye_has_no_width():
    result = stateye.estimate(link(noise=20e-3), stateye.Codes(ctle=0, tap=0, pi=0))
    assert result.contour_width_ui == 0
    assert result.eye_width_ui < 0


def test_a_pulse_record_that_misses_the_instant_fails():
    parameters = link()
    parameters = dataclasses.replace(parameters, pulse_time=np.linspace(0, 0.1e-12, parameters.pulse_time.size))
    with pytest.raises(MeasureError):
        stateye.estimate(parameters, stateye.Codes(ctle=0, tap=0, pi=0))


# ------------------------------------------------------------------------------
# Trimmed offset from the trim tables
# ------------------------------------------------------------------------------

def uneven_trim(below, above):
    """Trim tables in V by port: below a code for negative codes, above a code for the rest."""
    return np.tile(np.where(SIGNED < 0, below * SIGNED, above * SIGNED), (4, 1))


@pytest.mark.parametrize("below, above", [(3.3e-3, 2.0e-3), (2.0e-3, 3.3e-3)])
def test_trimmed_offset_is_half_the_largest_step(below, above):
    parameters = link()
    parameters.trim = uneven_trim(below, above)
    assert stateye.trimmed_offset(parameters) == pytest.approx(1.65e-3, rel=1e-9)


@pytest.mark.parametrize("slicer", [0, 3])
def test_trimmed_offset_takes_the_slicer_with_the_largest_step(slicer):
    parameters = link()
    parameters.trim = uneven_trim(2.0e-3, 2.0e-3)
    parameters.trim[slicer] = np.where(SIGNED < 0, 2.0e-3 * SIGNED, 2.0e-3 * SIGNED + 3e-3 * (SIGNED >= 7))
    assert stateye.trimmed_offset(parameters) == pytest.approx(2.5e-3, rel=1e-9)


def test_trimmed_offset_counts_the_step_across_code_zero():
    parameters = link()
    parameters.trim = uneven_trim(2.0e-3, 2.0e-3)
    parameters.trim[1] += np.where(SIGNED < 0, -4e-3, 0.0)
    assert stateye.trimmed_offset(parameters) == pytest.approx(3e-3, rel=1e-9)


def test_estimate_takes_the_trimmed_offset_by_default():
    parameters = link(noise=1.5e-3)
    parameters.trim = uneven_trim(3.3e-3, 2.0e-3)
    result = stateye.estimate(parameters, stateye.Codes(ctle=0, tap=0, pi=0))
    assert result.offset_mv == pytest.approx(1.65)
    assert result.contour_width_ui == pytest.approx(closed_width(1.5e-3, 1.65e-3), abs=5e-4)


@pytest.mark.parametrize("broken", ["flat", "nan", "short"])
def test_trimmed_offset_refuses_a_broken_table(broken):
    parameters = link()
    if broken == "flat":
        parameters.trim = np.zeros((4, 64))
    elif broken == "nan":
        parameters.trim[2, 40] = np.nan
    else:
        parameters.trim = parameters.trim[:, :32]
    with pytest.raises(MeasureError):
        stateye.trimmed_offset(parameters)
