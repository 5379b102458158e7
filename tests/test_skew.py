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
from model import picode
from model.measure import MeasureError

spec = importlib.util.spec_from_file_location("skew_post", ROOT / "benches" / "skew_post.py")
skew_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(skew_post)

VDD    = 1.8
PERIOD = 1.25e-9
UI     = PERIOD / 2
EDGE   = 40e-12
STEP   = 2e-12
WALK   = PERIOD / 8
RAMP   = 50e-12
FIRST  = 6e-9
HOLD   = 6e-9


def square(time, rises):
    """Clock with linear edges that rises at each of rises and falls half a period later."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - rise - UI) / EDGE + 0.5, 0, 1)
    return VDD * value


def clocks(time, skews, first=300e-12):
    """clk_e every period from first, and clk_o a UI after it plus skews(rise) for that rise."""
    rises = np.arange(first - PERIOD, time[-1], PERIOD)
    return square(time, rises), square(time, [rise + UI + skews(rise) for rise in rises])


def interpolator(time, first_rise):
    """Sine-like interpolator outputs at 1.44 V whose difference rises through zero at first_rise."""
    phase = 2 * np.pi * (time - first_rise) / PERIOD
    return 1.44 + 0.1 * np.sin(phase), 1.44 - 0.1 * np.sin(phase)


# ------------------------------------------------------------------------------
# Interpolator lines of a walked schedule
# ------------------------------------------------------------------------------

def schedule(codes=skew_post.CODES):
    """(start, code) of every held code and walk step: code 0 from zero, then a walk of a step every
    eighth of a period to each next code, which is held for HOLD."""
    steps = [(0.0, codes[0])]
    start = FIRST
    for previous, code in zip(codes, codes[1:]):
        walk = [(previous + index) % picode.CODES for index in range(1, (code - previous) % picode.CODES + 1)]
        for index, step in enumerate(walk):
            steps.append((start + index * WALK, step))
        start += len(walk) * WALK + HOLD
    return steps, start


def line_levels(time, steps):
    """The 18 line voltages, ramping for RAMP at each change."""
    levels = []
    for line in range(picode.UNITS + 2):
        units, signs = picode.lines(steps[0][1])
        last = (units + signs)[line] * VDD
        value = np.full_like(time, last)
        for start, code in steps[1:]:
            units, signs = picode.lines(code)
            level = (units + signs)[line] * VDD
            value += (level - last) * np.clip((time - start) / RAMP, 0, 1)
            last = level
        levels.append(value)
    return levels


def write(path, time, even, odd, lines, delay=150e-12):
    outp, outn = interpolator(time, 300e-12 - delay)
    names = ["v(clk_e)", "v(clk_o)", "v(xclock.outp)", "v(xclock.outn)", "v(xclock.ck_e)", *skew_post.LINES]
    columns = np.column_stack([time, even, odd, outp, outn, even, *lines])
    rows = [" time " + " ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in columns]
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Code windows
# ------------------------------------------------------------------------------

def test_windows_of_a_walked_schedule():
    steps, stop = schedule()
    time = np.arange(0, stop, STEP)
    windows = skew_post.code_windows(time, line_levels(time, steps), VDD)
    assert sorted(windows) == list(skew_post.CODES)
    assert windows[0][0] == pytest.approx(0.0, abs=STEP)
    assert windows[0][1] == pytest.approx(FIRST, abs=STEP)

    # code 8 holds from the end of the ramp of its eighth step to the next walk
    assert windows[8][0] == pytest.approx(FIRST + 7 * WALK + RAMP, abs=2 * STEP)
    assert windows[8][1] == pytest.approx(FIRST + 8 * WALK + HOLD, abs=2 * STEP)


def jumped_levels(time, jumps, flip=WALK):
    """The 18 line voltages of codes 0, 8, ..., 56 reached by jumps of eight unit lines at the given
    times, each sign line moving flip after its jump."""
    changes = [[] for _ in range(picode.UNITS + 2)]
    for start, code in zip(jumps, skew_post.CODES[1:]):
        units, signs = picode.lines(code)
        for line, level in enumerate(units):
            changes[line].append((start, level))
        for pair, level in enumerate(signs):
            changes[picode.UNITS + pair].append((start + flip, level))
    units, signs = picode.lines(skew_post.CODES[0])
    levels = []
    for line, first in enumerate(units + signs):
        value = np.full_like(time, first * VDD)
        last = first
        for start, level in changes[line]:
            value += (level - last) * VDD * np.clip((time - start) / RAMP, 0, 1)
            last = level
        levels.append(value)
    return levels


def test_windows_of_a_jumped_schedule():
    jumps = FIRST + HOLD * np.arange(7)
    time = np.arange(0, FIRST + 7 * HOLD, STEP)
    windows = skew_post.code_windows(time, jumped_levels(time, jumps), VDD)
    assert sorted(windows) == list(skew_post.CODES)

    # code 8 holds from the end of its jump's ramp, code 16 from the end of its sign line's
    assert windows[8][0] == pytest.approx(jumps[0] + RAMP, abs=2 * STEP)
    assert windows[8][1] == pytest.approx(jumps[1], abs=2 * STEP)
    assert windows[16][0] == pytest.approx(jumps[1] + WALK + RAMP, abs=2 * STEP)
    assert windows[56][1] == pytest.approx(time[-1], abs=2 * STEP)


def test_missing_code_fails():
    steps, stop = schedule(skew_post.CODES[:-1])
    time = np.arange(0, stop, STEP)
    with pytest.raises(MeasureError, match="no window for code 56"):
        skew_post.code_windows(time, line_levels(time, steps), VDD)


def test_code_held_twice_fails():
    steps, stop = schedule((*skew_post.CODES, 0))
    time = np.arange(0, stop, STEP)
    with pytest.raises(MeasureError, match="code 0 is held twice"):
        skew_post.code_windows(time, line_levels(time, steps), VDD)


def test_lines_that_hold_no_code_fail():
    steps, stop = schedule()
    time = np.arange(0, stop, STEP)
    lines = line_levels(time, steps)
    lines[3][time < FIRST] = 0.0
    with pytest.raises(MeasureError, match="hold no code"):
        skew_post.code_windows(time, lines, VDD)


# ------------------------------------------------------------------------------
# One code
# ------------------------------------------------------------------------------

def decaying(final, start, ratio):
    """clk_o offsets that approach final by ratio a period, starting start away."""
    return lambda rise: final + start * ratio ** round((rise - 300e-12) / PERIOD)


@pytest.mark.parametrize("skew", [7e-12, -4e-12, 0.0, 30e-12])
def test_known_skew(skew):
    time = np.arange(0, 6e-9, STEP)
    even, odd = clocks(time, lambda rise: skew)
    found, settle = skew_post.code_skew(time, even, odd, VDD, 0.0, time[-1])
    assert found == pytest.approx(skew, abs=0.05e-12)
    assert settle == pytest.approx(300e-12 + UI + skew, abs=STEP)


def test_swapped_clocks_change_the_sign():
    time = np.arange(0, 6e-9, STEP)
    even, odd = clocks(time, lambda rise: 7e-12)
    # with the clocks swapped, each clk_o edge is followed by the clk_e edge 7 ps short of a UI
    found, _ = skew_post.code_skew(time, odd, even, VDD, 0.0, time[-1])
    assert found == pytest.approx(-7e-12, abs=0.05e-12)


def test_threshold_is_half_the_supply():
    time = np.arange(0, 6e-9, STEP)
    even, odd = clocks(time, lambda rise: 5e-12)
    odd = np.clip(odd * 1.2, 0, VDD)
    found, _ = skew_post.code_skew(time, even, odd, VDD, 0.0, time[-1])
    assert found != pytest.approx(5e-12, abs=0.5e-12)


def test_settling_time_of_a_decaying_skew():
    # 40 ps that falls by four a period moves clk_o 0.47 ps into the fourth pair and 0.12 ps into the fifth
    time = np.arange(0, 9.5e-9, STEP)
    even, odd = clocks(time, decaying(3e-12, 40e-12, 0.25))
    found, settle = skew_post.code_skew(time, even, odd, VDD, 0.0, time[-1])
    assert found == pytest.approx(3e-12 + 40e-12 * 0.25 ** 6, abs=0.05e-12)
    assert settle == pytest.approx(300e-12 + 4 * PERIOD + UI + 3e-12 + 40e-12 * 0.25 ** 4, abs=STEP)


def test_settling_counts_from_the_window_start():
    time = np.arange(0, 9.5e-9, STEP)
    even, odd = clocks(time, decaying(3e-12, 40e-12, 0.25))
    _, settle = skew_post.code_skew(time, even, odd, VDD, 1e-9, time[-1])
    assert settle == pytest.approx(300e-12 + 4 * PERIOD + UI + 3e-12 + 40e-12 * 0.25 ** 4 - 1e-9, abs=STEP)


def test_slow_decay_fails():
    time = np.arange(0, 9.5e-9, STEP)
    even, odd = clocks(time, decaying(3e-12, 40e-12, 0.6))
    with pytest.raises(MeasureError, match="not settled"):
        skew_post.code_skew(time, even, odd, VDD, 0.0, time[-1])


def test_settled_too_late_for_the_margin_fails():
    # the same decay in a window that ends with the pair from which the edges settled
    time = np.arange(0, 6.4e-9, STEP)
    even, odd = clocks(time, decaying(3e-12, 40e-12, 0.25))
    with pytest.raises(MeasureError, match="edges have not settled"):
        skew_post.code_skew(time, even, odd, VDD, 0.0, time[-1])


@pytest.mark.parametrize("stretch", [0.5e-12, -0.5e-12])
def test_moving_clocks_fail(stretch):
    time = np.arange(0, 6e-9, STEP)
    even = square(time, [300e-12 + index * (PERIOD + stretch) for index in range(-1, 5)])
    odd = square(time, [300e-12 + UI + index * (PERIOD + stretch) for index in range(-1, 5)])
    with pytest.raises(MeasureError, match="edges have not settled"):
        skew_post.code_skew(time, even, odd, VDD, 0.0, time[-1])


def test_stopped_clock_fails():
    time = np.arange(0, 6e-9, STEP)
    even, _ = clocks(time, lambda rise: 0.0)
    with pytest.raises(MeasureError):
        skew_post.code_skew(time, even, np.zeros_like(time), VDD, 0.0, time[-1])


@pytest.mark.parametrize("delay", [150e-12, 310e-12])
def test_converter_delay(delay):
    time = np.arange(0, 4e-9, STEP)
    even, _ = clocks(time, lambda rise: 0.0)
    outp, outn = interpolator(time, 300e-12 - delay)
    assert skew_post.converter_delay(time, outp, outn, even, VDD) == pytest.approx(delay, abs=0.05e-12)


def test_converter_delay_ignores_the_interpolator_offset():
    time = np.arange(0, 4e-9, STEP)
    even, _ = clocks(time, lambda rise: 0.0)
    outp, outn = interpolator(time, 300e-12 - 150e-12)
    assert skew_post.converter_delay(time, outp + 0.02, outn, even, VDD) == pytest.approx(150e-12, abs=0.05e-12)


def test_converter_delay_takes_the_rising_crossing():
    time = np.arange(0, 4e-9, STEP)
    even, _ = clocks(time, lambda rise: 0.0)
    outp, outn = interpolator(time, 300e-12 - 150e-12)
    assert skew_post.converter_delay(time, outn, outp, even, VDD) == pytest.approx(150e-12 + UI, abs=0.05e-12)


# ------------------------------------------------------------------------------
# Worst over the codes, and CPU time
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert skew_post.worst([3e-12, -8e-12]) == -8e-12
    assert skew_post.worst([-8e-12, 3e-12]) == -8e-12
    assert skew_post.worst([8e-12, -3e-12]) == 8e-12
    assert skew_post.worst([-3e-12, 8e-12]) == 8e-12


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        skew_post.worst([])


def test_cpu_seconds_add_user_and_system():
    assert skew_post.cpu_seconds("(ngspice) 4512 37\n", tick=100) == pytest.approx(45.49)
    assert skew_post.cpu_seconds("(ngspice) 37 4512\n", tick=100) == pytest.approx(45.49)


@pytest.mark.parametrize("text", ["", "(sh) 4512 37", "(ngspice) 4512", "(ngspice) 45x2 37", "(ngspice) 1 2 3"])
def test_cpu_seconds_of_a_wrong_line_fail(text):
    with pytest.raises(MeasureError):
        skew_post.cpu_seconds(text, tick=100)


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def bench_folder(folder, skews, codes=skew_post.CODES, odd_until=None):
    """A run folder whose clk_o sits skews[code] from a UI after clk_e while each code is held."""
    steps, stop = schedule(codes)
    time = np.arange(0, stop, STEP)
    starts = [(start, code) for start, code in steps if code in skews]

    def skew(rise):
        held = [code for start, code in starts if start <= rise]
        return skews[held[-1]] if held else skews[codes[0]]

    even, odd = clocks(time, skew)
    if odd_until is not None:
        odd[time > odd_until] = 0.0
    write(folder / "skew.txt", time, even, odd, line_levels(time, steps))
    (folder / "cpu.txt").write_text("(ngspice) 4512 37\n")


def run_script(folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "skew_post.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_script_prints_the_worst_code(tmp_path):
    skews = {code: (code / 8 - 3.5) * 1e-12 for code in skew_post.CODES}
    skews[24] = -9e-12
    bench_folder(tmp_path, skews)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "skew_ps = 9.000" in done.stdout
    assert "skew_signed_ps = -9.000" in done.stdout
    assert "skew_code40_ps = 1.500" in done.stdout
    assert re.search(r"(?m)^cpu_s = [0-9.]+$", done.stdout)
    assert len(re.findall(r"(?m)^settle_code\d+_ns = [0-9.]+$", done.stdout)) == len(skew_post.CODES)
    delay = re.search(r"(?m)^c2c_delay_code0_ps = ([-0-9.]+)$", done.stdout)
    assert delay and float(delay[1]) == pytest.approx(150, abs=0.05)


def test_script_fails_on_a_missing_code(tmp_path):
    bench_folder(tmp_path, {code: 1e-12 for code in skew_post.CODES}, skew_post.CODES[:-1])
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "skew_ps" not in done.stdout


def test_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "skew.txt").write_text((ROOT / "tests" / "cases" / "skew_garbled.txt").read_text())
    (tmp_path / "cpu.txt").write_text("(ngspice) 4512 37\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "skew_ps" not in done.stdout


def test_script_reads_every_code_before_it_fails(tmp_path):
    # clk_o stops once the walk to code 16 starts, so codes 16 to 56 have no edges to pair
    bench_folder(tmp_path, {code: 1e-12 for code in skew_post.CODES}, odd_until=FIRST + 8 * WALK + HOLD)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "skew_code8_ps = 1.000" in done.stdout
    assert "skew_code16_ps" not in done.stdout
    assert "code 16" in done.stderr and "code 56" in done.stderr
    assert "skew_ps" not in done.stdout


def test_script_fails_without_the_cpu_counters(tmp_path):
    bench_folder(tmp_path, {code: 1e-12 for code in skew_post.CODES})
    (tmp_path / "cpu.txt").unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "cpu_s" not in done.stdout
