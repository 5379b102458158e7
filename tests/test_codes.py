# ==============================================================================
# test_codes.py   PRBS sequences and the interpolator code map
# ==============================================================================

import math

import numpy as np
import pytest

from model import picode, prbs


# ------------------------------------------------------------------------------
# PRBS
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order, first, second", [(7, 7, 6), (31, 31, 28)])
def test_prbs_follows_its_recurrence(order, first, second):
    bits = prbs.prbs(order, 400, seed=0x5A)
    assert all(bits[n] == bits[n - first] ^ bits[n - second] for n in range(first, bits.size))


def test_prbs7_period_and_balance():
    bits = prbs.prbs(7, 254, seed=1)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_prbs_rejects_a_zero_seed_and_an_unknown_order():
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs(9, 10)


# ------------------------------------------------------------------------------
# Interpolator code map
# ------------------------------------------------------------------------------

def test_one_unit_line_changes_per_step_around_the_circle():
    for code in range(picode.CODES):
        units, _ = picode.lines(code)
        following, _ = picode.lines((code + 1) % picode.CODES)
        assert sum(a != b for a, b in zip(units, following)) == 1


def test_a_sign_flips_only_where_its_pair_is_empty():
    for code in range(picode.CODES):
        _, signs = picode.lines(code)
        _, before = picode.lines((code - 1) % picode.CODES)
        on_i, on_q = picode.weights(code)
        if signs[0] != before[0]:
            assert on_i == 0 and code % 16 == 0
        if signs[1] != before[1]:
            assert on_q == 0 and code % 16 == 0


def test_phase_rises_with_the_code():
    angles = [math.degrees(math.atan2(q, i)) % 360 for i, q in map(picode.weights, range(picode.CODES))]
    assert angles[0] == 0 and angles[16] == 90 and angles[32] == 180 and angles[48] == 270
    assert all(later > earlier for earlier, later in zip(angles, angles[1:]))


def test_code_outside_the_range_fails():
    with pytest.raises(ValueError):
        picode.lines(64)


def test_code_of_inverts_the_map_and_accepts_a_free_sign():
    assert all(picode.code_of(*picode.lines(code)) == code for code in range(picode.CODES))
    units, _ = picode.lines(16)
    assert picode.code_of(units, [0, 0]) == 16
    units, _ = picode.lines(15)
    assert picode.code_of(units, [1, 0]) is None
