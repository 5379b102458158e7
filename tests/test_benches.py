# ==============================================================================
# test_benches.py   known answers for measurements inside bench decks
# ==============================================================================

import math
import re
import subprocess

import pytest

from conftest import ROOT


def run_ngspice(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error", log), log[-2000:]
    return log


def figure(log, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    assert match, f"no {name} in the ngspice log"
    return float(match[1])


# ------------------------------------------------------------------------------
# Return loss of the input bench
# ------------------------------------------------------------------------------

def input_deck(load):
    """The input bench with its cells taken out and a known load across the pads."""
    text = (ROOT / "benches" / "input.sp").read_text()
    lines = [line for line in text.splitlines() if not re.match(r"(?i)^x", line)]
    body = "\n".join(lines).replace(".control", ".control\nset num_threads=1", 1)
    dc_path = "rdcp rxp 0 1e9\nrdcn rxn 0 1e9"
    return body.rstrip().removesuffix(".end") + f"\n.param vdd=1.8\n{dc_path}\n{load}\n.end\n"


@pytest.mark.parametrize("ohms", [150, 50, 400])
def test_return_loss_of_a_resistor(tmp_path, ohms):
    gamma = abs((ohms - 100) / (ohms + 100))
    log = run_ngspice(input_deck(f"rload rxp rxn {ohms}"), tmp_path)
    assert figure(log, "return_loss_db") == pytest.approx(20 * math.log10(gamma), abs=0.01)


def test_return_loss_takes_the_worst_frequency(tmp_path):
    capacitance = 1e-12
    log = run_ngspice(input_deck(f"rload rxp rxn 100\ncload rxp rxn {capacitance}"), tmp_path)
    admittance = complex(1 / 100, 2 * math.pi * 800e6 * capacitance)
    impedance = 1 / admittance
    expected = 20 * math.log10(abs((impedance - 100) / (impedance + 100)))
    assert figure(log, "return_loss_db") == pytest.approx(expected, abs=0.05)


def test_return_loss_without_a_load_fails(tmp_path):
    deck = input_deck("").replace("let return_loss_db", "let return_loss_db = vecmax(nosuchvector)\n* ")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert not re.search(r"(?m)^\s*return_loss_db\s*=\s*[-+0-9.]", done.stdout)


# ------------------------------------------------------------------------------
# Threshold ends and steps of the slicer bench
# ------------------------------------------------------------------------------

def slicer_summary(thresholds, zero=0.004, pairs=None):
    """The slicer bench's closing arithmetic fed with known search results, in volts of input.

    thresholds maps the codes 63, -64, 32 and -32 to their flip points; trim cases are set 40 mV apart.
    pairs holds the flip points of the four searched trim pairs, lower code first.
    """
    text = (ROOT / "benches" / "slicer.sp").read_text()
    arithmetic = text[text.index("* a search that found no flip"):text.index(".endc")]
    if pairs is None:
        pairs = [(zero + 0.01 * n, zero + 0.01 * n + 0.0025) for n in range(4)]
    results = [zero, zero - 0.001, zero + 0.04, zero - 0.04,
               thresholds[63], thresholds[-64], thresholds[32], thresholds[-32]]
    results += [value for pair in pairs for value in pair]
    preset = "\n".join(f'set result{case} = "{value}"' for case, value in enumerate(results, start=1))
    return f"slicer summary\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\n{preset}\n{arithmetic}.endc\n.end\n"


def even(step, zero=0.004):
    return {code: zero + code * step for code in (63, -64, 32, -32)}


def test_even_steps_give_a_ratio_of_one(tmp_path):
    log = run_ngspice(slicer_summary(even(0.004)), tmp_path)
    assert figure(log, "thr_max_mv") == pytest.approx(252, abs=0.01)
    assert figure(log, "thr_min_mv") == pytest.approx(-256, abs=0.01)
    assert figure(log, "thr_step_ratio") == pytest.approx(1.0, abs=1e-6)


def test_a_steeper_top_quarter_sets_the_ratio(tmp_path):
    thresholds = even(0.004)
    thresholds[63] = thresholds[32] + 31 * 0.010
    log = run_ngspice(slicer_summary(thresholds), tmp_path)
    assert figure(log, "thr_step_ratio") == pytest.approx(2.5, abs=1e-6)


def test_a_steeper_bottom_quarter_sets_the_ratio(tmp_path):
    thresholds = even(0.004)
    thresholds[-64] = thresholds[-32] - 32 * 0.010
    log = run_ngspice(slicer_summary(thresholds), tmp_path)
    assert figure(log, "thr_step_ratio") == pytest.approx(2.5, abs=1e-6)


def test_a_reversed_code_fails_the_ratio(tmp_path):
    log = run_ngspice(slicer_summary(even(-0.004)), tmp_path)
    assert figure(log, "thr_max_mv") < 0
    assert figure(log, "thr_step_ratio") == 1000


def test_a_quarter_running_backwards_fails_the_ratio(tmp_path):
    thresholds = even(0.004)
    thresholds[32] = thresholds[63] + 0.01
    log = run_ngspice(slicer_summary(thresholds), tmp_path)
    assert figure(log, "thr_step_ratio") == 1000


def test_a_search_without_a_flip_fails_the_ratio(tmp_path):
    thresholds = even(0.004)
    thresholds[-32] = 1000
    log = run_ngspice(slicer_summary(thresholds), tmp_path)
    assert figure(log, "thr_step_ratio") == 1000


# ------------------------------------------------------------------------------
# Smallest and largest trim step of the slicer bench
# ------------------------------------------------------------------------------

def test_even_trim_steps(tmp_path):
    log = run_ngspice(slicer_summary(even(0.004)), tmp_path)
    assert figure(log, "trim_step_min_mv") == pytest.approx(2.5, abs=1e-6)
    assert figure(log, "trim_step_max_mv") == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("wide, narrow", [(0, 3), (3, 0), (1, 2), (2, 1)])
def test_trim_steps_take_the_extremes_in_any_order(tmp_path, wide, narrow):
    pairs = [(0.01 * n, 0.01 * n + 0.0025) for n in range(4)]
    pairs[wide] = (0.1, 0.1 + 0.006)
    pairs[narrow] = (0.2, 0.2 + 0.001)
    log = run_ngspice(slicer_summary(even(0.004), pairs=pairs), tmp_path)
    assert figure(log, "trim_step_max_mv") == pytest.approx(6.0, abs=1e-6)
    assert figure(log, "trim_step_min_mv") == pytest.approx(1.0, abs=1e-6)


def test_a_trim_step_backwards_is_negative(tmp_path):
    pairs = [(0.01 * n, 0.01 * n + 0.0025) for n in range(4)]
    pairs[2] = (0.05, 0.05 - 0.002)
    log = run_ngspice(slicer_summary(even(0.004), pairs=pairs), tmp_path)
    assert figure(log, "trim_step_min_mv") == pytest.approx(-2.0, abs=1e-6)


def test_a_trim_pair_without_a_flip_fails(tmp_path):
    pairs = [(0.01 * n, 0.01 * n + 0.0025) for n in range(4)]
    pairs[1] = (0.01, 1000)
    log = run_ngspice(slicer_summary(even(0.004), pairs=pairs), tmp_path)
    assert figure(log, "trim_step_max_mv") > 1e5


@pytest.mark.parametrize("slot", [9, 16])
def test_a_missing_trim_search_fails(tmp_path, slot):
    deck = slicer_summary(even(0.004)).replace(f"set result{slot} = ", "set unused = ")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    low, high = figure(done.stdout, "trim_step_min_mv"), figure(done.stdout, "trim_step_max_mv")
    assert low < 0 or high > 1e5
