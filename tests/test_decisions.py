# ==============================================================================
# test_decisions.py   slicer decision model
# ==============================================================================

import dataclasses

import numpy as np
import pytest

from model import picode
from model.decisions import Constant, DecisionError, Decisions, Prbs
from model.link import LinkParameters
from model.prbs import prbs

UI = 625e-12
PEAK = 10 * UI


def link(cursors=(0.1,), tap_full=0.0, offsets=(0.0, 0.0, 0.0, 0.0), trim_step=1.8e-3, noise=0.0):
    """A pulse through `cursors` (main first) on an exact UI grid, sampled at the peak by code 0."""
    time = np.arange(0.0, 20 * UI, UI / 25)
    points = PEAK + UI * np.arange(-1, len(cursors) + 1)
    values = np.concatenate([[0.0], cursors, [0.0]])
    pulse = np.interp(time, points, values, left=0.0, right=0.0)
    ports = np.arange(64)
    signed = np.where(ports >= 32, ports - 64, ports)
    threshold_ports = np.arange(128)
    even = np.arange(64) * 2 * UI / 64
    return LinkParameters(
        corner="tt", ui=UI, pulse_time=time, pulses=np.tile(pulse, (8, 1)),
        tap_weights=np.linspace(0.0, tap_full, 32), tap_time=np.array([0.0, UI]), tap_step=np.array([0.0, 1.0]),
        instants=np.stack([even, (even + UI) % (2 * UI)], axis=1), offsets=np.array(offsets, dtype=float),
        trim=np.tile(signed * trim_step, (4, 1)),
        threshold=np.where(threshold_ports >= 64, threshold_ports - 128, threshold_ports) * 2.5e-3,
        noise=noise, jitter=0.0, skew=0.0)


def lines(code):
    units, signs = picode.lines(code)
    return sum(bit << line for line, bit in enumerate(units)), signs[0] | signs[1] << 1


def stream(outputs, slicer=(0, 1)):
    """Interleaved bits e0 o0 e1 o1 ... of the chosen even and odd slicer outputs."""
    bits = []
    for output in outputs:
        for index in range(4):
            bits += [output[slicer[0]] >> index & 1, output[slicer[1]] >> index & 1]
    return np.array(bits)


def run(parameters, source, cycles, code=0, tap=0, trims=(0, 0, 0, 0), threshold=0, cal=0, seed=1):
    decisions = Decisions(parameters, source, seed=seed)
    units, signs = lines(code)
    return [decisions.cycle(4, tap, units, signs, list(trims), threshold, cal) for _ in range(cycles)], decisions


def aligned(bits, reference):
    for shift in range(0, 600):
        if np.array_equal(bits, reference[shift:shift + bits.size]):
            return shift
    return None


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_prbs_blocks_match_the_reference():
    for order, seed in ((7, 1), (31, 0x5EED)):
        source = Prbs(order, seed)
        bits = np.concatenate([source(1000), source(77), source(3)])
        assert np.array_equal(bits, prbs(order, 1080, seed))


def test_one_cursor_gives_back_the_bits():
    outputs, _ = run(link(), Prbs(31, 3), 200)
    bits = stream(outputs)
    assert aligned(bits, prbs(31, 2400, 3)) is not None


def test_inverted_pulse_inverts_the_bits():
    parameters = link()
    parameters = dataclasses.replace(parameters, pulses=-parameters.pulses)
    outputs, _ = run(parameters, Prbs(31, 3), 200)
    assert aligned(1 - stream(outputs), prbs(31, 2400, 3)) is not None


def test_odd_slicer_takes_the_next_bit():
    # a lone one every eight bits lands on the even slicer, the next on the odd one
    pattern = np.tile(np.array([1, 0, 0, 0, 0, 0, 0, 0], dtype=np.int8), 200)
    position = [0]

    def source(count):
        out = np.roll(pattern, -position[0])[:count]
        position[0] = (position[0] + count) % 8
        return np.resize(out, count)

    outputs, decisions = run(link(), source, 50)
    ones = stream(outputs).nonzero()[0]
    assert np.all(np.diff(ones) == 8)
    first = decisions.cursor_table(4, 0)["lead"]
    assert (ones[0] + first) % 8 == (256 % 8)


def test_offsets_beyond_trim_never_split():
    for offset in (0.1, -0.1):
        parameters = link(offsets=(offset, 0.0, 0.0, 0.0), noise=1.5e-3)
        shares = []
        for port in range(64):
            outputs, _ = run(parameters, Constant(0), 40, trims=(port, 0, 0, 0), cal=1)
            shares.append(stream(outputs, (0, 0)).mean())
        assert set(shares) == {1.0 if offset > 0 else 0.0}


def test_offset_inside_trim_splits_at_its_code():
    parameters = link(offsets=(9e-3, 0.0, 0.0, 0.0), noise=1.5e-3)
    shares = {}
    for code in range(-10, 0):
        outputs, _ = run(parameters, Constant(0), 100, trims=(code % 64, 0, 0, 0), cal=1)
        shares[code] = stream(outputs, (0, 0)).mean()
    assert shares[-10] < 0.05 and shares[-1] > 0.95
    assert 0.2 < shares[-5] < 0.8


def test_tap_equal_to_first_post_cursor_cancels_it():
    # main 100 mV, first post 60 mV; the error slicer on the even half sees exactly the main cursor
    parameters = link(cursors=(0.1, 0.06), tap_full=0.062)
    tap = int(np.argmin(np.abs(parameters.tap_weights - 0.06)))
    assert abs(parameters.tap_weights[tap] - 0.06) < 1e-3
    below, above = 39, 41   # 97.5 and 102.5 mV
    for threshold, wanted in ((below, 1), (above, 0)):
        # the first cycles are dropped: the feedback starts from an assumed zero
        outputs, _ = run(parameters, Prbs(31, 5), 200, tap=tap, threshold=threshold)
        data, error = stream(outputs[4:], (0, 1)), stream(outputs[4:], (2, 3))
        assert set(error[data == 1]) == {wanted}

    # with no tap the post-cursor lifts a one after a one above 102.5 mV
    outputs, _ = run(parameters, Prbs(31, 5), 200, tap=0, threshold=above)
    data, error = stream(outputs[4:], (0, 1)), stream(outputs[4:], (2, 3))
    assert 0.3 < error[data == 1].mean() < 0.7


def test_threshold_sign():
    parameters = link(cursors=(0.1,))
    for port, wanted in ((20, "data"), (60, "none"), (128 - 60, "all")):   # +50, +150, -150 mV
        outputs, _ = run(parameters, Prbs(31, 9), 100, threshold=port)
        data, error = stream(outputs, (0, 1)), stream(outputs, (2, 3))
        if wanted == "data":
            assert np.array_equal(error, data)
        elif wanted == "none":
            assert not error.any()
        else:
            assert error.all()


def test_full_turn_of_the_code_skips_one_period():
    parameters = link()
    decisions = Decisions(parameters, Prbs(31, 3))
    start = None
    for code in list(range(64)) + [0]:
        units, signs = lines(code)
        decisions.cycle(4, 0, units, signs, [0, 0, 0, 0], 0, 0)
        if start is None:
            start = decisions.next_bit(4)
    assert decisions.next_bit(4) - start == 8 * 64 + 2


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_no_parameters_fails():
    with pytest.raises(DecisionError):
        Decisions(None, Prbs(7))


def test_garbled_parameters_fail():
    parameters = link()
    parameters.pulses[2, 5] = np.nan
    with pytest.raises(ValueError):
        Decisions(parameters, Prbs(7))
    with pytest.raises(ValueError):
        Decisions(dataclasses.replace(link(), instants=np.zeros((63, 2))), Prbs(7))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        LinkParameters.load(tmp_path / "none.npz")
    parameters = link()
    parameters.save(tmp_path / "whole.npz")
    stored = dict(np.load(tmp_path / "whole.npz"))
    del stored["threshold"]
    np.savez(tmp_path / "short.npz", **stored)
    with pytest.raises(ValueError):
        LinkParameters.load(tmp_path / "short.npz")


def test_illegal_lines_fail():
    decisions = Decisions(link(), Prbs(7))
    units, _ = lines(5)
    with pytest.raises(DecisionError):
        decisions.cycle(4, 0, units, 0b10, [0, 0, 0, 0], 0, 0)   # sign 0 flipped while I holds units
    with pytest.raises(DecisionError):
        decisions.cycle(4, 0, units ^ 0b1000_0000_0000, 0, [0, 0, 0, 0], 0, 0)


def test_codes_out_of_range_fail():
    decisions = Decisions(link(), Prbs(7))
    units, signs = lines(0)
    for ctle, tap, threshold in ((8, 0, 0), (0, 32, 0), (0, 0, 128)):
        with pytest.raises(DecisionError):
            decisions.cycle(ctle, tap, units, signs, [0, 0, 0, 0], threshold, 0)


def test_source_of_other_than_bits_fails():
    decisions = Decisions(link(), lambda count: np.full(count, 2))
    units, signs = lines(0)
    with pytest.raises(DecisionError):
        decisions.cycle(4, 0, units, signs, [0, 0, 0, 0], 0, 0)
