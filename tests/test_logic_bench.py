# ==============================================================================
# test_logic_bench.py   verdicts of the logic bench
# ==============================================================================

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tb"))

import bench  # noqa: E402
import standin  # noqa: E402

# ------------------------------------------------------------------------------
# Verdicts and listed misses
# ------------------------------------------------------------------------------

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
    path.write_text("# header\nverilator normal\n")
    with pytest.raises(bench.BenchError):
        bench.known_misses(path)
    path.write_text("verilator normal the model's eye is shut\nicarus reset outputs held at x\n")
    assert bench.known_misses(path) == {"icarus": {"reset": "outputs held at x"},
                                        "verilator": {"normal": "the model's eye is shut"}}


def test_miss_of_unknown_simulator_or_case_fails(tmp_path):
    path = tmp_path / "misses"
    path.write_text("nokit normal a reason\n")
    with pytest.raises(bench.BenchError):
        bench.known_misses(path)
    path.write_text("verilator normal_case a reason\n")
    with pytest.raises(bench.BenchError):
        bench.known_misses(path)


def test_listed_misses_file_reads():
    misses = bench.known_misses()
    assert set(misses) == set(bench.SIMULATORS)


# ------------------------------------------------------------------------------
# Rows over both simulators
# ------------------------------------------------------------------------------

def verdict(unknown=0, calfail=1, unlisted=0, passed=25):
    return {"unknown": unknown, "calfail": calfail, "unlisted": unlisted, "passed": passed}


def test_rows_add_failures_and_need_calfail_on_both():
    cases = bench.CASES
    rows = bench.figures({"icarus": verdict(unknown=2, unlisted=1, passed=24),
                          "verilator": verdict(calfail=0, unlisted=3, passed=22)}, cases)
    assert rows["unknown_outputs"] == 2
    assert rows["unlisted_failures"] == 4
    assert rows["unlisted_failures_icarus"] == 1 and rows["unlisted_failures_verilator"] == 3
    assert rows["calfail_reported"] == 0
    assert rows["calfail_reported_icarus"] == 1 and rows["calfail_reported_verilator"] == 0
    assert rows["cases_passed_icarus"] == 24 and rows["cases_passed_verilator"] == 22
    assert rows["cases"] == len(cases)

    rows = bench.figures({"icarus": verdict(calfail=0), "verilator": verdict()}, cases)
    assert rows["calfail_reported"] == 0
    rows = bench.figures({"icarus": verdict(), "verilator": verdict(unknown=None)}, cases)
    assert rows["calfail_reported"] == 1 and rows["unlisted_failures"] == 0


def test_rows_need_the_icarus_reset_case():
    with pytest.raises(bench.BenchError):
        bench.figures({"icarus": verdict(unknown=None), "verilator": verdict()}, bench.CASES)


def fake_results(failing, ready_us=207.06):
    results = []
    for name in bench.CASES:
        result = {"case": name, "passed": name not in failing}
        if name == "reset":
            result["unknown_outputs"] = 0
        if name == "normal":
            result["ready_us"] = ready_us
        results.append(result)
    return results


def rows_of(text):
    rows = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            rows[name] = value
    return rows


def test_printed_rows(tmp_path, monkeypatch, capsys):
    def simulate(folder, cases, environment, simulator):
        if simulator == "icarus":
            return fake_results(["timeout_cal"]), {"build_cpu_s": 1.0, "cpu_s": 3.0}
        return fake_results(["normal", "idle_hold"], ready_us=190.0), {"build_cpu_s": 20.0, "cpu_s": 45.0}

    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "known_misses", lambda: {"icarus": {}, "verilator": {"idle_hold": "a reason"}})
    monkeypatch.setattr(sys, "argv", ["bench.py", str(tmp_path)])
    bench.main()
    output = capsys.readouterr().out
    rows = rows_of(output)
    assert rows["unlisted_failures"] == "2"
    assert rows["unlisted_failures_icarus"] == "1" and rows["unlisted_failures_verilator"] == "1"
    assert rows["cases_passed_icarus"] == str(len(bench.CASES) - 1)
    assert rows["cases_passed_verilator"] == str(len(bench.CASES) - 2)
    assert rows["calfail_reported"] == "1" and rows["unknown_outputs"] == "0"
    assert rows["ready_us"] == "207.1" and rows["ready_us_verilator"] == "190.0"
    assert rows["cpu_s_verilator"] == "45.0" and rows["build_cpu_s_icarus"] == "1.0"
    assert "verilator case idle_hold: listed miss (a reason)" in output
    assert "icarus case timeout_cal: FAIL" in output


def test_broken_simulator_fails_every_case(tmp_path, monkeypatch, capsys):
    def simulate(folder, cases, environment, simulator):
        if simulator == "verilator":
            raise RuntimeError("Command failed with return code: 1")
        return fake_results([]), {"build_cpu_s": 1.0, "cpu_s": 3.0}

    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "known_misses", lambda: {"icarus": {}, "verilator": {}})
    monkeypatch.setattr(sys, "argv", ["bench.py", str(tmp_path)])
    bench.main()
    captured = capsys.readouterr()
    rows = rows_of(captured.out)
    assert rows["unlisted_failures_verilator"] == str(len(bench.CASES))
    assert rows["unlisted_failures"] == str(len(bench.CASES))
    assert rows["cases_passed_verilator"] == "0" and rows["calfail_reported"] == "0"
    assert "cpu_s_verilator" not in rows
    assert "verilator: Command failed" in captured.err


def test_results_read_and_garbled_fail(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text('{"case": "reset", "passed": true, "unknown_outputs": 3}\n\n{"case": "normal", "passed": false}\n')
    assert bench.read_results(path) == [{"case": "reset", "passed": True, "unknown_outputs": 3},
                                        {"case": "normal", "passed": False}]
    for text in ('{"case": "reset", "passed": tr', '{"case": "reset"}', '{"passed": true}', '[1, 2]',
                 '{"case": "reset", "passed": 1}'):
        path.write_text(text + "\n")
        with pytest.raises(bench.BenchError):
            bench.read_results(path)


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, ["reset"], {}, "nokit")


# ------------------------------------------------------------------------------
# Verilator's lint on the logic and its harness
# ------------------------------------------------------------------------------

def lint(*arguments):
    command = ["verilator", "--lint-only", "--timing", "--timescale", "1ns/1ps", *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_rtl_lint_clean_with_every_warning():
    found = lint("-Wall", "--top-module", "rx_ctrl", *[str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))])
    assert found.returncode == 0, found.stderr


def test_harness_lint_clean():
    found = lint("--top-module", "tb_top", str(bench.CONTROL), *[str(path) for path in bench.SOURCES])
    assert found.returncode == 0, found.stderr


def test_lint_catches_a_width_fault(tmp_path):
    source = (ROOT / "rtl" / "rx_prbs_gen.sv").read_text()
    broken = tmp_path / "rx_prbs_gen.sv"
    broken.write_text(source.replace("logic [5:0] first7;", "logic [6:0] first7;"))
    found = lint("-Wall", "--top-module", "rx_prbs_gen", str(broken))
    assert found.returncode != 0 and "WIDTH" in found.stderr


# ------------------------------------------------------------------------------
# Stand-in link
# ------------------------------------------------------------------------------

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
