# ==============================================================================
# cases.py   cocotb cases of the logic bench
# ==============================================================================

import dataclasses
import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lane import (ADAPT, BITS, CAL, CENTRE, COARSE, ERRORS, FAIL, IDLE, READY, STATES,  # noqa: E402
                  Harness, Lane, cause_names, host_fail, record_result, wait_ready, wait_state)
from model.decisions import Constant, Prbs  # noqa: E402
from model.link import LinkParameters  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CTLE_CODE   = int(os.environ.get("LOGIC_CTLE", "4"))
PRBS_SEED   = 0x5EED
TRAIN_US    = 1000
NOMINAL_US  = {CAL: 31, COARSE: 40, CENTRE: 87, ADAPT: 20, READY: 41}
HOLD_US     = 2000
WATCH_LIMIT = 100          # pclk cycles from a stopped clk_div to its cause


def parameters():
    return LinkParameters.load(os.environ["LOGIC_PARAMETERS"])


def changed(link, **values):
    return dataclasses.replace(link, **values)


async def begin(dut, link, source=None, tap_seed=0, seed=1, pclk_ps=10000, probe=None, trace_cycles=400):
    """Reset, start the lane model, write the CTLE code and the start bit."""
    harness = Harness(dut, pclk_ps=pclk_ps)
    await harness.reset(probe=probe)
    lane = Lane(harness, link, source or Prbs(31, PRBS_SEED), seed=seed, trace_cycles=trace_cycles)
    lane.start()
    await harness.configure(CTLE_CODE, tap_seed=tap_seed)
    await harness.start()
    return harness, lane


async def summary(harness):
    status = await harness.status()
    codes = await harness.codes()
    return {"state": STATES[status["state"]], "ready": status["ready"], "cause": cause_names(status["cause"]),
            "failed_in": STATES[status["failed_in"]], **codes,
            "errors": await harness.read(ERRORS), "bits": await harness.read(BITS),
            "line_violations": harness.violations(), "line_steps": harness.steps()}


def lines_clean(found):
    return found["line_violations"] == 0


async def fails_with(dut, harness, lane, cause, limit_us):
    state = await wait_state(harness, lane, (FAIL,), limit_us)
    lane.stop()
    if state == FAIL:
        await host_fail(harness)
    found = await summary(harness)
    return state == FAIL and found["cause"] == [cause], found


# ------------------------------------------------------------------------------
# Reset: every output known, with clk_div still and running
# ------------------------------------------------------------------------------

OUTPUTS = ("prdata", "pready", "ready", "fail", "ctle", "tap", "pi_unit", "pi_sign", "trim_de", "trim_do",
           "trim_ee", "trim_eo", "thr", "cal", "word", "word_valid", "state")


def unknown(dut):
    return [name for name in OUTPUTS if not getattr(dut.dut, name).value.is_resolvable]


@cocotb.test()
async def reset(dut):
    # Must run first, while every flip-flop still holds x.
    dut.clk_div_run.value = 0
    dut.presetn.value = 0
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "plain", "plain_load", "mark"):
        getattr(dut, name).value = 0
    dut.monitor_clear.value = 1
    phases = {}
    for _ in range(8):
        await RisingEdge(dut.pclk)
    phases["reset, clk_div still"] = unknown(dut)

    await FallingEdge(dut.pclk)
    dut.presetn.value = 1
    for _ in range(200):
        await RisingEdge(dut.pclk)
    phases["released, clk_div still"] = unknown(dut)

    dut.clk_div_run.value = 1
    for _ in range(200):
        await RisingEdge(dut.pclk)
    phases["released, clk_div running"] = unknown(dut)

    count = sum(len(names) for names in phases.values())
    record_result("reset", count == 0, unknown_outputs=count, phases=phases)


# ------------------------------------------------------------------------------
# Normal training, and training for the lane script
# ------------------------------------------------------------------------------

async def train_once(dut, link, name, tap_seed=0, pclk_ps=10000, hold_us=0, trace_cycles=400):
    harness, lane = await begin(dut, link, tap_seed=tap_seed, pclk_ps=pclk_ps, trace_cycles=trace_cycles)
    ready_us = await wait_ready(harness, TRAIN_US + 50)
    if ready_us is not None:
        await lane.hand_over()
        if hold_us:
            await Timer(hold_us * 1000, unit="ns")
    lane.stop()
    found = await summary(harness)
    return harness, lane, ready_us, found


def state_times(lane, ready_us):
    entry = dict(lane.state_entry)
    order = ["CAL", "COARSE", "CENTRE", "ADAPT", "READY"]
    times = {}
    for index, name in enumerate(order):
        if name not in entry:
            break
        end = entry.get(order[index + 1]) if index + 1 < len(order) else ready_us
        if end is not None:
            times[name] = round(end - entry[name], 2)
    return times


async def words(dut, count=64):
    """Words of the 8:16 gearbox, and the clk_div cycles between their strobes."""
    found = []
    gaps = []
    gap = 0
    while len(found) < count:
        await RisingEdge(dut.clk_div)
        await FallingEdge(dut.clk_div)
        gap += 1
        if dut.word_valid.value == 1:
            found.append(dut.word.value.to_unsigned())
            gaps.append(gap)
            gap = 0
    return found, gaps[1:]


def prbs31_holds(words):
    bits = np.array([word >> index & 1 for word in words for index in range(16)])
    return bool(np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28]))


@cocotb.test()
async def normal(dut):
    harness, lane, ready_us, found = await train_once(dut, parameters(), "normal")
    stream, gaps = await words(dut)
    gearbox = prbs31_holds(stream) and set(gaps) == {2}
    passed = (ready_us is not None and ready_us <= TRAIN_US and found["state"] == "READY" and found["errors"] == 0
              and found["bits"] >= 65536 and gearbox and lines_clean(found))
    record_result("normal", passed, ready_us=ready_us, state_us=state_times(lane, ready_us),
                  gearbox_prbs31=gearbox, **found)


@cocotb.test()
async def train(dut):
    link = parameters()
    harness, lane, ready_us, found = await train_once(dut, link, "train")
    trace = lane.trace + [dict(lane.trace[-1], time_us=ready_us)] if ready_us is not None else lane.trace
    result = {"ready_us": ready_us, "prbs31_bits": found["bits"], "prbs31_errors": found["errors"],
              "state": found["state"], "cause": found["cause"], "tap": found["tap"], "pi": found["pi"],
              "trims": found["trims"], "thr": found["thr"], "state_us": state_times(lane, ready_us),
              "line_violations": found["line_violations"], "trace": trace}
    with open(os.environ["LOGIC_TRAINED"], "w") as handle:
        json.dump(result, handle)
    record_result("train", ready_us is not None and lines_clean(found), ready_us=ready_us)


# ------------------------------------------------------------------------------
# Calibration failure: an offset beyond the trim range, either way
# ------------------------------------------------------------------------------

async def calfail(dut, slicer, offset):
    link = parameters()
    offsets = np.array(link.offsets, dtype=float)
    offsets[slicer] = offset
    harness, lane = await begin(dut, changed(link, offsets=offsets))
    passed, found = await fails_with(dut, harness, lane, "cal", 200)
    return passed and found["failed_in"] == "CAL" and lines_clean(found), found


@cocotb.test()
async def calfail_high(dut):
    # error slicer ee 80 mV high: ones at the lowest trim already
    link = parameters()
    passed, found = await calfail(dut, 2, abs(link.trim[2]).max() + 0.025)
    record_result("calfail_high", passed, **found)


@cocotb.test()
async def calfail_low(dut):
    # data slicer do 80 mV low: never half ones within range
    link = parameters()
    passed, found = await calfail(dut, 1, -(abs(link.trim[1]).max() + 0.025))
    record_result("calfail_low", passed, **found)


# ------------------------------------------------------------------------------
# A dead data path never looks error-free
# ------------------------------------------------------------------------------

async def dead(dut, name, stuck=None, source=None):
    held = {}

    def probe():
        held["reference"] = dut.dut.u_check.reference.value.to_unsigned()

    harness, lane = await begin(dut, parameters(), source=source, probe=probe)
    reference = held["reference"]
    if stuck is not None:
        await wait_state(harness, lane, (COARSE, FAIL), 200, poll_us=0.2)
        lane.stuck = stuck
    passed, found = await fails_with(dut, harness, lane, "lock", 300)
    passed = passed and found["failed_in"] == "COARSE" and reference != 0 and lines_clean(found)
    record_result(name, passed, reference_after_reset=reference, **found)


@cocotb.test()
async def dr6_stuck_zero(dut):
    await dead(dut, "dr6_stuck_zero", stuck=0)


@cocotb.test()
async def dr6_stuck_one(dut):
    await dead(dut, "dr6_stuck_one", stuck=1)


@cocotb.test()
async def dr6_reset_generator(dut):
    # A far-end generator freshly reset to the all-zero state sends zeros through
    # the channel, which satisfy both PRBS recurrences.
    await dead(dut, "dr6_reset_generator", source=Constant(0))


@cocotb.test()
async def prbs7_lock(dut):
    # PRBS7 from the far end with the checker set to PRBS7: locked through COARSE
    harness = Harness(dut)
    await harness.reset()
    lane = Lane(harness, parameters(), Prbs(7, 0x5A))
    lane.start()
    await harness.configure(CTLE_CODE, prbs31=False)
    await harness.start()
    state = await wait_state(harness, lane, (CENTRE, FAIL), 200, poll_us=0.5)
    locked = int(dut.dut.u_check.locked.value)
    found = await summary(harness)
    lane.stop()
    passed = state == CENTRE and locked == 1 and found["cause"] == [] and lines_clean(found)
    record_result("prbs7_lock", passed, locked=locked, **found)


# ------------------------------------------------------------------------------
# clk_div stopped during CAL
# ------------------------------------------------------------------------------

async def stopped(dut, name, pclk_ps):
    harness, lane = await begin(dut, parameters(), pclk_ps=pclk_ps)
    await wait_state(harness, lane, (CAL,), 50, poll_us=0.2)
    await Timer(2000, unit="ns")
    lane.stop()
    await FallingEdge(dut.clk_div)
    harness.stop_clk_div()
    stop_ns = harness.now_us() * 1000

    cycles = None
    while harness.now_us() * 1000 - stop_ns < 4 * WATCH_LIMIT * pclk_ps / 1000:
        status = await harness.status()
        if "clock" in cause_names(status["cause"]):
            cycles = (harness.now_us() * 1000 - stop_ns) / (pclk_ps / 1000)
            break
    found = await summary(harness)
    harness.start_clk_div()
    passed = (cycles is not None and cycles <= WATCH_LIMIT and found["state"] == "FAIL"
              and found["cause"] == ["clock"] and lines_clean(found))
    record_result(name, passed, pclk_cycles=None if cycles is None else round(cycles, 1), **found)


@cocotb.test()
async def dr7_clock_stopped(dut):
    await stopped(dut, "dr7_clock_stopped", 10000)


@cocotb.test()
async def dr7_clock_stopped_slow_host(dut):
    await stopped(dut, "dr7_clock_stopped_slow_host", 80000)


# ------------------------------------------------------------------------------
# Start bit: late, and missing
# ------------------------------------------------------------------------------

@cocotb.test()
async def r21_late_start(dut):
    harness = Harness(dut)
    await harness.reset()
    dut.plain.value = 1
    await Timer(300000, unit="ns")
    idle = await harness.status()
    dut.plain.value = 0
    lane = Lane(harness, parameters(), Prbs(31, PRBS_SEED))
    lane.start()
    start_us = harness.now_us()
    await harness.configure(CTLE_CODE)
    await harness.start()
    ready_us = await wait_ready(harness, start_us + TRAIN_US + 50)
    if ready_us is not None:
        await lane.hand_over()
    lane.stop()
    found = await summary(harness)
    passed = (idle["state"] == IDLE and idle["cause"] == 0 and ready_us is not None
              and ready_us - start_us <= TRAIN_US and found["errors"] == 0 and lines_clean(found))
    record_result("r21_late_start", passed, idle_state=STATES[idle["state"]], start_us=start_us,
                  ready_us=ready_us, **found)


@cocotb.test()
async def idle_hold(dut):
    # a start bit ahead of any CTLE code is ignored, and IDLE then waits
    harness = Harness(dut)
    await harness.reset()
    dut.plain.value = 1
    await harness.start()
    await harness.configure(CTLE_CODE)
    await Timer(HOLD_US * 1000, unit="ns")
    found = await summary(harness)
    passed = found["state"] == "IDLE" and found["cause"] == [] and lines_clean(found)
    record_result("idle_hold", passed, held_us=HOLD_US, **found)


# ------------------------------------------------------------------------------
# READY held, at every host clock
# ------------------------------------------------------------------------------

async def ready_hold(dut, name, pclk_ps, hold_us):
    harness, lane, ready_us, found = await train_once(dut, parameters(), name, pclk_ps=pclk_ps, hold_us=hold_us)
    passed = (ready_us is not None and found["state"] == "READY" and found["cause"] == []
              and found["errors"] == 0 and lines_clean(found))
    record_result(name, passed, pclk_ps=pclk_ps, ready_us=ready_us, held_us=hold_us, **found)


@cocotb.test()
async def r36_ready_hold(dut):
    await ready_hold(dut, "r36_ready_hold", 10000, HOLD_US)


@cocotb.test()
async def r39_pclk_50(dut):
    await ready_hold(dut, "r39_pclk_50", 20000, 200)


@cocotb.test()
async def r39_pclk_25(dut):
    await ready_hold(dut, "r39_pclk_25", 40000, 200)


@cocotb.test()
async def r39_pclk_12m5(dut):
    await ready_hold(dut, "r39_pclk_12m5", 80000, 200)


@cocotb.test()
async def r39_pclk_100_ppm(dut):
    await ready_hold(dut, "r39_pclk_100_ppm", 10000 / 1.0001, 300)


# ------------------------------------------------------------------------------
# Tap from both ends, data level at 80% of the threshold range
# ------------------------------------------------------------------------------

async def tap_ends(dut, name, tap_seed):
    link = parameters()
    scale = 0.8 * link.threshold.max() / link.pulses[CTLE_CODE].max()
    link = changed(link, pulses=link.pulses * scale)
    ideal = None
    # The LMS needs at least four cycles a step, so a trace point at every write of
    # the model holds every tap code, the start code included.
    harness, lane, ready_us, found = await train_once(dut, link, name, tap_seed=tap_seed, trace_cycles=4)
    if lane.decisions.code is not None:
        table = lane.decisions.cursor_table(CTLE_CODE, found["pi"])
        cursors = table["matrix"][:, 0]
        first_post = float(cursors[table["high"] - 1])
        ideal = int(np.argmin(np.abs(link.tap_weights - first_post)))
    # the tap must be seen at its starting end once the LMS has begun
    taps = [point["tap"] for point in lane.trace if point["state"] in ("COARSE", "CENTRE")]
    start_seen = bool(taps) and (max(taps) >= 24 if tap_seed == 31 else min(taps) <= 3)
    passed = (ready_us is not None and ideal is not None and abs(found["tap"] - ideal) <= 1 and start_seen
              and found["errors"] == 0 and lines_clean(found))
    record_result(name, passed, tap_seed=tap_seed, tap_ideal=ideal, tap_range_seen=[min(taps), max(taps)],
                  ready_us=ready_us, scale=round(scale, 3), **found)


@cocotb.test()
async def r31_tap_from_zero(dut):
    await tap_ends(dut, "r31_tap_from_zero", 0)


@cocotb.test()
async def r31_tap_from_top(dut):
    await tap_ends(dut, "r31_tap_from_top", 31)


# ------------------------------------------------------------------------------
# Time-outs: each training state stalled, and the 1 ms limit
# ------------------------------------------------------------------------------

async def stall(dut, name, state):
    harness, lane = await begin(dut, parameters())
    reached = await wait_state(harness, lane, (state, FAIL), 400, poll_us=0.2)
    entry = harness.now_us()
    if state == READY:
        # wait out the model until READY's first check is under way
        await Timer(1000, unit="ns")
    dut.dut.u_seq.progress.value = Force(0)
    lane.stop()
    dut.plain.value = 1
    limit = 4 * NOMINAL_US[state]
    ended = await wait_state(harness, lane, (FAIL,), entry + limit + 20, poll_us=0.5)
    fail_us = harness.now_us()
    if ended == FAIL:
        await host_fail(harness)
    dut.dut.u_seq.progress.value = Release()
    found = await summary(harness)
    after = fail_us - entry
    passed = (reached == state and ended == FAIL and found["cause"] == ["timeout"]
              and found["failed_in"] == STATES[state] and limit - 1 <= after <= limit + 1.5 and lines_clean(found))
    record_result(name, passed, limit_us=limit, fail_after_us=round(after, 2), **found)


@cocotb.test()
async def timeout_cal(dut):
    await stall(dut, "timeout_cal", CAL)


@cocotb.test()
async def timeout_coarse(dut):
    await stall(dut, "timeout_coarse", COARSE)


@cocotb.test()
async def timeout_centre(dut):
    await stall(dut, "timeout_centre", CENTRE)


@cocotb.test()
async def timeout_adapt(dut):
    await stall(dut, "timeout_adapt", ADAPT)


@cocotb.test()
async def timeout_ready_check(dut):
    await stall(dut, "timeout_ready_check", READY)


@cocotb.test()
async def timeout_training(dut):
    # state time-outs held off, so only the 1 ms limit from the start bit is left
    harness, lane = await begin(dut, parameters())
    await wait_state(harness, lane, (CAL,), 50, poll_us=0.2)
    start_us = lane.state_entry.get("CAL", harness.now_us())
    dut.dut.u_seq.progress.value = Force(0)
    dut.dut.u_seq.state_expired.value = Force(0)
    lane.stop()
    dut.plain.value = 1
    ended = await wait_state(harness, lane, (FAIL,), start_us + TRAIN_US + 20, poll_us=1.0)
    after = harness.now_us() - start_us
    if ended == FAIL:
        await host_fail(harness)
    dut.dut.u_seq.progress.value = Release()
    dut.dut.u_seq.state_expired.value = Release()
    found = await summary(harness)
    passed = (ended == FAIL and found["cause"] == ["train"] and TRAIN_US - 2 <= after <= TRAIN_US + 2
              and lines_clean(found))
    record_result("timeout_training", passed, limit_us=TRAIN_US, fail_after_us=round(after, 2), **found)

