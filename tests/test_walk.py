# ==============================================================================
# test_walk.py   walked sequences and clk_div measures of dr2_walk
# ==============================================================================

import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from model import picode

DECK = ROOT / "benches" / "dr2_walk.sp"
SOURCES = [ROOT / "benches" / "dr2_walk.sv", ROOT / "rtl" / "rx_walker.sv"]
LINES = [f"unit{line}" for line in range(16)] + ["sign0", "sign1"]
VDD = 1.8
PERIOD = 5000           # clk_div, ps
FIRST_EDGE = 2000       # first clk_div rising crossing, ps
EDGES = 76
HANDOVER = 51           # rising edge at which the second walker takes the lines

# arrival delays of the single-step run, ps, with 1 ps for unit0 as XSPICE needs
SPREAD = [1, 82, 165, 35, 118, 200, 71, 153, 24, 106, 188, 59, 141, 12, 94, 176, 47, 129]

HARNESS = f"""
`timescale 1ps/1ps
module harness;
    logic clk = 1'b0;
    logic [15:0] unit;
    logic [1:0] sign;
    logic window;
    dr2_walk dut (.clk(clk), .unit(unit), .sign(sign), .window(window));
    initial begin
        #{FIRST_EDGE - 1000} $display("edge %b %b %b", unit, sign, window);
        #1000;
        repeat ({EDGES}) begin
            clk = 1'b1;
            #1000 $display("edge %b %b %b", unit, sign, window);
            #{PERIOD // 2 - 1000} clk = 1'b0;
            #{PERIOD // 2};
        end
        $finish;
    end
endmodule
"""


def edge_time(edge):
    """The k-th clk_div rising crossing, ps."""
    return FIRST_EDGE + (edge - 1) * PERIOD


def levels(units, signs):
    return dict(zip(LINES, [int(bit) for bit in reversed(units)] + [int(bit) for bit in reversed(signs)]))


@pytest.fixture(scope="module")
def walk(tmp_path_factory):
    """Line levels and the window before the first clk_div rising edge and after each, from Icarus.

    Index k follows the k-th rising edge, as the wrapper counts them.
    """
    folder = tmp_path_factory.mktemp("walk")
    (folder / "harness.sv").write_text(HARNESS)
    subprocess.run(["iverilog", "-g2012", "-s", "harness", "-o", "harness.vvp", "harness.sv", *map(str, SOURCES)],
                   cwd=folder, check=True, capture_output=True, text=True)
    subprocess.run(["iverilog", "-g2012", "-s", "dr2_walk", "-o", "dr2_walk.vvp", *map(str, SOURCES)],
                   cwd=folder, check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", "harness.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    records = re.findall(r"(?m)^edge ([01]{16}) ([01]{2}) ([01])$", done.stdout)
    assert len(records) == EDGES + 1, done.stdout[-1000:]
    states = [levels(units, signs) for units, signs, _ in records]
    windows = [window == "1" for _, _, window in records]
    return states, windows, folder


def changes(states):
    """(edge, line, level) for each line that moved at an edge."""
    return [(edge, line, states[edge][line]) for edge in range(1, len(states))
            for line in LINES if states[edge][line] != states[edge - 1][line]]


# ------------------------------------------------------------------------------
# Sequences from rx_walker
# ------------------------------------------------------------------------------

# Out of a quadrant the unit line moves first and the sign a step later. At 0 the
# last unit has left Q, and at 16 the last unit has left I.
FIRST_WALK = ([("unit15", 1), ("sign1", 0)] + [(f"unit{line}", 0) for line in range(15)]
              + [("unit15", 0), ("sign0", 1)] + [(f"unit{line}", 1) for line in range(4)])
SECOND_WALK = [(f"unit{line}", 0) for line in range(8, 16)] + [("sign0", 1)]


def split(state):
    return [state[f"unit{line}"] for line in range(16)], [state["sign0"], state["sign1"]]


def test_walks_from_63_to_20_and_from_8_to_16(walk):
    states, _, _ = walk
    moves = changes(states)
    first = [(line, level) for edge, line, level in moves if edge < HANDOVER]
    second = [(line, level) for edge, line, level in moves if edge > HANDOVER]
    assert first[:2] == [("sign1", 1), ("unit15", 0)]
    assert first[2:] == FIRST_WALK
    assert second == SECOND_WALK
    assert picode.code_of(*split(states[HANDOVER - 1])) == 20
    assert picode.code_of(*split(states[HANDOVER])) == 8
    assert picode.code_of(*split(states[-1])) == 16


def test_every_state_between_steps_is_a_code(walk):
    states, _, _ = walk
    assert all(picode.code_of(*split(state)) is not None for state in states)


def test_one_line_every_second_edge_but_at_the_handover(walk):
    states, _, _ = walk
    moves = changes(states)
    for walk_edges in ([edge for edge, _, _ in moves if edge < HANDOVER], [edge for edge, _, _ in moves if edge > HANDOVER]):
        assert all(later - earlier == 2 for earlier, later in zip(walk_edges, walk_edges[1:]))
    assert sum(edge == HANDOVER for edge, _, _ in moves) == 13


def test_windows_hold_every_walked_step_and_leave_out_the_handover(walk):
    states, windows, _ = walk
    moves = changes(states)
    measured = [edge for edge in range(2, EDGES + 1) if windows[edge - 1] and windows[edge]]
    walked = {edge for edge, _, _ in moves} - {1, 3, HANDOVER}
    assert all(edge in measured and edge + 1 in measured for edge in walked)
    assert HANDOVER + 1 not in measured and HANDOVER + 2 not in measured
    assert len(measured) == 66


# ------------------------------------------------------------------------------
# The deck's bridges on an ideal clk_div
# ------------------------------------------------------------------------------

def walker_section():
    text = DECK.read_text()
    return text[text.index("aclk "):text.index(".options xtrtol")]


def test_the_deck_drives_the_lines_as_icarus_with_the_spread(walk):
    states, windows, folder = walk
    start = FIRST_EDGE - 25
    deck = "\n".join([
        "walker bridges on an ideal clk_div",
        f".param vdd={VDD}",
        f"vclk clk_div 0 pulse(0 {VDD} {start}p 50p 50p {PERIOD // 2 - 50}p {PERIOD}p)",
        walker_section().replace("$ROOT/build/cosim/dr2_walk.vvp", str(folder / "dr2_walk.vvp")),
        ".options xtrtol=7",
        ".control",
        "set num_threads=1",
        f"tran 1p {(FIRST_EDGE + EDGES * PERIOD) // 1000}n",
        "set wr_singlescale",
        "wrdata lines.txt " + " ".join(f"v({line})" for line in LINES + ["window"]),
        ".endc",
        ".end", ""])
    (folder / "bridges.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bridges.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-2000:]
    table = np.loadtxt(folder / "lines.txt")
    time_ps = table[:, 0] * 1e12

    for edge in range(EDGES + 1):
        row = np.searchsorted(time_ps, edge_time(edge) + 1000 if edge else FIRST_EDGE - 1000)
        seen = {line: int(table[row, column + 1] > VDD / 2) for column, line in enumerate(LINES)}
        assert seen == states[edge], f"edge {edge}"
        assert (table[row, len(LINES) + 1] > VDD / 2) == windows[edge]

    for edge, line, level in changes(states):
        column = table[:, LINES.index(line) + 1]
        since = np.searchsorted(time_ps, edge_time(edge))
        after = since + np.argmax((column[since:] > VDD / 2) == bool(level))
        crossing = np.interp(VDD / 2, *((column[after - 1:after + 1], time_ps[after - 1:after + 1]) if level
                                       else (column[after:after - 2:-1], time_ps[after:after - 2:-1])))
        expected = edge_time(edge) + 2 + SPREAD[LINES.index(line)] + 25
        assert crossing == pytest.approx(expected, abs=2), f"{line} at edge {edge}"


# ------------------------------------------------------------------------------
# Measures on known clk_div waveforms
# ------------------------------------------------------------------------------

def measure_section():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def ramps(name, node, edges, start=0):
    """PWL toggling at each edge time (ps), 50 ps ramps centred on the edges."""
    level, points = start, [(0.0, start)]
    for edge in edges:
        points += [(edge - 25, level), (edge + 25, 1 - level)]
        level = 1 - level
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.1f}p {value * VDD:g}" for time, value in points) + ")"


def clock(high=2400, changes_at=None, runt_after=None):
    """Rising and falling crossings of clk_div, ps.

    changes_at maps an edge to (rise shift, high time); runt_after puts a 300 ps pulse 600 ps after that
    edge's fall.
    """
    edges = []
    for edge in range(1, EDGES + 1):
        shift, width = (changes_at or {}).get(edge, (0, high))
        rise = edge_time(edge) + shift
        edges += [rise, rise + width]
        if edge == runt_after:
            edges += [rise + width + 600, rise + width + 900]
    return edges


def window_edges(opens=(3, 53), closes=(51, 73)):
    """The window's crossings, on the falling edge after each counted rising edge."""
    times = []
    for first, last in zip(opens, closes):
        times += [edge_time(first) + PERIOD // 2, edge_time(last) + PERIOD // 2]
    return times


def run_measures(tmp_path, clock_edges, windows=None):
    deck = "\n".join(["clk_div measures on known waveforms",
                      f"vdd vdd 0 {VDD}",
                      ramps("vclk", "clk_div", clock_edges),
                      ramps("vwin", "window", window_edges() if windows is None else windows),
                      measure_section(), ".end", ""])
    (tmp_path / "measures.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "measures.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figure(log, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    assert match, f"no {name} in the ngspice log"
    return float(match[1])


def test_an_even_clock(tmp_path):
    log = run_measures(tmp_path, clock())
    assert "rror" not in log
    assert figure(log, "clkdiv_periods") == 66
    assert figure(log, "clkdiv_high_min_ps") == pytest.approx(2400, abs=0.5)
    assert figure(log, "clkdiv_low_min_ps") == pytest.approx(2600, abs=0.5)
    assert figure(log, "clkdiv_period_min_ps") == pytest.approx(5000, abs=0.5)
    assert figure(log, "clkdiv_period_max_ps") == pytest.approx(5000, abs=0.5)
    assert len(re.findall(r"(?m)^clkdiv_period_ps = ", log)) == 66


# Edge 20 lies in the first window and edge 60 in the second.
@pytest.mark.parametrize("short_high, late_edge", [(20, 60), (60, 20)])
def test_the_worst_of_each_window_in_both_orders(tmp_path, short_high, late_edge):
    changes_at = {short_high: (0, 2100), late_edge: (400, 2400)}
    log = run_measures(tmp_path, clock(changes_at=changes_at))
    assert "rror" not in log
    assert figure(log, "clkdiv_high_min_ps") == pytest.approx(2100, abs=0.5)
    assert figure(log, "clkdiv_low_min_ps") == pytest.approx(2200, abs=0.5)
    assert figure(log, "clkdiv_period_min_ps") == pytest.approx(4600, abs=0.5)
    assert figure(log, "clkdiv_period_max_ps") == pytest.approx(5400, abs=0.5)


def test_a_runt_in_a_window_is_caught(tmp_path):
    log = run_measures(tmp_path, clock(runt_after=30))
    assert figure(log, "clkdiv_periods") == 67
    assert figure(log, "clkdiv_high_min_ps") == pytest.approx(300, abs=0.5)
    assert figure(log, "clkdiv_low_min_ps") == pytest.approx(600, abs=0.5)
    assert figure(log, "clkdiv_period_min_ps") == pytest.approx(2000, abs=0.5)


def test_a_runt_at_the_handover_is_left_out(tmp_path):
    log = run_measures(tmp_path, clock(runt_after=52))
    assert figure(log, "clkdiv_periods") == 66
    assert figure(log, "clkdiv_high_min_ps") == pytest.approx(2400, abs=0.5)
    assert figure(log, "clkdiv_period_min_ps") == pytest.approx(5000, abs=0.5)


def test_a_missing_window_fails(tmp_path):
    log = run_measures(tmp_path, clock(), windows=[])
    assert re.search(r"meas tran open1 .* failed", log)
    assert not re.search(r"(?m)^clkdiv_period_ps = ", log)


def test_a_missing_second_window_fails(tmp_path):
    log = run_measures(tmp_path, clock(), windows=window_edges(opens=(3,), closes=(51,)))
    assert re.search(r"meas tran open2 .* failed", log)
    assert len(re.findall(r"(?m)^clkdiv_period_ps = ", log)) == 47


def test_a_clock_that_stops_inside_a_window_fails(tmp_path):
    log = run_measures(tmp_path, clock()[:2 * 60])
    assert re.search(r"meas tran rise_b .* failed", log)
    assert len(re.findall(r"(?m)^clkdiv_period_ps = ", log)) == 47 + 6


def test_a_stopped_clock_fails(tmp_path):
    log = run_measures(tmp_path, [])
    assert re.search(r"meas tran rise_a .* failed", log)
    assert not re.search(r"(?m)^clkdiv_period_ps = ", log)


def test_the_deck_reads_the_walker_that_make_builds():
    makefile = (ROOT / "Makefile").read_text()
    built = re.search(r"(?m)^WALK\s*:=\s*(\S+)", makefile)[1]
    assert f'sim_args=["$ROOT/{built}"]' in DECK.read_text()
