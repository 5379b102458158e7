# ==============================================================================
# eyeplot.py   summer output eye from a lane run
# ==============================================================================

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 625e-12


def plot(run, output, title):
    data = np.load(run)
    time = data["time"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)

    for half, colour in (("e", "tab:blue"), ("o", "tab:orange")):
        wave = data[f"sum_{half}"]
        for instant in data[f"instants_{half}"]:
            window = (time > instant - UI) & (time < instant + UI)
            left.plot((time[window] - instant) / UI, wave[window] * 1e3, color=colour, lw=0.4, alpha=0.35)
        right.plot(data["offsets"] / UI, data[f"heights_{half}"] * 1e3, color=colour,
                   label="even" if half == "e" else "odd")

    left.axvline(0, color="k", lw=0.8)
    left.set(xlabel="time from the slicer clock edge (UI)", ylabel="summer output (mV differential)", title=title)
    right.axhline(0, color="k", lw=0.8)
    right.set(xlabel="sampling offset (UI)", ylabel="eye height (mV)", title="eye height against offset")
    right.legend()
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="Plot the summer output eye of a lane run.")
    parser.add_argument("run", type=Path, help="eye.npz written by the lane bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="summer output, transistor lane")
    arguments = parser.parse_args()
    plot(arguments.run, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
