# ==============================================================================
# test_core_loop.py   known answers for the core bench's loop settling
# ==============================================================================

import math
import re
import subprocess

import pytest

from conftest import ROOT
from test_benches import figure, run_ngspice

TE_PS   = 1000
NEXT_PS = 600
TAU_PS  = 40
START   = 300


# ------------------------------------------------------------------------------
# Settling arithmetic of the loop run
# ------------------------------------------------------------------------------

def settling_block():
    text = (ROOT / "benches" / "core.sp").read_text()
    first = text.index("* last sample outside the band")
    last = text.index("let settle = 1e12*(tset - te)", first)
    return text[first:text.index("\n", last)]


def settling_deck(source, v0=0.0, vfinal=None):
    """The bench's settling block on a known summer output, edge at 1 ns."""
    final = "meas tran vfinal find v(out) at=2.2n" if vfinal is None else f"let vfinal = {vfinal}"
    return f"""loop settling
{source}
rload out 0 1meg
.control
set num_threads=1
tran 1p 2.4n 0 1p
let dsum = v(out)
let te = {TE_PS}p
let tnext = te + {NEXT_PS}p
let v0 = {v0}
{final}
{settling_block()}
print settle
.endc
.end
"""


def step(size, start=START, tau=TAU_PS):
    """First-order step of the given size (V), starting start ps after the edge."""
    begin = (TE_PS + start) * 1e-12
    return f"bout out 0 V=time > {begin} ? {size}*(1 - exp(-(time - {begin})/{tau}p)) : 0"


def test_large_step_settles_to_five_percent(tmp_path):
    log = run_ngspice(settling_deck(step(0.02)), tmp_path)
    assert figure(log, "settle") == pytest.approx(START + TAU_PS * math.log(20), abs=1.5)


def test_small_step_settles_to_one_millivolt(tmp_path):
    log = run_ngspice(settling_deck(step(0.004)), tmp_path)
    assert figure(log, "settle") == pytest.approx(START + TAU_PS * math.log(4), abs=1.5)


def test_falling_step_reads_as_the_rising_one(tmp_path):
    rising = figure(run_ngspice(settling_deck(step(0.02)), tmp_path), "settle")
    falling = figure(run_ngspice(settling_deck(step(-0.02)), tmp_path), "settle")
    assert falling == pytest.approx(rising, abs=0.5)


@pytest.mark.parametrize("first, second", [(2e-3, 4e-3), (4e-3, 2e-3)])
def test_the_later_of_two_kicks_counts(tmp_path, first, second):
    """Two kicks on a flat output, 150 ps and 350 ps after the edge; the band is 1 mV."""
    kicks = " + ".join(f"{size}*exp(-((time - {(TE_PS + at) * 1e-12})/{TAU_PS}p)**2)"
                       for size, at in ((first, 150), (second, 350)))
    log = run_ngspice(settling_deck(f"bout out 0 V={kicks}", vfinal=0.0), tmp_path)
    assert figure(log, "settle") == pytest.approx(350 + TAU_PS * math.sqrt(math.log(second / 1e-3)), abs=1.5)


def test_an_output_still_moving_at_the_next_edge_runs_past_it(tmp_path):
    log = run_ngspice(settling_deck(step(0.02, start=550)), tmp_path)
    assert figure(log, "settle") > NEXT_PS


def test_a_flat_output_settles_at_the_edge(tmp_path):
    log = run_ngspice(settling_deck("vout out 0 0.01", v0=0.01), tmp_path)
    assert figure(log, "settle") == pytest.approx(0, abs=1e-6)


def test_a_missing_output_prints_no_settling(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(settling_deck("vout other 0 0.01").replace("let dsum = v(out)", "let dsum = v(gone)"))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert not re.search(r"(?m)^\s*settle\s*=\s*[-+0-9.]", done.stdout)
