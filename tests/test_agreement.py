# ==============================================================================
# test_agreement.py   model summer outputs against the transistor lane
# ==============================================================================

import dataclasses

import numpy as np
import pytest

from model import agreement, prbs, stateye
from model.link import LinkParameters
from model.measure import MeasureError

UI = 625e-12
PERIOD = 2 * UI
PEAK = 3e-9
HEIGHT = 0.1


def triangle(time, peak, height):
    return height * np.clip(1 - np.abs(time - peak) / UI, 0, None)


def link(post=0.0, tap=0.0, odd_late=0.0):
    time = np.arange(-1e-9, 8e-9, 1e-12)
    pulse = triangle(time, PEAK, HEIGHT) + triangle(time, PEAK + UI, post)
    even = (PEAK + np.arange(64) * PERIOD / 64) % PERIOD
    instants = np.stack([even, (even + UI + odd_late) % PERIOD], axis=1)
    return LinkParameters(corner="test", ui=UI, pulse_time=time, pulses=np.tile(pulse, (8, 1)),
                          tap_weights=np.full(32, tap), tap_time=np.array([0.0, 1e-12]), tap_step=np.array([0.0, 1.0]),
                          instants=instants, offsets=np.zeros(4), trim=np.zeros((4, 64)), threshold=np.zeros(128),
                          noise=1e-3, jitter=2.8e-12, skew=0.0)


CODES = stateye.Codes(ctle=0, tap=1, pi=0)


# ------------------------------------------------------------------------------
# Data level and threshold range
# ------------------------------------------------------------------------------

def test_data_level_is_the_main_cursor_at_the_instant():
    assert agreement.data_level(link(), CODES) == pytest.approx(HEIGHT, rel=1e-3)


def test_data_level_takes_the_lower_half():
    assert agreement.data_level(link(odd_late=0.2 * UI), CODES) == pytest.approx(0.8 * HEIGHT, rel=1e-3)
    assert agreement.data_level(link(odd_late=-0.3 * UI), CODES) == pytest.approx(0.7 * HEIGHT, rel=1e-3)


@pytest.mark.parametrize("top, bottom, expected", [(0.15, -0.12, 0.12), (0.11, -0.14, 0.11)])
def test_threshold_range_is_the_smaller_end(top, bottom, expected):
    parameters = link()
    parameters.threshold[63], parameters.threshold[64] = top, bottom
    assert agreement.threshold_range(parameters) == pytest.approx(expected)


def test_threshold_range_that_does_not_cross_zero_fails():
    parameters = link()
    parameters.threshold[63], parameters.threshold[64] = -0.1, -0.2
    with pytest.raises(MeasureError):
        agreement.threshold_range(parameters)


# ------------------------------------------------------------------------------
# Summer outputs by superposition
# ------------------------------------------------------------------------------

def instants_of(parameters, half, count, first=6):
    return parameters.instants[0, half] + PERIOD * np.arange(first, first + count)


def test_feedback_follows_each_decision_after_its_edge():
    parameters = link()
    parameters.tap_time, parameters.tap_step = np.array([0.0, 100e-12]), np.array([0.0, 1.0])
    when = np.array([0.5e-9, 1.05e-9, 1.2e-9, 2.2e-9, 3.5e-9])
    level = agreement.feedback(parameters, [(1e-9, 1), (2e-9, -1), (3e-9, -1)], when)
    assert level.tolist() == pytest.approx([0.0, 1.0, 1.0, -1.0, -1.0])
    level = agreement.feedback(parameters, [(1e-9, -1), (2e-9, 1)], np.array([2.05e-9]))
    assert level.tolist() == pytest.approx([0.0])


def test_waves_without_isi_carry_the_bits_at_the_instants():
    parameters = link()
    sent = prbs.prbs(7, 60, 0x5A)
    edges = {"e": instants_of(parameters, 0, 20, first=0), "o": instants_of(parameters, 1, 20, first=0)}
    time, waves, decisions = agreement.summer_waves(parameters, CODES, sent, edges, 40e-9)
    late = edges["e"][edges["e"] >= PEAK]
    launched = np.rint((late - PEAK) / UI).astype(int)
    values = np.interp(late, time, waves["e"])
    assert np.allclose(values, HEIGHT * (2 * sent[launched] - 1), atol=1e-6)
    assert [decision for edge, decision in decisions["e"] if edge >= PEAK] == (2 * sent[launched] - 1).tolist()


def test_the_tap_removes_the_post_cursor_and_a_wrong_sign_doubles_it():
    sent = prbs.prbs(7, 60, 0x5A)
    offsets = np.arange(-0.6 * UI, 0.6 * UI, 5e-12)
    results = {}
    for tap in (0.03, -0.03, 0.0):
        parameters = link(post=0.03, tap=tap)
        edges = {half: instants_of(parameters, index, 20, first=0) for index, half in enumerate("eo")}
        time, waves, _ = agreement.summer_waves(parameters, CODES, sent, edges, 40e-9)
        instants = edges["e"][3:]
        bits = sent[np.rint((instants - PEAK) / UI).astype(int)]
        results[tap] = agreement.eye_figures(time, waves["e"], instants, bits, offsets)[0]
    assert results[0.03] == pytest.approx(2 * HEIGHT, abs=1e-4)
    assert results[0.0] == pytest.approx(2 * (HEIGHT - 0.03), abs=1e-4)
    assert results[-0.03] == pytest.approx(2 * (HEIGHT - 0.06), abs=1e-4)


LIMIT = 0.2


def tanh_chain(parameters, limit=LIMIT):
    """The same link on a chain L tanh(u / L), its pulses measured from rest, 2 m = f(2 p)."""
    return dataclasses.replace(parameters, pulses=limit * np.tanh(2 * parameters.pulses / limit) / 2,
                               compression_limit=limit, compression_code=0)


def test_waves_of_a_tanh_chain_are_the_linear_waves_through_the_curve():
    parameters = link(post=0.03)
    sent = prbs.prbs(7, 60, 0x5A)
    edges = {half: instants_of(parameters, index, 20, first=0) for index, half in enumerate("eo")}
    time, linear, _ = agreement.summer_waves(parameters, CODES, sent, edges, 40e-9)
    time, waves, _ = agreement.summer_waves(tanh_chain(parameters), CODES, sent, edges, 40e-9)
    for half in "eo":
        assert waves[half] == pytest.approx(LIMIT * np.tanh(linear[half] / LIMIT), abs=1e-9)
    assert np.abs(waves["e"] - linear["e"]).max() > 5e-3


def test_the_tap_of_a_tanh_chain_adds_after_the_curve():
    parameters = tanh_chain(link(post=0.03, tap=0.03))
    sent = prbs.prbs(7, 60, 0x5A)
    edges = {half: instants_of(parameters, index, 20, first=0) for index, half in enumerate("eo")}
    time, waves, _ = agreement.summer_waves(parameters, CODES, sent, edges, 40e-9)
    instants = edges["e"][3:]
    bits = sent[np.rint((instants - PEAK) / UI).astype(int)]
    height = agreement.eye_figures(time, waves["e"], instants, bits, np.arange(-0.6 * UI, 0.6 * UI, 5e-12))[0]
    inner = min(LIMIT * np.tanh((HEIGHT + 0.03) / LIMIT) - 0.03, LIMIT * np.tanh((HEIGHT - 0.03) / LIMIT) + 0.03)
    assert height == pytest.approx(2 * inner, abs=1e-4)


def test_outer_level_is_the_linear_chain_s_sum_of_cursors():
    parameters = link(post=0.03)
    assert agreement.outer_level(parameters, CODES) == pytest.approx(HEIGHT + 0.03, rel=1e-3)
    assert agreement.outer_level(tanh_chain(parameters), CODES) == pytest.approx(HEIGHT + 0.03, rel=1e-3)


def test_sent_bits_that_are_not_bits_fail():
    parameters = link()
    edges = {"e": instants_of(parameters, 0, 4), "o": instants_of(parameters, 1, 4)}
    with pytest.raises(MeasureError):
        agreement.summer_waves(parameters, CODES, np.array([0, 1, 2, 1]), edges, 20e-9)


def test_earlier_edges_reach_back_to_time_zero():
    edges = agreement.earlier_edges([4.3e-9, 5.55e-9, 6.8e-9], PERIOD)
    assert edges[0] == pytest.approx(0.55e-9)
    assert np.allclose(np.diff(edges), PERIOD)
    with pytest.raises(MeasureError):
        agreement.earlier_edges([4.3e-9], PERIOD)


# ------------------------------------------------------------------------------
# Errors and compression
# ------------------------------------------------------------------------------

def test_error_pct_is_relative_to_the_transistors():
    assert agreement.error_pct(0.12, 0.1) == pytest.approx(20)
    assert agreement.error_pct(0.08, 0.1) == pytest.approx(20)
    assert agreement.error_pct(0.2, 0.1) == pytest.approx(100)
    assert agreement.error_pct(0.1, 0.2) == pytest.approx(50)


@pytest.mark.parametrize("model, transistor", [(0.1, 0.0), (0.1, -0.02), (float("nan"), 0.1), (0.1, float("nan"))])
def test_error_pct_without_a_transistor_eye_fails(model, transistor):
    with pytest.raises(MeasureError):
        agreement.error_pct(model, transistor)


def test_compression_fit_recovers_gain_and_limit():
    values = np.linspace(-0.4, 0.4, 81)
    squeezed = agreement.compress(values, 1.3, 0.25)
    gain, limit = agreement.fit_compression(values, squeezed)
    assert gain == pytest.approx(1.3, rel=1e-3)
    assert limit == pytest.approx(0.25, rel=1e-3)
    with pytest.raises(MeasureError):
        agreement.fit_compression(values[:2], squeezed[:2])


def test_compare_splits_off_compression():
    parameters = link(post=0.03, tap=0.03)
    sent = prbs.prbs(7, 80, 0x5A)
    stop = 50e-9
    edges = {half: instants_of(parameters, index, 36, first=0) for index, half in enumerate("eo")}
    time, waves, _ = agreement.summer_waves(parameters, CODES, sent, edges, stop)
    lane = {"time": time, **{half: agreement.compress(waves[half], 1.0, 0.12) for half in "eo"}}
    offsets = np.arange(-0.75 * UI, 0.75 * UI + 1e-13, 5e-12)
    eyes = {}
    for index, half in enumerate("eo"):
        instants = edges[half][4:34]
        bits = sent[np.rint((instants - PEAK) / UI).astype(int)]
        eyes[half] = {"instants": instants, "bits": bits, "offsets": offsets}
    result = agreement.compare(parameters, CODES, sent, eyes, lane, stop)
    lane_height = 2 * 0.12 * np.tanh(HEIGHT / 0.12)
    assert result.halves["e"]["lane_height"] == pytest.approx(lane_height, rel=1e-3)
    assert result.height_error_pct == pytest.approx(100 * (2 * HEIGHT - lane_height) / lane_height, rel=1e-2)
    assert result.compressed_height_error_pct < 0.5
    assert result.model_errors == 0
    figures = result.figures()
    assert figures["height_error_pct"] == result.height_error_pct
    assert figures["model_height_mv"] == pytest.approx(2e3 * HEIGHT, abs=1.0)
