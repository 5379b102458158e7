# ==============================================================================
# test_offset_deck.py   known answers for the offset bench's trim search
# ==============================================================================

import re
import subprocess

import pytest

from conftest import ROOT

VDD = 1.8
LOAD = 750.0           # ohm a side, so the transresistance is 1.5 kohm

# Ideal stand-ins for the cells. The slicer decides one when its input exceeds
# flip + step * code, where step is below for negative codes and above for the
# rest, and it holds the decision of the last rising clock edge. swap exchanges
# its outputs and stuck holds them at zero.
STAND_INS = f"""
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
sn d s g s on_high
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
sp d s s g on_high
.ends
.model on_high sw vt={VDD / 2} vh=0.01 ron=50 roff=1e12

.subckt bias iref vbn vdd vss
riref iref vss 10k
rvbn vbn vss 10k
.ends

.subckt rx_term rxp rxn inp inn vcm vdd vss
rtop vdd vcm 1k
rbottom vcm vss 2k
rp rxp vcm 50
rn rxn vcm 50
rinp rxp inp 10
rinn rxn inn 10
.ends

.subckt ctle inp inn vcm outp outn ctle0 ctle1 ctle2 cal vbn vdd vss
rp outp vdd 1k
rn outn vdd 1k
.ends

.subckt summer inp inn tapp tapn sump sumn tap0 tap1 tap2 tap3 tap4 vbn vdd vss
rp sump vdd {LOAD}
rn sumn vdd {LOAD}
ip sump vss {{0.4m - rest / {2 * LOAD}}}
in sumn vss {{0.4m + rest / {2 * LOAD}}}
cp sump vss 20f
cn sumn vss 20f
.ends

.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 h0 h1 h2 h3 h4 h5 h6 vdd vss flip=0 above=1.7m below=1.7m swap=0 stuck=0
bport port 0 v=(v(t0)>0.9)+2*(v(t1)>0.9)+4*(v(t2)>0.9)+8*(v(t3)>0.9)+16*(v(t4)>0.9)+32*(v(t5)>0.9)
bcode code 0 v=v(port)>31.5 ? v(port)-64 : v(port)
bwant want 0 v=(v(inp)-v(inn) > flip+(v(code)<0 ? below : above)*v(code)) ? {VDD} : 0
bclockb clockb 0 v={VDD}-v(clk)
smaster want master clockb 0 on_high
cmaster master 0 10f
bhold hold 0 v=v(master)
sslave hold slave clk 0 on_high
cslave slave 0 10f
bdecided decided 0 v=stuck>0.5 ? 0 : (v(slave)>0.9 ? {VDD} : 0)
bq q 0 v=swap>0.5 ? {VDD}-v(decided) : v(decided)
bqb qb 0 v={VDD}-v(q)
.ends
"""

NAMES = ("de", "ee", "do", "eo")


def offset_deck(folder, rest=0.0, slicers=None):
    """The offset bench on the stand-ins, each slicer given its own parameters."""
    slicers = slicers or {}
    core = (ROOT / "spice" / "dcore.spice").read_text()
    deck = (ROOT / "benches" / "offset.sp").read_text()

    def placed(text, instance, name):
        pattern = rf"(?ms)^({instance} .*?slicer)$"
        values = " ".join(f"{key}={value}" for key, value in slicers.get(name, {}).items())
        return re.sub(pattern, lambda match: f"{match[1]} {values}", text, count=1)

    core = placed(placed(core, "x_slice_de", "de"), "x_slice_do", "do")
    deck = placed(placed(deck, "xerr_e", "ee"), "xerr_o", "eo")
    (folder / "dcore.spice").write_text(core)
    deck = deck.replace(".include ../spice/dcore.spice", ".include dcore.spice")
    deck = deck.replace("../spice/dcore_routes.spice", str(ROOT / "spice" / "dcore_routes.spice"))
    title, body = deck.split("\n", 1)
    return f"{title}\n.param vdd={VDD} rest={rest}\n{STAND_INS}\n{body}"


def run_deck(folder, **settings):
    path = folder / "offset.sp"
    path.write_text(offset_deck(folder, **settings))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error", log), log[-3000:]
    return log


def figure(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    assert found, f"no {name} in the ngspice log"
    return float(found[-1])


def planted(raws, above=1.7e-3, below=None):
    """Slicer parameters for raw offsets in mV at the slicer input."""
    below = above if below is None else below
    return {name: {"flip": raw / 1e3, "above": above, "below": below} for name, raw in raws.items()}


def left_at(raw, code, above, below):
    """The stand-in's flip point in mV at a code."""
    return raw + 1e3 * (below if code < 0 else above) * code


# ------------------------------------------------------------------------------
# Codes found and offsets left
# ------------------------------------------------------------------------------

RAW_READING = 6.0      # mV, half the raw reading's last bracket


@pytest.mark.parametrize("above, below, rest", [(1.7e-3, 1.7e-3, 0.005), (2.0e-3, 3.3e-3, -0.015)])
def test_planted_offsets_trimmed_to_the_nearest_code(tmp_path, above, below, rest):
    """Each slicer ends on the code whose flip is nearest zero, with that flip as its residual."""
    raws = {"de": 30.0, "ee": -30.0, "do": 0.5, "eo": 41.0}
    slicers = planted(raws, above, below)
    for values in slicers.values():
        values["flip"] += rest
    log = run_deck(tmp_path, rest=rest, slicers=slicers)
    reading = figure(log, "reading_mv")
    assert 0 < reading <= 0.5 + 1e-4
    for name, raw in raws.items():
        best = min(range(-32, 32), key=lambda code: abs(left_at(raw, code, above, below)))
        code = figure(log, f"code_{name}")
        assert code == best
        assert code == 0 or (code > 0) == (raw < 0)
        assert figure(log, f"trimmed_{name}") == pytest.approx(left_at(raw, code, above, below), abs=reading)
        assert figure(log, f"raw_{name}") == pytest.approx(raw, abs=RAW_READING)
    assert figure(log, "raw_mv") == figure(log, "raw_de")
    worst = max(abs(figure(log, f"trimmed_{name}")) for name in raws)
    assert figure(log, "trimmed_mv") == pytest.approx(worst, rel=1e-5)
    assert figure(log, "unsplit") == 0
    assert figure(log, "rest_shift_mv") < 0.01


def test_trim_of_either_sign(tmp_path):
    """A trim that lowers the flip as its code rises is searched the same way."""
    raws = {"de": 12.0, "ee": -20.0, "do": 25.0, "eo": -8.0}
    log = run_deck(tmp_path, slicers=planted(raws, -2.5e-3))
    for name, raw in raws.items():
        code = figure(log, f"code_{name}")
        assert code == round(raw / 2.5)
        assert abs(figure(log, f"trimmed_{name}")) <= 1.25 + figure(log, "reading_mv")


@pytest.mark.parametrize("worse", ["de", "eo"])
def test_worst_slicer_in_either_place(tmp_path, worse):
    """Of two unequal residuals the larger is the worst, wherever it sits."""
    step = 4.0
    residuals = {"de": 0.3, "ee": -0.2, "do": 0.1, "eo": -0.3}
    residuals[worse] = 1.7 if worse == "de" else -1.7
    raws = {name: -7 * step + value for name, value in residuals.items()}
    log = run_deck(tmp_path, slicers=planted(raws, step / 1e3))
    assert figure(log, f"code_{worse}") == 7
    assert figure(log, f"trimmed_{worse}") == pytest.approx(residuals[worse], abs=figure(log, "reading_mv"))
    assert figure(log, "trimmed_mv") == pytest.approx(abs(figure(log, f"trimmed_{worse}")), rel=1e-5)
    assert figure(log, "trimmed_mv") == pytest.approx(1.7, abs=figure(log, "reading_mv"))
    assert max(abs(figure(log, f"trimmed_{name}")) for name in NAMES if name != worse) < 1.0


# ------------------------------------------------------------------------------
# Slicers that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("raw", [80.0, -80.0])
def test_no_split_in_range_fails(tmp_path, raw):
    raws = {"de": 3.0, "ee": raw, "do": -4.0, "eo": 2.0}
    log = run_deck(tmp_path, slicers=planted(raws, 1.0e-3))
    assert figure(log, "trimmed_ee") >= 1000
    assert figure(log, "trimmed_mv") >= 1000
    assert figure(log, "unsplit") == 1


def test_dead_trim_fails(tmp_path):
    raws = {"de": 3.0, "ee": -5.0, "do": 20.0, "eo": 2.0}
    slicers = planted(raws)
    slicers["do"].update(above=0, below=0)
    log = run_deck(tmp_path, slicers=slicers)
    assert figure(log, "trimmed_mv") >= 1000
    assert figure(log, "unsplit") == 1


def test_stuck_slicer_fails(tmp_path):
    log = run_deck(tmp_path, slicers={"ee": {"stuck": 1}})
    assert figure(log, "trimmed_mv") >= 1000
    assert figure(log, "unsplit") >= 1


def test_stuck_data_slicer_prints_no_raw_offset(tmp_path):
    log = run_deck(tmp_path, slicers={"de": {"stuck": 1}})
    assert not re.search(r"(?m)^\s*raw_mv\s*=", log)
    assert figure(log, "trimmed_mv") >= 1000


def test_swapped_outputs_fail(tmp_path):
    """A slicer whose decisions run against its input splits, but its reading never closes."""
    raws = {"de": 10.0, "ee": -5.0, "do": 7.0, "eo": 2.0}
    slicers = planted(raws)
    slicers["eo"]["swap"] = 1
    log = run_deck(tmp_path, slicers=slicers)
    assert figure(log, "trimmed_eo") >= 1000
    assert figure(log, "trimmed_mv") >= 1000


def test_flip_beyond_the_reading_fails(tmp_path):
    """With steps of 20 mV both neighbours of the split lie outside the reading's span."""
    raws = {"de": 3.0, "ee": 10.0, "do": -4.0, "eo": 2.0}
    slicers = planted(raws)
    slicers["ee"].update(above=20e-3, below=20e-3)
    log = run_deck(tmp_path, slicers=slicers)
    assert figure(log, "trimmed_ee") >= 1000
    assert figure(log, "trimmed_mv") >= 1000
    assert figure(log, "unsplit") == 0
