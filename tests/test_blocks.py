# ==============================================================================
# test_blocks.py   measurements of the model's block runs
# ==============================================================================

import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from model.measure import MeasureError

sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

VDD = 1.8
UI = blocks.UI


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


# ------------------------------------------------------------------------------
# Tap settling
# ------------------------------------------------------------------------------

def exponential_steps(edges, delay, tau, change, stop=8e-9, step=1e-12):
    time = np.arange(0, stop, step)
    value = np.full(time.size, 0.2)
    for number, edge in enumerate(edges):
        sign = -1 if number % 2 == 0 else 1
        started = np.clip(time - edge - delay, 0, None)
        value += sign * change * (1 - np.exp(-started / tau)) * (time > edge + delay)
    return time, value


def test_settling_is_normalised_from_the_edge_for_both_directions():
    edges = [1e-9, 3.5e-9]
    time, value = exponential_steps(edges, 100e-12, 50e-12, 0.07)
    elapsed, shape = blocks.settling_shape(time, value, edges)
    assert shape[0] == pytest.approx(0, abs=1e-9)
    assert shape[-1] == pytest.approx(1, abs=1e-9)
    expected = 1 - np.exp(-(250e-12 - 100e-12) / 50e-12)
    assert np.interp(250e-12, elapsed, shape) == pytest.approx(expected, abs=0.01)
    assert np.interp(90e-12, elapsed, shape) == pytest.approx(0, abs=1e-6)


def test_a_slower_tap_reads_slower():
    edges = [1e-9]
    fast = blocks.settling_shape(*exponential_steps(edges, 100e-12, 50e-12, 0.07), edges)
    slow = blocks.settling_shape(*exponential_steps(edges, 100e-12, 100e-12, 0.07), edges)
    assert np.interp(200e-12, *fast) > np.interp(200e-12, *slow) + 0.2


def test_a_tap_that_does_not_move_fails():
    edges = [1e-9]
    time, value = exponential_steps(edges, 100e-12, 50e-12, 0.001)
    with pytest.raises(MeasureError):
        blocks.settling_shape(time, value, edges)
    with pytest.raises(MeasureError):
        blocks.settling_shape(time, value, [])
    with pytest.raises(MeasureError):
        blocks.settling_shape(time, value, [7.5e-9])


def test_tap_code_for_settling_keeps_a_clear_trained_code():
    weights = np.arange(32) * 4e-3
    assert blocks.tap_code_for_settling(weights, 7) == 7
    assert blocks.tap_code_for_settling(weights, 1) == 3
    with pytest.raises(MeasureError):
        blocks.tap_code_for_settling(np.zeros(32), 0)


# ------------------------------------------------------------------------------
# Slicer flip points and code tables
# ------------------------------------------------------------------------------

def ramp_record(threshold, upward, delay=150e-12, period=blocks.SEARCH_CLOCK, step=2e-12):
    """Clock rising every period from period; input ramps 1 mV a period from the ramp's start; the output
    follows the decision at each clock edge after a delay."""
    start = blocks.SEARCH_START
    time = np.arange(0, start + 50 * period, step)
    slope = (1e-3 if upward else -1e-3) / period
    differential = np.where(time < start, 0.0, (time - start) * slope) + (-0.02 if upward else 0.02)
    clock = np.where(((time - period) % period) < period / 2, VDD, 0.0) * (time >= period)
    output = np.zeros_like(time) if upward else np.full(time.size, VDD)
    edges = period * np.arange(1, int(time[-1] / period) + 1)
    for edge in edges:
        sampled = np.interp(edge, time, differential)
        if (sampled > threshold) == upward:
            output[time >= edge + delay] = VDD if upward else 0.0
            break
    return time, clock, output, differential


@pytest.mark.parametrize("threshold", [-0.0052, 0.0031])
def test_flip_point_of_an_upward_ramp(threshold):
    time, clock, output, differential = ramp_record(threshold, True)
    found = blocks.flip_point(time, clock, output, differential, True, VDD / 2)
    assert threshold < found <= threshold + 1e-3 + 1e-6


def test_flip_point_of_a_downward_ramp():
    time, clock, output, differential = ramp_record(0.0042, False)
    found = blocks.flip_point(time, clock, output, differential, False, VDD / 2)
    assert 0.0042 - 1e-3 - 1e-6 <= found < 0.0042


def test_flip_point_fails_when_the_slicer_never_turns():
    time, clock, output, differential = ramp_record(1.0, True)
    with pytest.raises(blocks.NoFlip) as missed:
        blocks.flip_point(time, clock, output, differential, True, VDD / 2)
    assert missed.value.side == 1


@pytest.mark.parametrize("upward", [True, False])
def test_flip_point_tells_a_flip_before_the_ramp(upward):
    time, clock, output, differential = ramp_record(-0.5 if upward else 0.5, upward)
    output[:] = VDD if upward else 0.0
    with pytest.raises(blocks.NoFlip) as missed:
        blocks.flip_point(time, clock, output, differential, upward, VDD / 2)
    assert missed.value.side == -1


def test_slicer_deck_runs_long_enough_to_read_the_last_decision_on_the_ramp(tmp_path):
    files = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    deck = blocks.slicer_deck(files, 1.3, [(0, 0, True), (0, 0, False)], [0.8, 0.8], [0.0, 0.0])
    stop = float(re.search(r"(?m)^tran 10p (\S+) ", deck)[1])
    ramp_end = blocks.SEARCH_START + blocks.SEARCH_CYCLES * blocks.SEARCH_CLOCK
    assert stop > ramp_end + 0.9 * blocks.SEARCH_CLOCK + 50e-12
    ramp = re.search(r"(?m)^vsrcp0 \S+ 0 pwl\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)", deck)
    assert float(ramp[2]) == pytest.approx(blocks.SEARCH_START)
    assert float(ramp[4]) == pytest.approx(ramp_end)
    assert float(ramp[1]) == pytest.approx(1.3 - 0.4) and float(ramp[5]) == pytest.approx(1.3 + 0.4)


def curved(gate):
    return 0.1 * (gate - 0.6) + 0.05 * (gate - 0.6) ** 2 - 0.2 * (gate - 0.6) ** 3


def test_code_table_carries_a_smooth_transfer_between_five_searched_codes():
    gates = 0.2 + 0.8 * (np.arange(128) / 127) ** 1.2
    searched = [0, 32, 64, 96, 127]
    table = blocks.code_table_of(searched, [curved(gates[code]) for code in searched], gates, 7)
    assert np.allclose(table, curved(gates), atol=1e-9)


def test_code_table_of_three_codes_is_exact_for_a_parabola():
    gates = np.linspace(0.2, 1.0, 64)
    parabola = 0.08 * (gates - 0.5) + 0.03 * (gates - 0.5) ** 2
    table = blocks.code_table_of([0, 20, 63], parabola[[0, 20, 63]], gates, 6)
    assert np.allclose(table, parabola, atol=1e-9)
    assert not np.allclose(2 * table, parabola, atol=1e-3)


def test_code_table_maps_negative_codes_to_their_port():
    gates = np.concatenate([np.linspace(0.6, 1.0, 32), np.linspace(0.2, 0.6, 32, endpoint=False)])
    table = blocks.code_table_of([-32, 0, 31], [-0.03, 0.0, 0.03], gates, 6)
    assert table[32] == pytest.approx(-0.03)
    assert table[31] == pytest.approx(0.03)


def test_code_table_fails_on_a_ladder_outside_the_searched_codes_or_a_dead_ladder():
    gates = np.linspace(0.2, 1.0, 64)
    with pytest.raises(MeasureError):
        blocks.code_table_of([8, 32, 50], [-0.04, 0.0, 0.05], gates, 6)
    with pytest.raises(MeasureError):
        blocks.code_table_of([0, 32, 63], [0.01, 0.01, 0.01], gates, 6)


# ------------------------------------------------------------------------------
# Clock table edges
# ------------------------------------------------------------------------------

def settling_edges(final, start_error, ratio=0.56, count=12):
    """Rising edges a period apart from 0.7 ns, each off its settled place by a shrinking error."""
    number = np.arange(count)
    return 0.7e-9 + number * blocks.PERIOD + final + start_error * ratio ** number


def test_settled_edge_is_the_last_edge_within_the_period():
    rising = settling_edges(40e-12, 60e-12, count=16)
    assert blocks.settled_edge(rising, "clk_e") == pytest.approx(0.7e-9 + 40e-12, abs=0.02e-12)
    assert blocks.settled_edge(rising + blocks.PERIOD / 2, "clk_e") == pytest.approx(0.7e-9 + 40e-12 - blocks.UI,
                                                                                 abs=0.02e-12)


def test_an_edge_still_moving_has_not_settled():
    with pytest.raises(MeasureError):
        blocks.settled_edge(settling_edges(40e-12, 60e-12, ratio=0.8), "clk_e")
    with pytest.raises(MeasureError):
        blocks.settled_edge(settling_edges(40e-12, 60e-12)[:2], "clk_e")
    garbled = settling_edges(40e-12, 60e-12, count=16)
    garbled[-1] = np.nan
    with pytest.raises(MeasureError):
        blocks.settled_edge(garbled, "clk_e")


CYCLE_PATTERN = np.array([0.16e-12, -0.15e-12, 0.07e-12, -0.08e-12])    # mean zero, as at tt


def test_same_edge_delay_reads_the_load_before_either_run_settles():
    bare = settling_edges(0.0, 60e-12, ratio=0.56, count=12)
    loaded = settling_edges(14.2e-12, 60.2e-12, ratio=0.56, count=10)
    assert blocks.same_edge_delay(bare, loaded) == pytest.approx(14.2e-12, abs=0.02e-12)
    assert blocks.same_edge_delay(loaded, bare[:10]) == pytest.approx(-14.2e-12, abs=0.02e-12)


def test_same_edge_delay_is_the_mean_over_a_divider_cycle():
    bare = settling_edges(0.0, 60e-12, count=12)
    loaded = bare[:10] + 14.2e-12 + np.tile(CYCLE_PATTERN, 3)[:10]
    assert blocks.same_edge_delay(bare, loaded) == pytest.approx(14.2e-12, abs=0.005e-12)
    assert blocks.same_edge_delay(bare, bare[:10] + 28.4e-12) == pytest.approx(28.4e-12, abs=0.005e-12)


def test_same_edge_delay_fails_when_it_moves_or_the_edges_do_not_pair():
    bare = settling_edges(0.0, 60e-12, count=12)
    with pytest.raises(MeasureError):
        blocks.same_edge_delay(bare, settling_edges(14.2e-12, 90e-12, ratio=0.8, count=10))
    with pytest.raises(MeasureError):
        blocks.same_edge_delay(bare[:5], settling_edges(14.2e-12, 60e-12, count=8))
    with pytest.raises(MeasureError):
        blocks.same_edge_delay(bare, bare[1:11] + 14.2e-12)
    with pytest.raises(MeasureError):
        blocks.same_edge_delay(bare, bare[:5] + 14.2e-12)
    garbled = settling_edges(14.2e-12, 60e-12, count=10)
    garbled[-1] = np.nan
    with pytest.raises(MeasureError):
        blocks.same_edge_delay(bare, garbled)


def test_settled_since_is_the_end_of_the_first_settled_period():
    # the period from edge 6 to 7 is the first within 1 ps: 60 ps x 0.56^6 x 0.44 = 0.82 ps
    rising = settling_edges(40e-12, 60e-12, count=16)
    assert blocks.settled_since(rising, "clk_e") == pytest.approx(0.7e-9 + 7 * blocks.PERIOD + 40e-12 + 60e-12 * 0.56 ** 7,
                                                                  abs=0.01e-12)
    assert blocks.settled_since(rising, "clk_e", tolerance=2e-12) == pytest.approx(rising[6], abs=0.01e-12)
    assert blocks.settled_since(settling_edges(40e-12, 120e-12, count=16), "clk_e") > rising[7] + blocks.PERIOD / 2


def test_settled_since_starts_after_a_late_jump():
    rising = settling_edges(40e-12, 60e-12, count=16)
    rising[10] += 5e-12
    assert blocks.settled_since(rising, "clk_e") == pytest.approx(rising[12], abs=0.01e-12)


def test_settled_since_fails_on_a_moving_or_garbled_run():
    with pytest.raises(MeasureError):
        blocks.settled_since(settling_edges(40e-12, 60e-12, ratio=0.8), "clk_e")
    with pytest.raises(MeasureError):
        blocks.settled_since(settling_edges(40e-12, 60e-12)[:2], "clk_e")
    garbled = settling_edges(40e-12, 60e-12, count=16)
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        blocks.settled_since(garbled, "clk_e")


def test_load_settled_since_is_the_loaded_edge_after_which_the_delay_holds():
    # the delay moves 10 ps x 0.56^(n-4) x (1 - 0.56^4) over a cycle, under 0.25 ps from n = 11
    bare = settling_edges(0.0, 60e-12, count=18)
    loaded = settling_edges(14.2e-12, 70e-12, count=16)
    assert blocks.load_settled_since(bare, loaded) == pytest.approx(loaded[11], abs=0.01e-12)
    assert blocks.load_settled_since(loaded, bare[:16]) == pytest.approx(bare[11], abs=0.01e-12)


def test_load_settled_since_holds_a_delay_that_repeats_each_divider_cycle():
    bare = settling_edges(0.0, 60e-12, count=12)
    loaded = bare[:10] + 14.2e-12 + np.tile(CYCLE_PATTERN, 3)[:10]
    assert blocks.load_settled_since(bare, loaded) == pytest.approx(loaded[blocks.DIVIDER], abs=0.01e-12)
    loaded[7] += 0.5e-12
    assert blocks.load_settled_since(bare, loaded) == pytest.approx(loaded[8], abs=0.01e-12)


def test_load_settled_since_fails_when_the_delay_still_moves_or_the_edges_do_not_pair():
    bare = settling_edges(0.0, 60e-12, count=12)
    with pytest.raises(MeasureError):
        blocks.load_settled_since(bare, settling_edges(14.2e-12, 90e-12, ratio=0.8, count=10))
    with pytest.raises(MeasureError):
        blocks.load_settled_since(bare[:5], settling_edges(14.2e-12, 60e-12, count=8))
    garbled = settling_edges(14.2e-12, 60e-12, count=8)
    garbled[-1] = np.nan
    with pytest.raises(MeasureError):
        blocks.load_settled_since(bare, garbled)


# ------------------------------------------------------------------------------
# Code table and pulse grid
# ------------------------------------------------------------------------------

def test_code_steps_find_the_smallest_and_largest_step():
    nominal = blocks.PERIOD / 64
    edges = np.arange(64) * nominal
    edges[20] += 0.4 * nominal
    smallest, largest, dnl = blocks.code_steps(np.stack([edges % blocks.PERIOD, edges % blocks.PERIOD], axis=1))
    assert largest == pytest.approx(1.4 * nominal)
    assert smallest == pytest.approx(0.6 * nominal)
    assert dnl == pytest.approx(0.4)


def test_nominal_skew_keeps_its_sign():
    table = np.zeros((64, 2))
    table[:, 1] = UI + 3e-12
    table[10, 1] = UI - 5e-12
    assert blocks.nominal_skew(table) == pytest.approx(-5e-12)


def test_pulse_grid_puts_every_code_on_one_grid_from_the_launch():
    launch = 1.875e-9
    responses = []
    for code in range(8):
        time = np.sort(np.random.default_rng(code).uniform(0, 10e-9, 3000))
        time = np.concatenate([[0.0], time, [10e-9]])
        responses.append((time, (code + 1) * time, None))
    pulse_time, pulses = blocks.pulse_grid(launch, responses)
    assert pulse_time[0] == pytest.approx(-launch, abs=blocks.PULSE_STEP)
    assert pulses.shape == (8, pulse_time.size)
    index = np.argmin(np.abs(pulse_time))
    assert pulses[3, index] == pytest.approx(4 * launch, rel=1e-6)


# ------------------------------------------------------------------------------
# Compression run
# ------------------------------------------------------------------------------

LAUNCH = 3 * UI
PEAK = LAUNCH + 4e-9
LIMIT = 0.4


def linear_pulse(time):
    return 0.12 * np.clip(1 - np.abs(time - PEAK) / UI, 0, None) + 0.03 * np.clip(1 - np.abs(time - PEAK - UI) / UI, 0, None)


class HalfDrive:
    """ngspice stand-in that writes the summer of a tanh chain at the drive of the deck's PWL."""

    def __init__(self, monkeypatch, garble=None):
        self.garble, self.decks = garble, []
        monkeypatch.setattr(blocks, "ngspice", self.run)

    def run(self, deck, folder, name):
        self.decks.append(deck)
        drive = max(float(word) for line in deck.splitlines() if line.startswith("vdatap")
                    for word in line[line.index("pwl(") + 4:-1].split()[1::2]) / blocks.DRIVE
        stop = float(next(line.split()[2] for line in deck.splitlines() if line.startswith("tran ")))
        time = np.arange(0, stop, 1e-12)
        summer = 1e-3 + LIMIT * np.tanh(2 * drive * linear_pulse(time) / LIMIT)
        rows = [f"{t:.6e} {value:.9e}" for t, value in zip(time, summer)]
        if self.garble == "nan":
            rows[3000] = f"{time[3000]:.6e} nan"
        if self.garble != "missing":
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.txt").write_text("time summer\n" + "\n".join(rows) + "\n")
        return ""


def files(folder):
    return {name: folder / name for name in ("header", "netlist", "lane", "channel")}


def full_responses():
    time = np.arange(0, 12e-9, 1e-12)
    full = LIMIT * np.tanh(2 * linear_pulse(time) / LIMIT) / 2
    return [(time, full, None)] * blocks.CTLE_CODES


def test_compression_run_recovers_a_tanh_chain_at_half_drive(tmp_path, monkeypatch):
    ngspice = HalfDrive(monkeypatch)
    limit, main, peak = blocks.compression_run(files(tmp_path), tmp_path, 5, LAUNCH, full_responses())
    assert limit == pytest.approx(LIMIT, rel=1e-3)
    expected = np.tanh(0.24 / LIMIT) / (2 * np.tanh(0.12 / LIMIT)) - 1
    assert main == pytest.approx(expected, abs=1e-4)
    assert peak == pytest.approx(PEAK, abs=2e-12)
    deck = ngspice.decks[0]
    assert "vcode0 code0 0 1.8" in deck and "vcode2 code2 0 1.8" in deck
    assert " 0.2 " in deck and " 0.4 " not in deck


def test_pulse_runs_remove_what_the_summer_shows_before_the_pads_move(tmp_path, monkeypatch):
    def run(deck, folder, name):
        time = np.arange(0, 30 * UI, 1e-12)
        kick = 0.024 * np.clip(1 - np.abs(time - 2.9e-9) / 0.3e-9, 0, None)
        pads = 0.6 * np.clip(1 - np.abs(time - PEAK + 0.3e-9) / UI, 0, None)
        rows = [f"{t:.6e} {2 * value + bump:.9e} {2 * pad:.9e}"
                for t, value, bump, pad in zip(time, linear_pulse(time), kick, pads)]
        (folder / f"{name}.txt").write_text("time summer pads\n" + "\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(blocks, "ngspice", run)
    launch, responses, early = blocks.pulse_runs(files(tmp_path), tmp_path)
    assert launch == pytest.approx(LAUNCH)
    assert early == pytest.approx(0.012, abs=1e-5)
    time, summer, pads = responses[3]
    assert np.abs(summer[time < 4e-9]).max() == 0
    assert summer.max() == pytest.approx(0.12, abs=1e-4)


@pytest.mark.parametrize("garble", ["missing", "nan"])
def test_a_missing_or_garbled_half_drive_run_fails(tmp_path, monkeypatch, garble):
    HalfDrive(monkeypatch, garble)
    with pytest.raises(MeasureError):
        blocks.compression_run(files(tmp_path), tmp_path, 5, LAUNCH, full_responses())


# ------------------------------------------------------------------------------
# Noise run log
# ------------------------------------------------------------------------------

NOISE_LOG = """Using SPARSE 1.3 as Direct Linear Solver
common = 1.3851922078e+00
Using SPARSE 1.3 as Direct Linear Solver
onoise_total = 1.3173743147e-03
"""


def noise_from(monkeypatch, tmp_path, log):
    monkeypatch.setattr(blocks, "ngspice", lambda deck, folder, name: log)
    files = {name: tmp_path / name for name in ("header", "netlist", "lane", "channel")}
    return blocks.noise_run(files, tmp_path, {"ctle": 4, "tap": 0})


def test_noise_run_reads_the_integrated_noise_and_common_mode(monkeypatch, tmp_path):
    assert noise_from(monkeypatch, tmp_path, NOISE_LOG) == pytest.approx((1.3173743147e-3, 1.3851922078))


def test_noise_run_without_the_sparse_solver_fails(monkeypatch, tmp_path):
    with pytest.raises(blocks.LaneError):
        noise_from(monkeypatch, tmp_path, NOISE_LOG.replace("SPARSE", "KLU"))


@pytest.mark.parametrize("total", ["0", "-1e-3", "nan"])
def test_noise_run_with_a_garbled_total_fails(monkeypatch, tmp_path, total):
    with pytest.raises((MeasureError, blocks.LaneError)):
        noise_from(monkeypatch, tmp_path, NOISE_LOG.replace("1.3173743147e-03", total))


# ------------------------------------------------------------------------------
# Slicer search
# ------------------------------------------------------------------------------

class RampedSlicer:
    """Ideal slicers on the search's ramps, one flip point a case, that miss every ramp from a given pass."""

    def __init__(self, monkeypatch, flip_at, misses_from):
        self.flip_at, self.misses_from, self.runs, self.centres = flip_at, misses_from, 0, {}
        monkeypatch.setattr(blocks, "slicer_deck", self.deck)
        monkeypatch.setattr(blocks, "ngspice", lambda deck, folder, name: "")
        monkeypatch.setattr(blocks.measure, "read_waveforms", self.waveforms)
        monkeypatch.setattr(blocks, "flip_point", self.flip)

    def deck(self, files, common, cases, spans, centres):
        self.ramps = list(zip(cases, spans, centres))
        return ""

    def waveforms(self, path, names):
        self.runs += 1
        waves = {name: None for name in names}
        waves.update({f"v(clk{place})": (self.runs - 1, ramp) for place, ramp in enumerate(self.ramps)})
        return None, waves

    def flip(self, time, clock, output, differential, upward, level):
        number, ((trim, threshold, _), span, centre) = clock
        case = (trim, threshold, upward)
        self.centres[number, case] = centre
        if number >= self.misses_from.get(case, 99):
            raise blocks.NoFlip("missed", +1)
        inputs = centre + np.linspace(-span, span, blocks.SEARCH_CYCLES + 1) * (1 if upward else -1)
        turned = inputs >= self.flip_at[case] if upward else inputs <= self.flip_at[case]
        if turned[0] or not turned.any():
            raise blocks.NoFlip("outside the ramp", -1 if turned[0] else +1)
        return float(inputs[np.argmax(turned)])


def search_cases():
    cases = [(0, 0, True), (0, 0, False)] + [(trim, 0, True) for trim in blocks.TRIM_SEARCHED]
    return cases + [(0, threshold, True) for threshold in blocks.THRESHOLD_SEARCHED]


def known_flips():
    return {case: 0.0123 + 0.0011 * number - (0.0 if case[2] else 0.0047)
            for number, case in enumerate(search_cases())}


def test_slicer_search_finds_every_flip_within_its_step(monkeypatch, tmp_path):
    flip_at = known_flips()
    slicer = RampedSlicer(monkeypatch, flip_at, {})
    cases, flips, steps = blocks.slicer_search({}, tmp_path, 1.3)
    assert slicer.runs == blocks.SEARCH_PASSES
    final = 2 * blocks.SEARCH_SPAN / blocks.SEARCH_CYCLES ** blocks.SEARCH_PASSES * 2 ** (blocks.SEARCH_PASSES - 1)
    for case, flip, step in zip(cases, flips, steps):
        assert step == pytest.approx(final)
        assert abs(flip - flip_at[case]) <= step / 2 + 1e-12


def test_slicer_search_returns_the_last_found_flip_of_a_case_that_missed_its_last_ramp(monkeypatch, tmp_path):
    flip_at = known_flips()
    missed = (0, 63, True)
    reference = RampedSlicer(monkeypatch, flip_at, {})
    cases, full, full_steps = blocks.slicer_search({}, tmp_path, 1.3)
    slicer = RampedSlicer(monkeypatch, flip_at, {missed: blocks.SEARCH_PASSES - 1})
    cases, flips, steps = blocks.slicer_search({}, tmp_path, 1.3)
    index = cases.index(missed)
    last = blocks.SEARCH_PASSES - 1
    assert flips[index] == pytest.approx(reference.centres[last, missed], abs=1e-12)
    assert slicer.centres[last, missed] == pytest.approx(reference.centres[last, missed], abs=1e-12)
    assert steps[index] == pytest.approx(4 * full_steps[index])
    assert abs(flips[index] - flip_at[missed]) <= steps[index] / 2 + 1e-12
    assert slicer.runs == blocks.SEARCH_PASSES
    assert [flip for number, flip in enumerate(flips) if number != index] == \
        [flip for number, flip in enumerate(full) if number != index]
    assert reference.runs == blocks.SEARCH_PASSES


def test_slicer_search_retries_a_case_short_of_flips_and_keeps_its_last_one(monkeypatch, tmp_path):
    flip_at = known_flips()
    late = (-32, 0, True)
    slicer = RampedSlicer(monkeypatch, flip_at, {late: blocks.SEARCH_PASSES - 2})
    cases, flips, steps = blocks.slicer_search({}, tmp_path, 1.3)
    index = cases.index(late)
    assert slicer.runs == blocks.SEARCH_PASSES
    assert abs(flips[index] - flip_at[late]) <= steps[index] / 2 + 1e-12


def test_slicer_search_with_too_few_found_flips_fails(monkeypatch, tmp_path):
    flip_at = known_flips()
    short = (0, -64, True)
    slicer = RampedSlicer(monkeypatch, flip_at, {short: blocks.SEARCH_PASSES - blocks.SEARCH_SPARED - 1})
    with pytest.raises(MeasureError, match="did not converge"):
        blocks.slicer_search({}, tmp_path, 1.3)
    assert slicer.runs == blocks.SEARCH_PASSES + blocks.SEARCH_RETRIES


# ------------------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("loops", [2_000_000, 8_000_000])
def test_cpu_seconds_of_children_count_a_busy_child(loops):
    burn = f"import time\nx = 0\nfor i in range({loops}):\n    x += i\nprint(time.process_time())\n"
    before = blocks.cpu_seconds()
    done = subprocess.run([sys.executable, "-c", burn], check=True, capture_output=True, text=True)
    spent = blocks.cpu_seconds() - before
    own = float(done.stdout)
    assert own > 0.1
    assert own <= spent < 1.1 * own + 0.1


def test_cpu_seconds_of_a_sleeping_child_are_small():
    before = blocks.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.6)"], check=True)
    assert blocks.cpu_seconds() - before < 0.3


# ------------------------------------------------------------------------------
# Failure in an ngspice log
# ------------------------------------------------------------------------------

OP_RECOVERED = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xip.b1\n\n"
                "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                "Note: True gmin stepping completed\n")


def test_a_singular_matrix_that_gmin_stepping_got_past_is_no_failure():
    assert blocks.run_failure("Doing analysis at TEMP = 27\n" + OP_RECOVERED) is None


@pytest.mark.parametrize("log", [
    "Warning: singular matrix:  check node a\nWarning: Dynamic gmin stepping failed\n"
    "Warning: True gmin stepping failed\n",
    OP_RECOVERED + "Warning: singular matrix:  check nodes a and b\n",
])
def test_a_singular_matrix_with_no_stepping_completed_after_it_fails(log):
    assert blocks.run_failure(log) == "singular matrix"


@pytest.mark.parametrize("line", ["Error: Transient op failed, timestep too small",
                                  "run simulation(s) aborted", "Error: no such vector v(q)"])
def test_errors_fail_even_after_a_recovered_singular_matrix(line):
    assert blocks.run_failure(OP_RECOVERED + line + "\n") is not None


def test_a_clean_log_and_a_measured_error_are_no_failure():
    assert blocks.run_failure("errors = 0\nNote: Simulation executed from .control section\n") is None


# ------------------------------------------------------------------------------
# Runs shared by the benches of one sign-off run
# ------------------------------------------------------------------------------

def bench_folders(tmp_path, monkeypatch, bench):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def deck_including(path):
    return f'* codes\n.include "{path}"\ntran 2p 12n\n'


class Runner:
    """Stands in for ngspice: writes a wave file and a log, or fails, and counts its runs."""

    def __init__(self, fail=False):
        self.runs, self.fail = 0, fail

    def __call__(self, deck, folder, name):
        self.runs += 1
        if self.fail:
            raise blocks.LaneError("ngspice failed")
        (folder / f"{name}.sp").write_text(deck)
        (folder / f"{name}0.txt").write_text(f"wave of run {self.runs}\n")
        (folder / f"{name}.log").write_text("log\n")
        return "log\n"


def test_run_key_leaves_out_comments_and_the_include_path(tmp_path):
    model, lane = tmp_path / "model.spice", tmp_path / "lane.spice"
    model.write_text("* The cells of bench model\nR1 a b 1k\n")
    lane.write_text("* The cells of bench lane\nR1 a b 1k\n")
    assert blocks.run_key(deck_including(model)) == blocks.run_key(deck_including(lane))


def test_run_key_follows_the_included_lines_and_the_deck(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text("R1 a b 1k\n")
    second.write_text("R1 a b 2k\n")
    assert blocks.run_key(deck_including(first)) != blocks.run_key(deck_including(second))
    assert blocks.run_key(deck_including(first)) != blocks.run_key(deck_including(first) + "tran 2p 15n\n")


def test_run_key_of_a_missing_include_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.run_key(deck_including(tmp_path / "missing.spice"))


def test_second_bench_takes_the_first_benches_run(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("R1 a b 1k\n")
    runner = Runner()
    model = bench_folders(tmp_path, monkeypatch, "model") / "codes"
    assert blocks.ngspice(deck_including(netlist), model, "codes", runner=runner) == "log\n"
    lane = bench_folders(tmp_path, monkeypatch, "lane") / "codes"
    assert blocks.ngspice(deck_including(netlist), lane, "codes", runner=runner) == "log\n"
    assert runner.runs == 1
    assert (lane / "codes0.txt").read_text() == "wave of run 1\n"


def test_another_deck_or_corner_runs_again(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("R1 a b 1k\n")
    runner = Runner()
    blocks.ngspice(deck_including(netlist), bench_folders(tmp_path, monkeypatch, "model") / "codes", "codes",
                   runner=runner)
    netlist.write_text("R1 a b 1.1k\n")
    blocks.ngspice(deck_including(netlist), bench_folders(tmp_path, monkeypatch, "lane") / "codes", "codes",
                   runner=runner)
    assert runner.runs == 2


def test_a_failed_run_is_not_shared(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("R1 a b 1k\n")
    with pytest.raises(blocks.LaneError):
        blocks.ngspice(deck_including(netlist), bench_folders(tmp_path, monkeypatch, "model") / "codes", "codes",
                       runner=Runner(fail=True))
    runner = Runner()
    blocks.ngspice(deck_including(netlist), bench_folders(tmp_path, monkeypatch, "lane") / "codes", "codes",
                   runner=runner)
    assert runner.runs == 1


def test_an_unshared_run_leaves_no_store(tmp_path, monkeypatch):
    folder = bench_folders(tmp_path, monkeypatch, "lane") / "lane"
    folder.mkdir()
    runner = Runner()
    blocks.ngspice("* lane\n", folder, "lane", share=False, runner=runner)
    assert runner.runs == 1
    assert not (tmp_path / "spec" / blocks.SHARED).exists()


def test_only_the_files_of_the_run_are_kept(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("R1 a b 1k\n")
    model = bench_folders(tmp_path, monkeypatch, "model") / "pulse"
    model.mkdir()
    (model / "pulse0.txt").write_text("earlier run\n")
    blocks.ngspice(deck_including(netlist), model, "pulse1", runner=Runner())
    store = blocks.shared_store(deck_including(netlist))
    assert sorted(file.name for file in store.iterdir()) == ["done", "lock", "pulse1.log", "pulse1.sp", "pulse10.txt"]
