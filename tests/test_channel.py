# ==============================================================================
# test_channel.py   backplane model, netlist and parameter checks
# ==============================================================================

import copy
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import channel

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "model" / "backplane.toml"
CASES = ROOT / "tests" / "cases"

LOSS_TARGET = 14.0           # dB, differential, at 800 MHz
LOSS_TOLERANCE = 0.3         # dB
UI = 625e-12
EDGE = 60e-12


@pytest.fixture(scope="module")
def params():
    return channel.load(PARAMS)


@pytest.fixture(scope="module")
def stages(params):
    return channel.leg_stages(params)


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def run_ngspice(folder, params, stages, analysis, rows):
    """Drive the written netlist differentially between 50 ohm terminations.

    Each side gets a 1 V source behind 50 ohm with opposite sign, so the
    differential output is Sdd21 (AC) or the unit pulse response (transient).
    Returns the rows that wrdata wrote; a failed run or short file fails.
    """
    netlist = folder / "backplane.spice"
    channel.write_netlist(params, netlist, stages)
    data = folder / "result.txt"
    deck = folder / "deck.sp"
    deck.write_text(f"""backplane check
.include {netlist}
{analysis["sources"]}
Rsp sp inp 50
Rsn sn inn 50
Xchannel inp inn outp outn backplane
Rlp outp 0 50
Rln outn 0 50
.control
set num_threads=1
{analysis["command"]}
let vod = v(outp) - v(outn)
wrdata {data} vod
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed:\n{log}"
    assert "error" not in log.lower(), f"ngspice reported an error:\n{log}"
    assert data.exists(), f"ngspice wrote no data:\n{log}"
    values = np.loadtxt(data, ndmin=2)
    assert values.shape[0] == rows, f"expected {rows} rows, got {values.shape[0]}"
    assert np.all(np.isfinite(values))
    return values


def test_ngspice_loss_at_800mhz(tmp_path, params, stages):
    analysis = {"sources": "Vp sp 0 dc 0 ac 1\nVn sn 0 dc 0 ac 1 180",
                "command": "ac lin 300 10meg 3000meg"}
    values = run_ngspice(tmp_path, params, stages, analysis, 300)
    frequency, sdd21 = values[:, 0], values[:, 1] + 1j * values[:, 2]

    index = np.argmin(np.abs(frequency - 800e6))
    assert abs(frequency[index] - 800e6) < 1.0
    loss = -20 * np.log10(abs(sdd21[index]))
    assert abs(loss - LOSS_TARGET) <= LOSS_TOLERANCE, f"{loss:.3f} dB at 800 MHz"

    # the ABCD model must be exactly this netlist
    model = channel.s21(params, frequency, stages).s[:, 1, 0]
    assert np.max(np.abs(sdd21 - model) / np.abs(model)) < 1e-4


def test_ngspice_pulse_matches_fft(tmp_path, params, stages):
    edges = f"0 {EDGE:g} {EDGE:g} {UI - EDGE:g} 1"
    analysis = {"sources": f"Vp sp 0 pulse(0 1 {edges})\nVn sn 0 pulse(0 -1 {edges})",
                "command": "tran 2p 20n 0 2p\nlinearize v(outp) v(outn)"}
    values = run_ngspice(tmp_path, params, stages, analysis, 10001)
    time, voltage = values[:, 0], values[:, 1]

    model_time, model_voltage = channel.pulse_response(params, ui=UI, edge=EDGE, dt=1e-12, stages=stages)
    model_peak = np.argmax(model_voltage)
    peak = np.argmax(voltage)
    assert 0.2 < model_voltage[model_peak] < 0.6
    assert 7.5e-9 < model_time[model_peak] < 9.5e-9
    assert abs(voltage[peak] - model_voltage[model_peak]) <= 0.02 * model_voltage[model_peak]
    assert abs(time[peak] - model_time[model_peak]) <= 10e-12

    error = voltage - np.interp(time, model_time, model_voltage)
    assert np.sqrt(np.mean(error ** 2)) <= 0.005 * model_voltage[model_peak]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def lossless(params):
    plain = copy.deepcopy(params)
    plain["line"].update(resistance_dc=0.0, resistance_skin=0.0, loss_tangent=0.0)
    plain["connector"].update(inductance=0.0, capacitance=0.0)
    return plain


def test_lossless_line_has_unit_gain_and_delay(params):
    plain = lossless(params)
    frequency = np.array([100e6, 800e6, 2.5e9])
    s21 = channel.line_s21(plain, frequency).s[:, 1, 0]
    assert np.allclose(np.abs(s21), 1.0, atol=1e-9)

    # 1.2 m at c / 2
    delay = 8.005538e-9
    assert channel.delay(plain) == pytest.approx(delay, rel=1e-5)
    expected = np.exp(-2j * np.pi * frequency * delay)
    assert np.allclose(s21, expected, atol=1e-4)


def test_matched_line_loss(params):
    frequency = np.array([1e9])

    # conductor only, R l / (2 Z0) in Np
    conductor = lossless(params)
    conductor["line"]["resistance_dc"] = 10.0
    loss = -20 * np.log10(abs(channel.line_s21(conductor, frequency).s[0, 1, 0]))
    assert loss == pytest.approx(1.0423, rel=0.01)

    # dielectric only, pi f sqrt(er) tan(delta) l / c in Np
    dielectric = lossless(params)
    dielectric["line"]["loss_tangent"] = 0.02
    loss = -20 * np.log10(abs(channel.line_s21(dielectric, frequency).s[0, 1, 0]))
    assert loss == pytest.approx(4.3691, rel=0.01)


def test_pulse_response_of_a_pure_delay(params):
    stages = [channel.Stage("T", (params["system"]["termination"], 1e-9))]
    time, voltage = channel.pulse_response(params, ui=UI, edge=EDGE, dt=1e-12, span=8e-9, stages=stages)

    def at(instant):
        return np.interp(instant, time, voltage)

    assert at(1e-9 + EDGE / 2) == pytest.approx(0.5, abs=0.01)
    assert at(1e-9 + EDGE + (UI - EDGE) / 2) == pytest.approx(1.0, abs=0.01)
    assert at(1e-9 + EDGE / 2 + UI) == pytest.approx(0.5, abs=0.01)
    assert abs(at(0.9e-9)) < 0.01
    assert abs(at(1e-9 + UI + EDGE + 0.1e-9)) < 0.01


# ------------------------------------------------------------------------------
# Fit and netlist
# ------------------------------------------------------------------------------

def test_ladder_follows_line(params, stages):
    frequency = np.linspace(10e6, 3e9, 300)
    line = -20 * np.log10(np.abs(channel.line_s21(params, frequency).s[:, 1, 0]))
    netlist = -20 * np.log10(np.abs(channel.s21(params, frequency, stages).s[:, 1, 0]))
    assert np.max(np.abs(netlist - line)) < 0.3

    # the dual shunt branches keep both ends near 50 ohm
    reflection = channel.s21(params, frequency, stages).s
    assert np.max(np.abs(reflection[:, 0, 0])) < 10 ** (-11 / 20)
    assert np.max(np.abs(reflection[:, 1, 1])) < 10 ** (-11 / 20)

    lumped = [stage for stage in stages if stage.kind != "T"]
    assert channel.element_count(stages) <= 80
    assert sum(stage.kind == "T" for stage in stages) == 1
    assert all(value > 0 for stage in lumped for value in stage.values)


def test_netlist_dc_loss_and_delay(params, stages):
    # DC, series resistance only: 2 Z0 / (2 Z0 + 9.6 ohm)
    dc = abs(channel.s21(params, np.array([0.0]), stages).s[0, 1, 0])
    assert dc == pytest.approx(100 / 109.6, rel=1e-3)

    def group_delay(network):
        phase = np.unwrap(np.angle(network.s[:, 1, 0]))
        return -(phase[2] - phase[0]) / (2 * np.pi * (network.f[2] - network.f[0]))

    frequency = np.array([799e6, 800e6, 801e6])
    line = group_delay(channel.line_s21(params, frequency))
    netlist = group_delay(channel.s21(params, frequency, stages))
    assert line == pytest.approx(8.05e-9, abs=50e-12)
    assert abs(netlist - line) < 50e-12


def test_netlist_header_and_ports(tmp_path, params, stages):
    path = tmp_path / "backplane.spice"
    channel.write_netlist(params, path, stages)
    text = path.read_text()
    assert "generated by model/channel.py" in text.splitlines()[1]
    assert ".subckt backplane inp inn outp outn" in text
    assert text.count("rel=10") == 1


def test_command_line(tmp_path, capsys):
    netlist = tmp_path / "backplane.spice"
    plot = tmp_path / "channel_loss.png"
    assert channel.main(["--params", str(PARAMS), "--netlist", str(netlist), "--plot", str(plot)]) == 0
    assert netlist.exists()
    assert 0 < plot.stat().st_size < 100_000
    assert "=" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, key", [
    ("backplane_missing.toml",  "line.loss_tangent"),
    ("backplane_garbled.toml",  "line.resistance_skin"),
    ("backplane_text.toml",     "line.permittivity"),
    ("backplane_negative.toml", "connector.capacitance"),
    ("backplane_unknown.toml",  "ladder.fit_step"),
])
def test_bad_parameter_file_names_its_key(case, key):
    with pytest.raises(ValueError, match=f"'{key}'"):
        channel.load(CASES / case)


def test_command_line_rejects_bad_file(tmp_path, capsys):
    netlist = tmp_path / "backplane.spice"
    status = channel.main(["--params", str(CASES / "backplane_missing.toml"), "--netlist", str(netlist)])
    assert status != 0
    assert "line.loss_tangent" in capsys.readouterr().err
    assert not netlist.exists()
