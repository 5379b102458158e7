# ==============================================================================
# channel.py   backplane RLGC model, ladder fit and netlist
# ==============================================================================

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf
from scipy import optimize

LIGHT_SPEED = 299792458.0

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# Each key is a real number (at least zero, or above zero) or a count of one or more.
SCHEMA = {
    "line": {
        "length":          "positive",
        "impedance":       "positive",
        "permittivity":    "positive",
        "loss_tangent":    "nonnegative",
        "resistance_dc":   "nonnegative",
        "resistance_skin": "nonnegative",
    },
    "connector": {
        "inductance":      "nonnegative",
        "capacitance":     "nonnegative",
    },
    "ladder": {
        "sections":        "count",
        "corners":         "count",
        "fit_start":       "positive",
        "fit_stop":        "positive",
    },
    "system": {
        "termination":     "positive",
        "frequency":       "positive",
    },
}


def _syntax_error(path, text, error):
    """Name the key on the line where the TOML parser stopped."""
    found = re.search(r"line (\d+)", str(error))
    lines = text.splitlines()
    if not found or not 0 < int(found.group(1)) <= len(lines):
        return ValueError(f"{path}: {error}")
    number = int(found.group(1))
    key = lines[number - 1].split("=")[0].strip()
    for previous in reversed(lines[:number - 1]):
        header = re.match(r"\s*\[([^\]]+)\]", previous)
        if header:
            key = f"{header.group(1).strip()}.{key}"
            break
    return ValueError(f"{path}: parameter '{key}' is garbled on line {number} ({error})")


def check(params, source="parameters"):
    """Raise ValueError naming the first missing, unknown or bad key."""
    for section in params:
        if section not in SCHEMA:
            raise ValueError(f"{source}: unknown section '{section}'")
    for section, keys in SCHEMA.items():
        table = params.get(section)
        if not isinstance(table, dict):
            raise ValueError(f"{source}: missing section '{section}'")
        for key in table:
            if key not in keys:
                raise ValueError(f"{source}: unknown parameter '{section}.{key}'")
        for key, rule in keys.items():
            name = f"{section}.{key}"
            if key not in table:
                raise ValueError(f"{source}: missing parameter '{name}'")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{source}: parameter '{name}' must be a number, not {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{source}: parameter '{name}' must be finite, not {value!r}")
            if rule == "count" and (not isinstance(value, int) or value < 1):
                raise ValueError(f"{source}: parameter '{name}' must be a whole number of at least 1, not {value!r}")
            if rule == "positive" and value <= 0:
                raise ValueError(f"{source}: parameter '{name}' must be above zero, not {value!r}")
            if rule == "nonnegative" and value < 0:
                raise ValueError(f"{source}: parameter '{name}' must not be negative, not {value!r}")
    if params["ladder"]["fit_stop"] <= params["ladder"]["fit_start"]:
        raise ValueError(f"{source}: parameter 'ladder.fit_stop' must be above 'ladder.fit_start'")
    if params["ladder"]["corners"] > params["ladder"]["sections"]:
        raise ValueError(f"{source}: parameter 'ladder.corners' must not exceed 'ladder.sections'")


def load(path):
    """Read and check a backplane parameter file."""
    text = Path(path).read_text()
    try:
        params = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise _syntax_error(path, text, error) from None
    check(params, str(path))
    return params


# ------------------------------------------------------------------------------
# Two-port algebra
# ------------------------------------------------------------------------------

def _abcd(a, b, c, d):
    shape = np.broadcast(a, b, c, d).shape
    matrix = np.empty(shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = a
    matrix[..., 0, 1] = b
    matrix[..., 1, 0] = c
    matrix[..., 1, 1] = d
    return matrix


def _series(impedance):
    return _abcd(1.0, impedance, 0.0, 1.0)


def _shunt(admittance):
    return _abcd(1.0, 0.0, admittance, 1.0)


def _uniform_line(gamma_length, impedance):
    return _abcd(np.cosh(gamma_length), impedance * np.sinh(gamma_length),
                 np.sinh(gamma_length) / impedance, np.cosh(gamma_length))


def _transmission(abcd, termination):
    """S21 of an ABCD two-port between equal resistive terminations."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2.0 / (a + b / termination + c * termination + d)


def _network(frequency, abcd, termination, name):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=skrf.network.a2s(abcd, termination), z0=termination, name=name)


# ------------------------------------------------------------------------------
# Continuous line
# ------------------------------------------------------------------------------

def velocity(params):
    return LIGHT_SPEED / math.sqrt(params["line"]["permittivity"])


def delay(params):
    """Lossless delay of the trace alone."""
    return params["line"]["length"] / velocity(params)


def rlgc(params, frequency):
    """R, L, G and C per metre of one leg."""
    line = params["line"]
    frequency = np.asarray(frequency, dtype=float)
    inductance = line["impedance"] / velocity(params)
    capacitance = 1.0 / (line["impedance"] * velocity(params))
    resistance = line["resistance_dc"] + line["resistance_skin"] * np.sqrt(frequency)
    conductance = 2 * np.pi * frequency * capacitance * line["loss_tangent"]
    return resistance, inductance, conductance, capacitance


def _trace_abcd(params, frequency):
    resistance, inductance, conductance, capacitance = rlgc(params, frequency)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    series = resistance + 1j * omega * inductance
    shunt = conductance + 1j * omega * capacitance
    gamma = np.sqrt(series * shunt)
    impedance = np.sqrt(series / shunt)
    return _uniform_line(gamma * params["line"]["length"], impedance)


def _connector_abcd(params, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    half = _series(1j * omega * params["connector"]["inductance"] / 2)
    return half @ _shunt(1j * omega * params["connector"]["capacitance"]) @ half


def line_s21(params, frequency):
    """One leg of the continuous line with its connectors, f > 0 only.

    The legs are uncoupled, so this is also the differential Sdd21 in a
    system of twice the termination.
    """
    connector = _connector_abcd(params, frequency)
    abcd = connector @ _trace_abcd(params, frequency) @ connector
    return _network(frequency, abcd, params["system"]["termination"], "line")


# ------------------------------------------------------------------------------
# Ladder fit
# ------------------------------------------------------------------------------

class Stage(NamedTuple):
    """One element group of a leg: R, L, RL (parallel, in series), C, RC (series, in shunt) or T."""
    kind: str
    values: tuple


def _stage_abcd(stage, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    s = 1j * omega
    if stage.kind == "R":
        return _series(stage.values[0] + 0 * s)
    if stage.kind == "L":
        return _series(s * stage.values[0])
    if stage.kind == "RL":
        resistance, inductance = stage.values
        return _series(resistance * s * inductance / (resistance + s * inductance))
    if stage.kind == "C":
        return _shunt(s * stage.values[0])
    if stage.kind == "RC":
        resistance, capacitance = stage.values
        return _shunt(s * capacitance / (1 + s * resistance * capacitance))
    if stage.kind == "T":
        impedance, time = stage.values
        return _uniform_line(s * time, impedance)
    raise ValueError(f"unknown stage kind '{stage.kind}'")


def _cascade(stages, frequency):
    abcd = _series(np.zeros(np.shape(frequency), dtype=complex))
    for stage in stages:
        abcd = abcd @ _stage_abcd(stage, frequency)
    return abcd


def _rounded(value):
    """Six significant digits, exactly as the netlist carries them."""
    return float(f"{value:.6g}")


def _rounded_stages(stages):
    return [Stage(stage.kind, tuple(_rounded(value) for value in stage.values)) for stage in stages]


def _ladder(params, resistances, corners):
    """Sections in netlist order, the corners stepped through them."""
    line = params["line"]
    piece = line["length"] / params["ladder"]["sections"]
    order = np.argsort(corners)
    resistances, corners = np.asarray(resistances)[order], np.asarray(corners)[order]
    stages = []
    for index in range(params["ladder"]["sections"]):
        resistance = resistances[index % len(corners)]
        inductance = resistance / (2 * np.pi * corners[index % len(corners)])
        series = [Stage("R", (line["resistance_dc"] * piece,)), Stage("RL", (resistance, inductance))]
        shunt = [Stage("RC", (line["impedance"] ** 2 / resistance, inductance / line["impedance"] ** 2))]

        # The second half is mirrored so that both ends of the ladder start in series.
        stages += series + shunt if index < params["ladder"]["sections"] // 2 else shunt + series
    return stages


def fit_ladder(params):
    """Ladder stages whose cascade has the trace's loss but little delay.

    Every section holds its share of the DC resistance, a parallel R-L pair
    in series and a series R-C branch in shunt. The shunt branch is the dual
    of the series pair (Z0^2/R, L/Z0^2), so each section is a matched
    attenuator whose loss rises above its corner and whose delay is small.
    The skin-effect and dielectric loss are fitted together as one
    insertion loss in dB. Conductor loss only in series and dielectric loss
    only in shunt would leave a ladder this short far from 50 ohm, because
    its loss then goes as sqrt(RG) rather than R/2Z0 + GZ0/2.
    """
    line, ladder = params["line"], params["ladder"]
    impedance, termination = line["impedance"], params["system"]["termination"]
    count = ladder["corners"]
    frequency = np.geomspace(ladder["fit_start"], ladder["fit_stop"], 150)
    target = 20 * np.log10(np.abs(_transmission(_trace_abcd(params, frequency), termination)))

    # linear start, attenuation in Np against fixed corners
    corners = np.geomspace(ladder["fit_start"] * 3, ladder["fit_stop"] * 2, count)
    repeats = np.bincount(np.arange(ladder["sections"]) % count, minlength=count)
    ratio = (frequency[:, None] / corners[None, :]) ** 2
    shape = repeats * ratio / (1 + ratio) / impedance
    attenuation = -target / (20 / np.log(10)) - line["resistance_dc"] * line["length"] / (2 * impedance)
    resistances, _ = optimize.nnls(shape, np.maximum(attenuation, 0))
    start = np.log(np.concatenate([np.clip(resistances, 0.1, 1e3), corners]))

    # refine on the loss in dB
    def residual(vector):
        values = np.exp(vector)
        stages = _ladder(params, values[:count], values[count:])
        return 20 * np.log10(np.abs(_transmission(_cascade(stages, frequency), termination))) - target

    lower = np.log(np.concatenate([np.full(count, 1e-3), np.full(count, 1e5)]))
    upper = np.log(np.concatenate([np.full(count, 1e4), np.full(count, 1e12)]))
    result = optimize.least_squares(residual, start, bounds=(lower, upper), max_nfev=2000)
    values = np.exp(result.x)
    return _rounded_stages(_ladder(params, values[:count], values[count:]))


def _group_delay(transfer, frequency):
    step = 1e6
    ratio = transfer(np.array([frequency + step])) / transfer(np.array([frequency - step]))
    return float(-np.angle(ratio[0]) / (2 * np.pi * 2 * step))


def leg_stages(params):
    """Every stage of one leg in netlist order."""
    termination = params["system"]["termination"]
    reference = params["system"]["frequency"]
    half = _rounded(params["connector"]["inductance"] / 2)
    connector = [Stage("L", (half,)), Stage("C", (_rounded(params["connector"]["capacitance"]),)),
                 Stage("L", (half,))]
    ladder = fit_ladder(params)

    # The T line carries the delay that the ladder lacks at the reference frequency.
    wanted = _group_delay(lambda f: line_s21(params, f).s[:, 1, 0], reference)
    lumped = _group_delay(lambda f: _transmission(_cascade(connector + ladder + connector, f), termination),
                          reference)
    rest = Stage("T", (_rounded(params["line"]["impedance"]), _rounded(wanted - lumped)))
    if rest.values[1] <= 0:
        raise ValueError("the ladder alone is longer than the trace delay")
    return connector + ladder + [rest] + connector


def s21(params, frequency, stages=None):
    """One leg of the written netlist as a two-port (also its Sdd21)."""
    stages = leg_stages(params) if stages is None else stages
    abcd = _cascade(stages, frequency)
    return _network(frequency, abcd, params["system"]["termination"], "netlist")


def element_count(stages):
    """SPICE elements in one leg."""
    return sum(2 if stage.kind in ("RL", "RC") else 1 for stage in stages)


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def pulse_response(params, ui=625e-12, edge=60e-12, dt=2e-12, span=128e-9, stages=None):
    """Far-end voltage for a unit pulse launched at t = 0.

    The pulse is a trapezoid of one UI between its 50% points, with linear
    edges, and unit amplitude as a matched load would see it (source of
    2 V behind the termination). The result is the differential output for
    a differential pulse of the same size.
    """
    count = int(round(span / dt))
    frequency = np.fft.rfftfreq(count, dt)
    stages = leg_stages(params) if stages is None else stages
    transfer = _transmission(_cascade(stages, frequency), params["system"]["termination"])
    pulse = ui * np.sinc(frequency * ui) * np.sinc(frequency * edge) \
        * np.exp(-2j * np.pi * frequency * (edge + ui) / 2)
    voltage = np.fft.irfft(transfer * pulse / dt, count)
    return np.arange(count) * dt, voltage


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _value(number):
    return f"{number:.6g}"


def netlist_text(params, stages, title="backplane.spice"):
    reference = params["system"]["frequency"]
    loss = -20 * np.log10(abs(s21(params, np.array([reference]), stages).s[0, 1, 0]))
    lines = ["* " + "=" * 78,
             f"* {title}   generated by model/channel.py, do not edit",
             "* " + "=" * 78,
             "",
             f"* {params['line']['length']:g} m FR-4 stripline and two connectors, "
             f"{loss:.2f} dB at {reference / 1e6:g} MHz",
             ".subckt backplane_leg in out"]
    node, counter = "in", {}

    def name(prefix):
        counter[prefix] = counter.get(prefix, 0) + 1
        return f"{prefix}{counter[prefix]}"

    for index, stage in enumerate(stages):
        last = index == len(stages) - 1
        if stage.kind in ("R", "L", "RL", "T"):
            following = "out" if last else name("n")
            if stage.kind == "R":
                lines.append(f"{name('R')} {node} {following} {_value(stage.values[0])}")
            elif stage.kind == "L":
                lines.append(f"{name('L')} {node} {following} {_value(stage.values[0])}")
            elif stage.kind == "RL":
                lines.append(f"{name('R')} {node} {following} {_value(stage.values[0])}")
                lines.append(f"{name('L')} {node} {following} {_value(stage.values[1])}")
            else:
                impedance, time = stage.values
                lines.append(f"{name('T')} {node} 0 {following} 0 z0={_value(impedance)} "
                             f"td={_value(time)} rel=10")
            node = following
        elif stage.kind == "C":
            lines.append(f"{name('C')} {node} 0 {_value(stage.values[0])}")
        elif stage.kind == "RC":
            inner = name("d")
            lines.append(f"{name('R')} {node} {inner} {_value(stage.values[0])}")
            lines.append(f"{name('C')} {inner} 0 {_value(stage.values[1])}")
        else:
            raise ValueError(f"unknown stage kind '{stage.kind}'")
    lines += [".ends backplane_leg",
              "",
              "* Uncoupled legs, 100 ohm differential",
              ".subckt backplane inp inn outp outn",
              "Xpos inp outp backplane_leg",
              "Xneg inn outn backplane_leg",
              ".ends backplane",
              ""]
    return "\n".join(lines)


def write_netlist(params, path, stages=None):
    """Write the backplane subcircuit and return its stages."""
    stages = leg_stages(params) if stages is None else stages
    if stages[-1].kind in ("C", "RC"):
        raise ValueError("a leg must end in a series stage")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(params, stages, path.name))
    return stages


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot_loss(params, path, stages):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency = np.linspace(10e6, 3e9, 300)
    reference = params["system"]["frequency"]
    line_loss = -20 * np.log10(np.abs(line_s21(params, frequency).s[:, 1, 0]))
    netlist_loss = -20 * np.log10(np.abs(s21(params, frequency, stages).s[:, 1, 0]))
    marker = -20 * np.log10(np.abs(s21(params, np.array([reference]), stages).s[0, 1, 0]))

    figure, axes = pyplot.subplots(figsize=(6.0, 3.6), dpi=90)
    axes.plot(frequency / 1e9, line_loss, color="0.6", linewidth=3, label="RLGC line")
    axes.plot(frequency / 1e9, netlist_loss, color="tab:blue", linewidth=1.2, label="netlist")
    axes.plot([reference / 1e9], [marker], "o", color="tab:red",
              label=f"{marker:.2f} dB at {reference / 1e6:.0f} MHz")
    axes.set_xlim(0, 3)
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("Backplane, 1.2 m FR-4 stripline and two connectors (model)", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Title": "channel_loss.png",
                                   "Description": "generated by model/channel.py"})
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.channel",
                                     description="Write the backplane netlist and its loss plot.")
    parser.add_argument("--params", required=True, help="backplane parameter file (TOML)")
    parser.add_argument("--netlist", required=True, help="SPICE subcircuit to write")
    parser.add_argument("--plot", help="PNG of the insertion loss")
    arguments = parser.parse_args(argv)

    try:
        params = load(arguments.params)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    stages = write_netlist(params, arguments.netlist)
    if arguments.plot:
        plot_loss(params, arguments.plot, stages)

    reference = params["system"]["frequency"]
    loss = -20 * np.log10(np.abs(s21(params, np.array([reference]), stages).s[0, 1, 0]))
    print(f"{arguments.netlist}: {2 * element_count(stages)} elements, "
          f"{loss:.2f} dB at {reference / 1e6:.0f} MHz (model)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
