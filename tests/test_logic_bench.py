# ==============================================================================
# test_logic_bench.py   verdicts of the logic bench
# ==============================================================================

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tb"))

import bench  # noqa: E402
import standin  # noqa: E402


def test_every_case_must_record_and_pass():
    results = [{"case": "reset", "passed": True, "unknown_outputs": 0},
               {"case": "calfail_high", "passed": True}, {"case": "calfail_low", "passed": False},
               {"case": "normal", "passed": False}]
    cases = ["reset", "normal", "calfail_high", "calfail_low", "timeout_cal"]
    lines, unknown, calfail, unlisted = bench.judge(results, cases, {})
    assert unknown == 0
    assert calfail == 0
    assert unlisted == 3          # normal, calfail_low, and timeout_cal with no record
    assert any("timeout_cal: FAIL (no record)" in line for line in lines)


def test_listed_miss_does_not_count():
    results = [{"case": "reset", "passed": True, "unknown_outputs": 2}, {"case": "normal", "passed": False}]
    lines, unknown, _, unlisted = bench.judge(results, ["reset", "normal"], {"normal": "a known reason"})
    assert unknown == 2
    assert unlisted == 0
    assert "listed miss (a known reason)" in lines[1]


def test_miss_without_reason_fails(tmp_path):
    path = tmp_path / "misses"
    path.write_text("# header\nnormal\n")
    with pytest.raises(bench.BenchError):
        bench.known_misses(path)
    path.write_text("normal the model's eye is shut\n")
    assert bench.known_misses(path) == {"normal": "the model's eye is shut"}


def test_standin_figures():
    link = standin.build(ROOT / "tests" / "cases" / "link_tt.toml")
    pulse = link.pulses[4]
    peak = int(pulse.argmax())
    step = int(round(link.ui / (link.pulse_time[1] - link.pulse_time[0])))
    assert pulse[peak] == pytest.approx(0.120, abs=1e-4)
    assert pulse[peak + step] == pytest.approx(0.040, abs=1e-4)
    assert link.trim[0, 1] - link.trim[0, 0] == pytest.approx(-1.8e-3)
    assert link.threshold[1] == pytest.approx(2.5e-3) and link.threshold[127] == pytest.approx(-2.5e-3)
    assert link.tap_weights[-1] == pytest.approx(0.140)
    steps = (link.instants[1:, 0] - link.instants[:-1, 0]) % (2 * link.ui)
    assert steps == pytest.approx(19.53e-12, abs=0.01e-12)


def test_standin_missing_figure_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "link_tt.toml").read_text()
    broken = tmp_path / "link.toml"
    broken.write_text(text.replace("noise_mv", "noise_uv"))
    with pytest.raises(ValueError):
        standin.build(broken)
    broken.write_text(text.replace("main_mv      = 120.0", "main_mv      = [120.0]"))
    with pytest.raises((ValueError, TypeError)):
        standin.build(broken)
