# ==============================================================================
# traceplot.py   training trace of the logic on the model
# ==============================================================================

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STATES = ["IDLE", "CAL", "COARSE", "CENTRE", "ADAPT", "READY", "FAIL"]
SLICERS = ("de", "do", "ee", "eo")


def read(path):
    """The trace that a training run wrote into trained.json, checked for the fields that are drawn."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no training result at {path}")
    trace = json.loads(path.read_text()).get("trace")
    if not trace:
        raise ValueError(f"{path.name} holds no training trace")
    for point in trace:
        missing = {"time_us", "state", "trims", "tap", "thr", "pi"} - set(point)
        if missing or point["state"] not in STATES or len(point["trims"]) != len(SLICERS):
            raise ValueError(f"{path.name}: a trace point is incomplete or garbled: {point}")
    return trace


def plot(trace, output, title):
    time = [point["time_us"] for point in trace]
    figure, axes = plt.subplots(4, 1, figsize=(8, 7), dpi=90, sharex=True)

    axes[0].step(time, [STATES.index(point["state"]) for point in trace], where="post", color="k")
    axes[0].set_yticks(range(len(STATES)), STATES)
    axes[0].set(title=title, ylabel="state")

    for index, slicer in enumerate(SLICERS):
        axes[1].step(time, [point["trims"][index] for point in trace], where="post", label=slicer)
    axes[1].set(ylabel="trim code")
    axes[1].legend(ncol=4, fontsize="small")

    axes[2].step(time, [point["tap"] for point in trace], where="post", label="tap")
    axes[2].step(time, [point["thr"] for point in trace], where="post", label="data level")
    axes[2].set(ylabel="code")
    axes[2].legend(ncol=2, fontsize="small")

    axes[3].step(time, [point["pi"] for point in trace], where="post", color="tab:purple")
    axes[3].set(xlabel="time from reset (us)", ylabel="interpolator code", ylim=(-2, 65))

    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the training trace of a model run.")
    parser.add_argument("run", type=Path, help="trained.json written by the training run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="training on the model")
    arguments = parser.parse_args()
    plot(read(arguments.run), arguments.output, arguments.title)


if __name__ == "__main__":
    main()
