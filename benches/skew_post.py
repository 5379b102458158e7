#!/usr/bin/env python3
# ==============================================================================
# skew_post.py   even/odd skew and settling from the skew bench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, picode  # noqa: E402
from model.measure import MeasureError  # noqa: E402

UI      = 625e-12
PERIOD  = 2 * UI
MOVING  = 0.3e-12
STEADY  = 0.2e-12
MARGIN  = 1
RAIL    = 0.05

CODES   = (0, 8, 16, 24, 32, 40, 48, 56)
UNITS   = tuple(f"v(unit{line})" for line in range(picode.UNITS))
SIGNS   = ("v(sign0)", "v(sign1)")
LINES   = UNITS + SIGNS
CLOCKS  = ("v(clk_e)", "v(clk_o)", "v(xclock.outp)", "v(xclock.outn)", "v(xclock.ck_e)")


# ------------------------------------------------------------------------------
# Code windows
# ------------------------------------------------------------------------------

def code_windows(time, lines, vdd):
    """Start and end of the stretch in which the interpolator lines hold each measured code.

    A sample holds a code only while every line lies within RAIL of the supply of a rail, so the ramps
    belong to none. Stretches shorter than a period (a walk's steps, or a jump before its sign line
    flips) are passed over. Each measured code must be held exactly once, and no stretch may hold
    lines that are no code.
    """
    levels = np.array(lines) / vdd
    steady = np.all((levels < RAIL) | (levels > 1 - RAIL), axis=0)
    high = levels > 0.5
    units, signs = len(UNITS), len(SIGNS)

    windows = {}
    index = 0
    while index < time.size:
        if not steady[index]:
            index += 1
            continue
        end = index
        while end + 1 < time.size and steady[end + 1] and np.array_equal(high[:, end + 1], high[:, index]):
            end += 1
        word = high[:, index]
        code = picode.code_of(word[:units], word[units:units + signs])
        if code is None:
            raise MeasureError(f"the lines at {time[index] * 1e9:.3f} ns hold no code")
        if time[end] - time[index] >= PERIOD and code in CODES:
            if code in windows:
                raise MeasureError(f"code {code} is held twice")
            windows[code] = (time[index], time[end])
        index = end + 1

    missing = [code for code in CODES if code not in windows]
    if missing:
        raise MeasureError(f"no window for code {', '.join(map(str, missing))}")
    return windows


# ------------------------------------------------------------------------------
# One code
# ------------------------------------------------------------------------------

def edge_pairs(time, clk_e, clk_o, vdd, start, stop):
    """Each clk_e rising edge inside the window with the first clk_o rising edge after it."""
    even = measure.crossings(time, clk_e, vdd / 2)
    odd = measure.crossings(time, clk_o, vdd / 2)
    even = even[(even > start) & (even < stop)]
    odd = odd[(odd > start) & (odd < stop)]
    pairs = [(edge, odd[odd > edge][0]) for edge in even if np.any(odd > edge)]
    if len(pairs) < MARGIN + 2:
        raise MeasureError(f"only {len(pairs)} clk_e edges with a clk_o edge after them")
    return np.array(pairs)


def settling(pairs):
    """Index of the first pair from which both edges move under MOVING from one period to the next,
    up to the last pair, and each period's larger move."""
    moves = np.abs(np.diff(pairs, axis=0) - PERIOD).max(axis=1)
    return measure.steady_from(moves >= MOVING), moves


def code_skew(time, clk_e, clk_o, vdd, start, stop):
    """Skew of the last edge pair in the window, and the time from the window's start after which its
    edges moved under MOVING a period.

    The last MARGIN periods must all lie after that time, and the skew must have moved at most STEADY
    over its last period.
    """
    pairs = edge_pairs(time, clk_e, clk_o, vdd, start, stop)
    skews = pairs[:, 1] - pairs[:, 0] - UI
    settled, moves = settling(pairs)
    if settled > len(pairs) - 1 - MARGIN:
        raise MeasureError(f"the edges have not settled: they moved {moves[-1] * 1e12:.2f} ps over the last period")
    if abs(skews[-1] - skews[-2]) > STEADY:
        raise MeasureError(f"the skew has not settled: it moved {(skews[-1] - skews[-2]) * 1e12:+.2f} ps over its last period")
    return skews[-1], pairs[settled, 1] - start


def converter_delay(time, outp, outn, converted, vdd):
    """Time from the interpolator's rising differential crossing to the next rising edge of the even
    converter's output, for the last such edge.

    The converter is AC-coupled, so the crossing is taken about the mean of the difference over whole
    periods, which leaves out the interpolator's own offset.
    """
    difference = outp - outn
    rough = measure.crossings(time, difference - difference.mean(), 0.0)
    if rough.size < 2:
        raise MeasureError("the interpolator output has fewer than two crossings")
    inside = (time >= rough[0]) & (time <= rough[-1])
    mean = np.trapezoid(difference[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    crossings = measure.crossings(time, difference - mean, 0.0)
    edges = measure.crossings(time, converted, vdd / 2)
    edges = edges[edges > crossings[0]] if crossings.size else edges[:0]
    if not edges.size:
        raise MeasureError("no converter edge follows an interpolator crossing")
    return edges[-1] - crossings[crossings < edges[-1]][-1]


def worst(skews):
    """The skew of largest magnitude, with its sign."""
    if not skews:
        raise MeasureError("no skew was measured")
    return max(skews, key=abs)


# ------------------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------------------

def cpu_seconds(text, tick=os.sysconf("SC_CLK_TCK")):
    """User and system CPU seconds of ngspice from the name, utime and stime fields of its /proc stat."""
    words = text.split()
    if len(words) != 3 or words[0] != "(ngspice)" or not all(word.isdigit() for word in words[1:]):
        raise MeasureError(f"the CPU counters read {text.strip()!r}, not ngspice's")
    return (int(words[1]) + int(words[2])) / tick


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu = cpu_seconds((folder / "cpu.txt").read_text(errors="replace"))
    time, waves = measure.read_waveforms(folder / "skew.txt", [*CLOCKS, *LINES])
    windows = code_windows(time, [waves[line] for line in LINES], vdd)

    # every code is read before a failure is raised, so the log shows them all
    skews, failures = [], []
    for code in CODES:
        start, stop = windows[code]
        try:
            skew, settle = code_skew(time, waves["v(clk_e)"], waves["v(clk_o)"], vdd, start, stop)
        except MeasureError as error:
            failures.append(f"code {code}: {error}")
            continue
        inside = (time >= start) & (time <= stop)
        delay = converter_delay(time[inside], waves["v(xclock.outp)"][inside], waves["v(xclock.outn)"][inside],
                                waves["v(xclock.ck_e)"][inside], vdd)
        print(f"skew_code{code}_ps = {skew * 1e12:.3f}")
        print(f"settle_code{code}_ns = {settle * 1e9:.3f}")
        print(f"c2c_delay_code{code}_ps = {delay * 1e12:.3f}")
        skews.append(skew)

    print(f"cpu_s = {cpu:.1f}")
    if failures:
        raise MeasureError("; ".join(failures))
    print(f"skew_signed_ps = {worst(skews) * 1e12:.3f}")
    print(f"skew_ps = {abs(worst(skews)) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"skew_post: {error}", file=sys.stderr)
        sys.exit(1)
