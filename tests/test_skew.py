# ==============================================================================
# test_skew.py   known answers for the skew bench measurement
# ==============================================================================

import importlib.util
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from model.measure import MeasureError

spec = importlib.util.spec_from_file_location("skew_post", ROOT / "benches" / "skew_post.py")
skew_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(skew_post)

VDD    = 1.8
PERIOD = 1.25e-9
EDGE   = 40e-12
STEP   = 1e-12


def clock(time, first_rise, period=PERIOD, stretch=0.0):
    """Square clock with linear edges, half a period high. stretch adds to each later period."""
    value = np.zeros_like(time)
    rise, index = first_rise - 3 * period, 0
    while rise < time[-1]:
        fall = rise + period / 2
        value += VDD * (np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - fall) / EDGE + 0.5, 0, 1))
        index += 1
        rise += period + index * stretch
    return value


def waves(skew, start=200e-12, stretch=0.0):
    time = np.arange(0, 4e-9, STEP)
    return time, clock(time, start, stretch=stretch), clock(time, start + PERIOD / 2 + skew, stretch=stretch)


def interpolator(time, first_rise):
    """Sine-like interpolator outputs at 1.44 V whose difference rises through zero at first_rise."""
    phase = 2 * np.pi * (time - first_rise) / PERIOD
    return 1.44 + 0.1 * np.sin(phase), 1.44 - 0.1 * np.sin(phase)


def write(path, time, even, odd, delay=150e-12):
    outp, outn = interpolator(time, 200e-12 - delay)
    rows = [" time v(clk_e) v(clk_o) v(xclock.outp) v(xclock.outn) v(xclock.ck_e)"]
    rows += [f" {t:.6e} {e:.6e} {o:.6e} {p:.6e} {n:.6e} {e:.6e}" for t, e, o, p, n in zip(time, even, odd, outp, outn)]
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# One code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("skew", [7e-12, -4e-12, 0.0, 30e-12])
def test_known_skew(skew):
    time, even, odd = waves(skew)
    assert skew_post.code_skew(time, even, odd, VDD) == pytest.approx(skew, abs=0.05e-12)


def test_swapped_clocks_change_the_sign():
    time, even, odd = waves(7e-12)
    assert skew_post.code_skew(time, odd, even, VDD) == pytest.approx(-7e-12, abs=0.05e-12)


def test_threshold_is_half_the_supply():
    time, even, odd = waves(5e-12)
    odd = np.clip(odd * 1.2, 0, VDD)
    assert skew_post.code_skew(time, even, odd, VDD) != pytest.approx(5e-12, abs=0.5e-12)


def test_unsettled_clock_fails():
    time, even, odd = waves(5e-12, stretch=1.5e-12)
    with pytest.raises(MeasureError, match="settled"):
        skew_post.code_skew(time, even, odd, VDD)


def drifting(step):
    """Regular clk_e, and a clk_o whose skew grows by step each period while its period stays within 1 ps."""
    time = np.arange(0, 4e-9, STEP)
    even = clock(time, 200e-12)
    odd = np.zeros_like(time)
    for index in range(-1, 4):
        rise = 200e-12 + index * PERIOD + PERIOD / 2 + 2e-12 + index * step
        odd += VDD * (np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - rise - PERIOD / 2) / EDGE + 0.5, 0, 1))
    return time, even, odd


@pytest.mark.parametrize("step", [0.3e-12, -0.3e-12])
def test_moving_skew_fails(step):
    time, even, odd = drifting(step)
    with pytest.raises(MeasureError, match="skew has not settled"):
        skew_post.code_skew(time, even, odd, VDD)


def test_slow_drift_within_the_limit_is_measured():
    time, even, odd = drifting(0.15e-12)
    # the third clk_o edge is measured: 2 ps and two steps
    assert skew_post.code_skew(time, even, odd, VDD) == pytest.approx(2.3e-12, abs=0.02e-12)


def test_stopped_clock_fails():
    time, even, _ = waves(0.0)
    with pytest.raises(MeasureError):
        skew_post.code_skew(time, even, np.zeros_like(time), VDD)


@pytest.mark.parametrize("delay", [150e-12, 310e-12])
def test_converter_delay(delay):
    time, even, _ = waves(0.0)
    outp, outn = interpolator(time, 200e-12 - delay)
    assert skew_post.converter_delay(time, outp, outn, even, VDD) == pytest.approx(delay, abs=0.05e-12)


def test_converter_delay_ignores_the_interpolator_offset():
    time, even, _ = waves(0.0)
    outp, outn = interpolator(time, 200e-12 - 150e-12)
    assert skew_post.converter_delay(time, outp + 0.02, outn, even, VDD) == pytest.approx(150e-12, abs=0.05e-12)


def test_converter_delay_takes_the_rising_crossing():
    time, even, _ = waves(0.0)
    outp, outn = interpolator(time, 200e-12 - 150e-12)
    assert skew_post.converter_delay(time, outn, outp, even, VDD) == pytest.approx(150e-12 + PERIOD / 2, abs=0.05e-12)


# ------------------------------------------------------------------------------
# Worst over the codes
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert skew_post.worst([3e-12, -8e-12]) == -8e-12
    assert skew_post.worst([-8e-12, 3e-12]) == -8e-12
    assert skew_post.worst([8e-12, -3e-12]) == 8e-12
    assert skew_post.worst([-3e-12, 8e-12]) == 8e-12


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        skew_post.worst([])


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def run_script(folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "skew_post.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_the_worst_code(tmp_path):
    skews = {code: (code / 8 - 3.5) * 1e-12 for code in skew_post.CODES}
    skews[24] = -9e-12
    for code, skew in skews.items():
        write(tmp_path / f"skew_c{code}.txt", *waves(skew))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "skew_ps = 9.000" in done.stdout
    assert "skew_signed_ps = -9.000" in done.stdout
    delay = re.search(r"(?m)^c2c_delay_code0_ps = ([-0-9.]+)$", done.stdout)
    assert delay and float(delay[1]) == pytest.approx(150, abs=0.05)


def test_script_fails_on_a_missing_code(tmp_path):
    for code in skew_post.CODES[:-1]:
        write(tmp_path / f"skew_c{code}.txt", *waves(1e-12))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "skew_ps" not in done.stdout


def test_script_fails_on_a_garbled_file(tmp_path):
    for code in skew_post.CODES:
        write(tmp_path / f"skew_c{code}.txt", *waves(1e-12))
    (tmp_path / "skew_c16.txt").write_text((ROOT / "tests" / "cases" / "skew_garbled.txt").read_text())
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "skew_ps" not in done.stdout
