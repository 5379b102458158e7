#!/usr/bin/env python3
# ==============================================================================
# skew_post.py   even/odd skew from the skew bench waveforms
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

UI      = 625e-12
PERIOD  = 2 * UI
CODES   = (0, 8, 16, 24, 32, 40, 48, 56)
SETTLED = 1e-12
STEADY  = 0.2e-12


def code_skew(time, clk_e, clk_o, vdd):
    """Time from the last clk_e rising edge that has a clk_o edge after it to that clk_o edge, less a UI.

    Both clocks must have settled: their last two rising edges before the measured pair lie one period
    apart to within a picosecond, and the skew a period earlier agrees with the measured one to within
    STEADY.
    """
    even = measure.crossings(time, clk_e, vdd / 2)
    odd = measure.crossings(time, clk_o, vdd / 2)
    if even.size < 2 or odd.size < 2:
        raise MeasureError("fewer than two rising edges on a clock")

    followed = even[even < odd[-1]]
    if followed.size < 2:
        raise MeasureError("no clk_e edge is followed by a clk_o edge")
    start = followed[-1]
    stop = odd[odd > start][0]
    earlier_odd = odd[odd < stop]
    if earlier_odd.size < 1:
        raise MeasureError("no clk_o edge a period before the measured one")

    for name, drift in (("clk_e", start - followed[-2] - PERIOD), ("clk_o", stop - earlier_odd[-1] - PERIOD)):
        if abs(drift) > SETTLED:
            raise MeasureError(f"{name} has not settled: its last period is {drift * 1e12:+.2f} ps off")

    skew = stop - start - UI
    earlier = odd[odd > followed[-2]][0] - followed[-2] - UI
    if abs(skew - earlier) > STEADY:
        raise MeasureError(f"the skew has not settled: it moved {(skew - earlier) * 1e12:+.2f} ps over its last period")
    return skew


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    skews = []
    for code in CODES:
        names = ["v(clk_e)", "v(clk_o)", "v(xclock.outp)", "v(xclock.outn)", "v(xclock.ck_e)"]
        time, waves = measure.read_waveforms(folder / f"skew_c{code}.txt", names)
        skew = code_skew(time, waves["v(clk_e)"], waves["v(clk_o)"], vdd)
        delay = converter_delay(time, waves["v(xclock.outp)"], waves["v(xclock.outn)"], waves["v(xclock.ck_e)"], vdd)
        print(f"skew_code{code}_ps = {skew * 1e12:.3f}")
        print(f"c2c_delay_code{code}_ps = {delay * 1e12:.3f}")
        skews.append(skew)
    print(f"skew_signed_ps = {worst(skews) * 1e12:.3f}")
    print(f"skew_ps = {abs(worst(skews)) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"skew_post: {error}", file=sys.stderr)
        sys.exit(1)
