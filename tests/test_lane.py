# ==============================================================================
# test_lane.py   known answers for the lane bench's own measurements
# ==============================================================================

import sys

import numpy as np
import pytest

from conftest import ROOT
from model import prbs
from model.measure import MeasureError

sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402

VDD = 1.8
STEP = 5e-12


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def sequence():
    return prbs.prbs(7, 400, lane.PRBS_SEED)


# ------------------------------------------------------------------------------
# Deserialiser words
# ------------------------------------------------------------------------------

def word_waves(bits_by_port, edges, stop, middle=None):
    """clk_div rising at the edges; each output holds its word bit for the word after the edge."""
    time = np.arange(0, stop, STEP)
    waves = {"clk_div": np.where(((time - edges[0]) % lane.WORD) < lane.WORD / 2, VDD, 0.0)}
    waves["clk_div"][time < edges[0]] = 0.0
    for port, bits in bits_by_port.items():
        value = np.zeros_like(time)
        for index, edge in enumerate(edges):
            value[(time >= edge - lane.WORD / 2) & (time < edge + lane.WORD / 2)] = bits[index] * VDD
        waves[port] = value
    if middle:
        port, index = middle
        waves[port][np.abs(time - edges[index]) < lane.WORD / 4] = VDD / 2
    return time, waves


def test_words_are_read_earliest_first_at_clk_div():
    edges = lane.SETTLE + 1e-9 + lane.WORD * np.arange(lane.WORDS)
    rng = np.random.default_rng(7)
    words = {f"{name}{bit}": rng.integers(0, 2, lane.WORDS) for name in ("d_e", "d_o", "e_e", "e_o") for bit in range(4)}
    time, waves = word_waves(words, edges, edges[-1] + lane.WORD)
    found, streams = lane.received_streams(time, waves, VDD / 2)
    assert np.allclose(found, edges, atol=STEP)
    assert streams["d_e"][:4].tolist() == [int(words[f"d_e{bit}"][0]) for bit in range(4)]
    assert streams["d_o"][4:8].tolist() == [int(words[f"d_o{bit}"][1]) for bit in range(4)]


def test_a_middle_level_is_garbled():
    edges = lane.SETTLE + 1e-9 + lane.WORD * np.arange(lane.WORDS)
    words = {f"{name}{bit}": np.ones(lane.WORDS, dtype=int) for name in ("d_e", "d_o", "e_e", "e_o") for bit in range(4)}
    time, waves = word_waves(words, edges, edges[-1] + lane.WORD, middle=("d_e2", 3))
    _, streams = lane.received_streams(time, waves, VDD / 2)
    assert streams["d_e"][3 * 4 + 2] == -1
    assert np.count_nonzero(streams["d_e"] == -1) == 1


def test_too_few_words_fail():
    edges = lane.SETTLE + 1e-9 + lane.WORD * np.arange(lane.WORDS - 3)
    words = {f"{name}{bit}": np.zeros(lane.WORDS, dtype=int) for name in ("d_e", "d_o", "e_e", "e_o") for bit in range(4)}
    time, waves = word_waves(words, edges, edges[-1] + lane.WORD)
    with pytest.raises(MeasureError, match="rising edges"):
        lane.received_streams(time, waves, VDD / 2)


# ------------------------------------------------------------------------------
# Comparison with the sent bits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("even_errors, odd_errors", [(2, 0), (0, 3)])
def test_errors_of_each_half_in_both_orders(even_errors, odd_errors):
    sent = sequence()
    even, odd = sent[40:40 + 128:2].copy(), sent[41:41 + 128:2].copy()
    even[[5, 17][:even_errors]] ^= 1
    odd[[3, 9, 30][:odd_errors]] ^= 1
    found = lane.compare({"d_e": even, "d_o": odd}, sent)
    assert (found["d_e"][0] % 127, found["d_e"][1]) == (40, even_errors)
    assert (found["d_o"][0] % 127, found["d_o"][1]) == (41, odd_errors)


def test_odd_bits_across_the_prbs_period_are_one_stream():
    sent = sequence()
    found = lane.compare({"d_e": sent[126:126 + 128:2], "d_o": sent[127:127 + 128:2]}, sent)
    assert (found["d_o"][0] - found["d_e"][0]) % 127 == 1


@pytest.mark.parametrize("even_start, odd_start", [(41, 40), (40, 43), (40, 42)])
def test_halves_not_one_bit_apart_are_not_one_stream(even_start, odd_start):
    sent = sequence()
    with pytest.raises(MeasureError, match="not one stream"):
        lane.compare({"d_e": sent[even_start:even_start + 128:2], "d_o": sent[odd_start:odd_start + 128:2]}, sent)


def test_garbled_bits_count_as_errors():
    sent = sequence()
    even, odd = sent[40:168:2].copy(), sent[41:169:2].copy()
    even[[2, 3]] = -1
    assert lane.compare({"d_e": even, "d_o": odd}, sent)["d_e"][1] == 2


def test_a_word_is_one_clk_div_cycle_and_the_run_compares_127_bits():
    assert lane.WORD == pytest.approx(4 * lane.PERIOD)
    assert 8 * lane.WORDS >= 127


# ------------------------------------------------------------------------------
# Eye and energy
# ------------------------------------------------------------------------------

def test_eye_of_a_known_waveform():
    sent = sequence()[:160]
    centre = 3.1e-9
    time = np.arange(0, 105e-9, 1e-12)
    level = np.interp(time - centre, (np.arange(sent.size)) * lane.UI, 2.0 * sent - 1, left=-1, right=-1)
    value = 0.15 * level
    instants = centre + 2 * lane.UI * np.arange(20, 75) + 3e-12

    found = lane.eye(time, value, instants, sent, centre)
    assert found["height"] == pytest.approx(0.3, abs=0.01)
    assert found["width"] / lane.UI == pytest.approx(1.0, abs=0.03)
    assert found["middle"] == pytest.approx(-3e-12, abs=3e-12)

    inverted = lane.eye(time, -value, instants, sent, centre)
    assert inverted["height"] < 0


@pytest.mark.parametrize("milliamps", [5.0, 2.5])
def test_energy_per_bit(milliamps):
    time = np.linspace(0, 20e-9, 2001)
    current = np.full_like(time, milliamps * 1e-3)
    assert lane.energy(time, current, 2e-9, 18e-9) == pytest.approx(milliamps * 1e-3 * VDD * lane.UI, rel=1e-9)
