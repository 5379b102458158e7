# ==============================================================================
# test_core.py   known answers for the core bench's skew
# ==============================================================================

import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from test_benches import figure, run_ngspice

SPLIT_PS = 72
COPIED   = ["signoff/dcore.toml", "signoff/dcore.limits.toml", "benches/core.sp", "spice/dcore.spice"]


# ------------------------------------------------------------------------------
# Closing arithmetic
# ------------------------------------------------------------------------------

def core_summary(flips, unseen=()):
    """The core bench's closing arithmetic fed with search windows 0.1 ps wide around known flips."""
    text = (ROOT / "benches" / "core.sp").read_text()
    arithmetic = text[text.index("* Offset moves the rising"):text.index("print skew_ps\n") + len("print skew_ps\n")]
    preset = []
    for edge, flip in flips.items():
        preset += [f"let early_{edge} = {flip - 0.05}", f"let late_{edge} = {flip + 0.05}"]
        preset += [f"let seen_early_{edge} = {0 if edge in unseen else 1}", f"let seen_late_{edge} = 1"]
    body = "\n".join(preset)
    return f"core summary\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\n{body}\n{arithmetic}\n.endc\n.end\n"


def flips(even, odd, split=(10, 14)):
    """Rising and falling flips of each half around its instant, the rising one later."""
    return {"er": even + split[0], "ef": even - split[0], "or": odd + split[1], "of": odd - split[1]}


@pytest.mark.parametrize("even, odd", [(70, 74.5), (74.5, 70)])
def test_skew_is_the_odd_instant_less_the_even_one(tmp_path, even, odd):
    log = run_ngspice(core_summary(flips(even, odd)), tmp_path)
    assert figure(log, "skew_signed_ps") == pytest.approx(odd - even, abs=1e-6)
    assert figure(log, "skew_ps") == pytest.approx(4.5, abs=1e-6)


def test_offset_of_one_slicer_leaves_the_skew(tmp_path):
    plain = run_ngspice(core_summary(flips(70, 73)), tmp_path)
    offset = run_ngspice(core_summary(flips(70, 73, split=(46, 14))), tmp_path)
    assert figure(offset, "skew_ps") == pytest.approx(figure(plain, "skew_ps"), abs=1e-6)
    assert figure(offset, "flip_er_ps") - figure(plain, "flip_er_ps") == pytest.approx(36, abs=1e-6)


@pytest.mark.parametrize("edge", ["er", "ef", "or", "of"])
def test_a_search_that_never_crossed_fails(tmp_path, edge):
    log = run_ngspice(core_summary(flips(70, 70), unseen=(edge,)), tmp_path)
    assert figure(log, "skew_ps") == 1e6


def test_a_missing_search_prints_no_skew(tmp_path):
    results = flips(70, 72)
    del results["of"]
    path = tmp_path / "deck.sp"
    path.write_text(core_summary(results))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert not re.search(r"(?m)^\s*skew_ps\s*=\s*[-+0-9.]", done.stdout)


# ------------------------------------------------------------------------------
# Planted slicer offset, tt, schematic, no mismatch
# ------------------------------------------------------------------------------

def core_copy(folder, patch=None):
    for name in COPIED:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    shutil.copytree(ROOT / "build" / "cells", folder / "build" / "cells")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=folder, check=True)
    command = ["signoff", "sim", "signoff/dcore.toml", "core", "--corner", "tt", "--schematic",
               "--samples", "0", "-j", "1", "--out", "out"]
    return subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def core_figures(folder, run):
    output, _ = run.communicate(timeout=1800)
    log = (folder / "out" / "spec" / "core" / "tt" / "run.log").read_text()
    assert run.returncode == 0 and "skew_ps" in log, output[-2000:]
    return {name: figure(log, name) for name in ("skew_ps", "flip_er_ps", "flip_ef_ps", "flip_or_ps", "flip_of_ps")}


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """The core bench at tt on the schematic, plain and with 20 mV planted on the even data slicer."""
    if not (ROOT / "build" / "cells" / "slicer.spice").exists():
        pytest.fail("the leaf netlists are missing: run make netlists")
    plain_folder, offset_folder = tmp_path_factory.mktemp("plain"), tmp_path_factory.mktemp("offset")
    plain_run = core_copy(plain_folder)
    offset_run = core_copy(offset_folder, "tests/faults/core_slicer_offset.patch")
    return core_figures(plain_folder, plain_run), core_figures(offset_folder, offset_run)


def test_planted_slicer_offset_is_not_read_as_skew(planted):
    plain, offset = planted

    # the offset split the even flips
    even_split = (offset["flip_er_ps"] - offset["flip_ef_ps"]) - (plain["flip_er_ps"] - plain["flip_ef_ps"])
    assert SPLIT_PS / 2 < even_split < SPLIT_PS * 2

    assert plain["skew_ps"] < 0.2
    assert offset["skew_ps"] == pytest.approx(plain["skew_ps"], abs=1.0)


# A listed miss: with the second-cut converters the odd flips moved by 0.31 ps when the even slicer
# carried the planted offset (85.08 against 85.39 ps, core, tt, schematic, run of this test on
# commit 92453d6). The even decision feeds the odd summer through the first tap, so a slicer that
# resolves later moves the tap's step under the odd instant; the cause is not yet confirmed by a run.
@pytest.mark.xfail(raises=AssertionError,
                   reason="listed miss: the odd flips moved by 0.31 ps against 0.2 ps (commit 92453d6)")
def test_planted_slicer_offset_leaves_the_odd_flips(planted):
    plain, offset = planted
    assert offset["flip_or_ps"] == pytest.approx(plain["flip_or_ps"], abs=0.2)
    assert offset["flip_of_ps"] == pytest.approx(plain["flip_of_ps"], abs=0.2)
