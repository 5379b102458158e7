# ==============================================================================
# test_traceplot.py   training trace reader and plot
# ==============================================================================

import json

import pytest

from model import traceplot

POINT = {"time_us": 0.0, "state": "IDLE", "trims": [0, 0, 0, 0], "tap": 0, "thr": 0, "pi": 0}


def written(folder, trace):
    path = folder / "trained.json"
    path.write_text(json.dumps({"trace": trace}))
    return path


def test_a_trace_is_read_and_drawn(tmp_path):
    trace = [POINT, dict(POINT, time_us=17.3, state="COARSE", trims=[-2, 2, -1, 3], tap=9, thr=49, pi=45)]
    assert traceplot.read(written(tmp_path, trace))[1]["tap"] == 9
    traceplot.plot(trace, tmp_path / "trace.png", "test")
    assert (tmp_path / "trace.png").stat().st_size > 1000


@pytest.mark.parametrize("trace", [[], [dict(POINT, state="SLEEP")], [dict(POINT, trims=[0, 0])],
                                   [{key: value for key, value in POINT.items() if key != "pi"}]])
def test_a_garbled_trace_fails(tmp_path, trace):
    with pytest.raises(ValueError):
        traceplot.read(written(tmp_path, trace))


def test_a_missing_result_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        traceplot.read(tmp_path / "trained.json")
