# ==============================================================================
# standin.py   link parameters from a few typed figures
# ==============================================================================

import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.link import LinkParameters  # noqa: E402

FIGURES = ("corner", "ui_ps", "latency_ns", "code", "pre_mv", "main_mv", "post_mv", "post_slope",
           "first_instant_ps", "step_ps", "tap_full_mv", "tap_tau_ps", "offsets_mv", "trim_step_mv",
           "threshold_step_mv", "noise_mv", "jitter_ps", "skew_ps")


def signed_ports(bits):
    ports = np.arange(1 << bits)
    return np.where(ports >= 1 << (bits - 1), ports - (1 << bits), ports)


def pulse(time, ui, latency, pre, main, post):
    """Smooth pulse through the cursors, zero one UI beyond the first and last."""
    cursors = [0.0] + list(pre) + [main] + list(post) + [0.0]
    first = latency - (len(pre) + 1) * ui
    points = first + ui * np.arange(len(cursors))
    shape = PchipInterpolator(points, cursors, extrapolate=False)(time)
    return np.nan_to_num(shape)


def build(path, **changes):
    """LinkParameters from the figures in `path`; keyword arguments replace figures."""
    with open(path, "rb") as handle:
        figures = tomllib.load(handle)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{Path(path).name} lacks {', '.join(missing)}")
    figures.update(changes)

    ui = figures["ui_ps"] * 1e-12
    time = np.arange(0.0, figures["latency_ns"] * 1e-9 + 12 * ui, 5e-12)
    pre = np.array(figures["pre_mv"]) * 1e-3
    post = np.array(figures["post_mv"]) * 1e-3
    pulses = np.array([pulse(time, ui, figures["latency_ns"] * 1e-9, pre, figures["main_mv"] * 1e-3,
                             post * (1 + figures["post_slope"] * (figures["code"] - code)))
                       for code in range(8)])

    codes = np.arange(64)
    even = (figures["first_instant_ps"] + figures["step_ps"] * codes) * 1e-12 % (2 * ui)
    instants = np.stack([even, (even + ui) % (2 * ui)], axis=1)

    tap_time = np.arange(0.0, ui, 5e-12)
    return LinkParameters(
        corner=figures["corner"],
        ui=ui,
        pulse_time=time,
        pulses=pulses,
        tap_weights=np.linspace(0.0, figures["tap_full_mv"] * 1e-3, 32),
        tap_time=tap_time,
        tap_step=1 - np.exp(-tap_time / (figures["tap_tau_ps"] * 1e-12)),
        instants=instants,
        offsets=np.array(figures["offsets_mv"], dtype=float) * 1e-3,
        trim=np.tile(-signed_ports(6) * figures["trim_step_mv"] * 1e-3, (4, 1)),
        threshold=signed_ports(7) * figures["threshold_step_mv"] * 1e-3,
        noise=figures["noise_mv"] * 1e-3,
        jitter=figures["jitter_ps"] * 1e-12,
        skew=figures["skew_ps"] * 1e-12,
    )
