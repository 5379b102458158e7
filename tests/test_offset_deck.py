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
# flip + gain * trim code, with hyst added after a one and taken off after a
# zero, and it holds the decision of the last rising clock edge.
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

.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 h0 h1 h2 h3 h4 h5 h6 vdd vss flip=0 gain=1.7m hyst=0 stuck=0
bport port 0 v=(v(t0)>0.9)+2*(v(t1)>0.9)+4*(v(t2)>0.9)+8*(v(t3)>0.9)+16*(v(t4)>0.9)+32*(v(t5)>0.9)
bcode code 0 v=v(port)>31.5 ? v(port)-64 : v(port)
bwant want 0 v=(v(inp)-v(inn) > flip+gain*v(code)+hyst*(v(q)>0.9 ? 1 : -1)) ? {VDD} : 0
bclockb clockb 0 v={VDD}-v(clk)
smaster want master clockb 0 on_high
cmaster master 0 10f
bhold hold 0 v=v(master)
sslave hold slave clk 0 on_high
cslave slave 0 10f
bq q 0 v=stuck>0.5 ? 0 : (v(slave)>0.9 ? {VDD} : 0)
bqb qb 0 v={VDD}-v(q)
.ends
"""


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


# ------------------------------------------------------------------------------
# Raw offsets and the offset left after trim
# ------------------------------------------------------------------------------

STEP = 1.5e-3          # V a code, as the deck first assumes at 1.8 V
RAW_READING = 2.6      # mV, half the first search's last step


def left_at_code(log, name, raw, step=STEP):
    """The stand-in's offset at the code that the search ended on, in mV."""
    return raw + step * 1e3 * figure(log, f"code_{name}")


@pytest.mark.parametrize("rest, step", [(0.005, STEP), (-0.015, 1.25e-3)])
def test_offsets_against_the_rest_level(tmp_path, rest, step):
    raws = {"de": 30.0, "ee": -30.0, "do": 0.5, "eo": 36.0}
    log = run_deck(tmp_path, rest=rest,
                   slicers={name: {"flip": rest + raw / 1e3, "gain": step} for name, raw in raws.items()})
    reading = figure(log, "reading_mv")
    for name, raw in raws.items():
        left = left_at_code(log, name, raw, step)
        assert figure(log, f"raw_{name}") == pytest.approx(raw, abs=RAW_READING)
        assert figure(log, f"trimmed_{name}") == pytest.approx(left, abs=reading)
        assert abs(left) <= 0.5 * step * 1e3 + reading
    assert figure(log, "raw_mv") == figure(log, "raw_de")
    worst = max(abs(figure(log, f"trimmed_{name}")) for name in raws)
    assert figure(log, "trimmed_mv") == pytest.approx(worst, rel=1e-5)
    assert figure(log, "unfound") == 0
    assert figure(log, "out_of_range") == 0
    assert figure(log, "rest_shift_mv") < 0.01


def test_memory_stays_within_its_band(tmp_path):
    """A slicer whose threshold moves 2 mV after each decision reads within that band."""
    memory = 2.0
    raws = {"de": 12.0, "ee": -20.0, "do": 25.0, "eo": -8.0}
    log = run_deck(tmp_path, slicers={name: {"flip": raw / 1e3, "gain": STEP, "hyst": memory / 1e3}
                                      for name, raw in raws.items()})
    for name, raw in raws.items():
        assert figure(log, f"trimmed_{name}") == pytest.approx(left_at_code(log, name, raw),
                                                               abs=figure(log, "reading_mv") + memory)


@pytest.mark.parametrize("beyond", ["de", "eo"])
def test_worst_slicer_in_either_place(tmp_path, beyond):
    """A slicer beyond the trim range sets the worst offset wherever it sits."""
    raws = {"de": 3.0, "ee": -5.0, "do": 7.0, "eo": -2.0}
    raws[beyond] = 64.0
    log = run_deck(tmp_path, slicers={name: {"flip": raw / 1e3, "gain": STEP} for name, raw in raws.items()})
    expected = 64.0 - 32 * STEP * 1e3
    assert figure(log, f"code_{beyond}") == -32
    assert figure(log, f"trimmed_{beyond}") == pytest.approx(expected, abs=figure(log, "reading_mv"))
    assert figure(log, "trimmed_mv") == pytest.approx(figure(log, f"trimmed_{beyond}"), rel=1e-5)
    assert figure(log, "out_of_range") == 1


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_stuck_slicer_fails(tmp_path):
    log = run_deck(tmp_path, slicers={"ee": {"stuck": 1}})
    assert figure(log, "trimmed_mv") >= 1000
    assert figure(log, "unfound") >= 1


def test_stuck_data_slicer_prints_no_raw_offset(tmp_path):
    log = run_deck(tmp_path, slicers={"de": {"stuck": 1}})
    assert not re.search(r"(?m)^\s*raw_mv\s*=", log)
    assert figure(log, "trimmed_mv") >= 1000


def test_dead_trim_fails(tmp_path):
    log = run_deck(tmp_path, slicers={"do": {"flip": 0.02, "gain": 0}})
    assert figure(log, "trimmed_mv") > 12
