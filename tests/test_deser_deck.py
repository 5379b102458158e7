# ==============================================================================
# test_deser_deck.py   known answers for the load enable margins
# ==============================================================================

import re
import subprocess

import pytest

from conftest import ROOT

VDD = 1.8
PERIOD = 1.25
EDGE_E = 1.025          # first clk_e crossing, ns
EDGE_O = 1.65           # first clk_o and canary clock crossing, ns
WORD_NETS = [f"q{half}{bit}" for half in "eo" for bit in range(4)]


def control_section():
    text = (ROOT / "benches" / "deser.sp").read_text()
    return text[text.index(".tran"):]


def ramp_pwl(name, node, edges, start):
    """PWL toggling at each edge time (ns), 50 ps ramps centred on the edges."""
    level, points = start, [(0.0, start)]
    for edge in edges:
        points += [(edge - 0.025, level), (edge + 0.025, 1 - level)]
        level = 1 - level
    text = " ".join(f"{time:.4f}n {value * VDD:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def square(name, node, first, period=4 * PERIOD):
    """Enable two clock periods high, its first rising crossing at `first` ns."""
    return f"{name} {node} 0 pulse(0 {VDD} {first - 0.025:.4f}n 50p 50p {period / 2 - 0.05:.4f}n {period}n)"


def canary_sources(setup_time, hold_time):
    """Canary D pins on the bench schedule and a flop output with a known window (ns)."""
    edges = [2.9 + PERIOD * cycle for cycle in range(35)]
    setup_offsets = [0.45 - 0.014 * cycle for cycle in range(35)]
    hold_offsets = [0.35 - 0.025 * cycle for cycle in range(35)]
    lines = [ramp_pwl("vsetup", "setup", [edge - offset for edge, offset in zip(edges, setup_offsets)], 0),
             ramp_pwl("vhold", "hold", [edge + offset for edge, offset in zip(edges, hold_offsets)], 0)]
    for name, offsets, keeps_new in (("setup_q", setup_offsets, lambda off: off >= setup_time),
                                     ("hold_q", hold_offsets, lambda off: off < hold_time)):
        level, changes = 0, []
        for cycle, (edge, offset) in enumerate(zip(edges, offsets)):
            new = (cycle + 1) % 2
            taken = new if keeps_new(offset) else 1 - new
            if taken != level:
                changes.append(edge + 0.3)
                level = taken
        lines.append(ramp_pwl(f"v{name}", name, changes, 0))
    return lines


def deck(even_delay=0.4, odd_delay=0.3, setup_time=0.105, hold_time=-0.02, ld=True):
    lines = ["deser measures on known waveforms",
             f"vdd vdd 0 {VDD}",
             f"vclke clk_e 0 pulse(0 {VDD} 1n 50p 50p 575p {PERIOD}n)",
             f"vclko clk_o 0 pulse(0 {VDD} 1.625n 50p 50p 575p {PERIOD}n)",
             f"vclkc clk_c 0 pulse(0 {VDD} 1.625n 50p 50p 575p {PERIOD}n)",
             square("vdiv", "clk_div", EDGE_E + even_delay),
             square("vld", "ld", EDGE_O + odd_delay) if ld else "vld ld 0 0",
             *canary_sources(setup_time, hold_time),
             *[f"v{net} {net} 0 0" for net in WORD_NETS]]
    return "\n".join(lines) + "\n" + control_section()


def run(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error(?!s =)", log), log[-2000:]
    return log


def figure(log, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    assert match, f"no {name} in the ngspice log"
    return float(match[1])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("even_delay, odd_delay", [(0.4, 0.3), (0.3, 0.4)])
def test_enable_margins_in_both_orders(tmp_path, even_delay, odd_delay):
    log = run(tmp_path, deck(even_delay, odd_delay))
    setup_time, hold_time = 114, 0
    assert figure(log, "flop_setup_ps") == pytest.approx(setup_time, abs=1)
    assert figure(log, "flop_hold_ps") == pytest.approx(hold_time, abs=1)
    assert figure(log, "ld_setup_e_ps") == pytest.approx(1250 - even_delay * 1e3 - setup_time, abs=2)
    assert figure(log, "ld_hold_e_ps") == pytest.approx(even_delay * 1e3 - hold_time, abs=2)
    assert figure(log, "ld_setup_o_ps") == pytest.approx(1250 - odd_delay * 1e3 - setup_time, abs=2)
    assert figure(log, "ld_hold_o_ps") == pytest.approx(odd_delay * 1e3 - hold_time, abs=2)


@pytest.mark.parametrize("setup_time, hold_time, setup_ps, hold_ps", [(0.105, -0.02, 114, 0),
                                                                      (0.2, 0.04, 212, 50)])
def test_flop_window_from_the_canaries(tmp_path, setup_time, hold_time, setup_ps, hold_ps):
    log = run(tmp_path, deck(setup_time=setup_time, hold_time=hold_time))
    assert figure(log, "flop_setup_ps") == pytest.approx(setup_ps, abs=1)
    assert figure(log, "flop_hold_ps") == pytest.approx(hold_ps, abs=1)
    assert figure(log, "ld_hold_e_ps") == pytest.approx(400 - hold_ps, abs=2)


def test_a_missing_ld_fails(tmp_path):
    log = run(tmp_path, deck(ld=False))
    assert "fewer than four edges" in log
    assert figure(log, "ld_setup_o_ps") < 0
    assert figure(log, "ld_hold_o_ps") < 0


def test_canaries_that_never_fail_fail(tmp_path):
    log = run(tmp_path, deck(setup_time=-1.0, hold_time=-1.0))
    assert "did not cross" in log
    assert figure(log, "ld_setup_e_ps") < -1e6
    assert figure(log, "ld_hold_o_ps") < -1e6
