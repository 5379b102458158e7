# ==============================================================================
# lane.py   clocks, register port and lane model around rx_ctrl
# ==============================================================================

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.decisions import Decisions  # noqa: E402

# ------------------------------------------------------------------------------
# Registers and states
# ------------------------------------------------------------------------------

CONTROL = 0x00
START   = 0x04
STATUS  = 0x08
TRIMS   = 0x0C
CODES   = 0x10
ERRORS  = 0x14
BITS    = 0x18

STATES = ("IDLE", "CAL", "COARSE", "CENTRE", "ADAPT", "READY", "FAIL")
IDLE, CAL, COARSE, CENTRE, ADAPT, READY, FAIL = range(7)
CAUSES = ("cal", "lock", "eye", "check", "timeout", "train", "clock")

CLK_DIV_NS = 5.0
CYCLE_S    = 5e-9


def cause_names(cause):
    return [name for bit, name in enumerate(CAUSES) if cause >> bit & 1]


def signed(value, bits):
    return value - (1 << bits) if value >= 1 << (bits - 1) else value


def unpack(value):
    """Codes on the lane's lines from the harness's packed vector."""
    return {
        "ctle":    value & 0x7,
        "units":   value >> 3 & 0xFFFF,
        "signs":   value >> 19 & 0x3,
        "tap":     value >> 21 & 0x1F,
        "trims":   [value >> shift & 0x3F for shift in (26, 32, 38, 44)],
        "thr":     value >> 50 & 0x7F,
        "cal":     value >> 57 & 0x1,
        "state":   value >> 58 & 0x7,
    }


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------

class Harness:
    def __init__(self, dut, pclk_ps=10000):
        self.dut = dut
        self.pclk_ps = pclk_ps
        self.reset_time = 0.0

    async def reset(self, pclk_ps=None, probe=None):
        dut = self.dut
        if pclk_ps is not None:
            self.pclk_ps = pclk_ps
        dut.pclk_half_ns.value = self.pclk_ps / 2000
        dut.pclk_run.value = 1
        dut.clk_div_run.value = 1
        dut.presetn.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.slicers.value = 0
        dut.mark.value = 0
        dut.plain.value = 0
        dut.plain_load.value = 0
        dut.plain_history.value = 1
        dut.monitor_clear.value = 1
        await Timer(1, unit="ns")
        dut.monitor_clear.value = 0
        for _ in range(4):
            await RisingEdge(dut.pclk)
        await FallingEdge(dut.pclk)
        if probe is not None:
            probe()
        dut.presetn.value = 1
        self.reset_time = cocotb.utils.get_sim_time(unit="ns")

    def stop_clk_div(self):
        self.dut.clk_div_run.value = 0

    def start_clk_div(self):
        self.dut.clk_div_run.value = 1

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.penable.value = 0
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        dut.penable.value = 0
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        value = dut.prdata.value.to_unsigned()
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def status(self):
        value = await self.read(STATUS)
        return {"state": value & 0x7, "ready": value >> 4 & 1, "fail": value >> 5 & 1,
                "cause": value >> 8 & 0x7F, "failed_in": value >> 16 & 0x7}

    async def codes(self):
        trims = await self.read(TRIMS)
        codes = await self.read(CODES)
        return {"trims": [signed(trims >> shift & 0x3F, 6) for shift in (0, 8, 16, 24)],
                "tap": codes & 0x1F, "thr": signed(codes >> 8 & 0x7F, 7), "pi": codes >> 16 & 0x3F}

    async def configure(self, ctle, prbs31=True, tap_seed=0):
        await self.write(CONTROL, ctle | int(prbs31) << 4 | tap_seed << 8)

    async def start(self):
        await self.write(START, 1)

    def now_us(self):
        return (cocotb.utils.get_sim_time(unit="ns") - self.reset_time) / 1000

    def violations(self):
        return self.dut.monitor_violations.value.to_unsigned()

    def steps(self):
        return self.dut.monitor_steps.value.to_unsigned()


# ------------------------------------------------------------------------------
# Lane model on clk_div
# ------------------------------------------------------------------------------

class Lane:
    """Drives the slicer bits from the decision model, one clk_div cycle at a time."""

    def __init__(self, harness, parameters, source, seed=1, trace_cycles=400):
        self.harness = harness
        self.decisions = Decisions(parameters, source, seed=seed)
        self.trace_cycles = trace_cycles
        self.trace = []
        self.state_entry = {}
        self.running = False
        self.task = None
        self.stuck = None
        self.codes = None
        self.handing = None

    def start(self):
        self.running = True
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        """Writes four cycles of decisions at every fourth falling edge of clk_div.

        One write a four cycles keeps the bench's callbacks few. The codes are read once for the
        four, so the model answers a code change up to four cycles late, well inside the settling
        that the sequencer allows after every change.
        """
        dut = self.harness.dut
        decisions = self.decisions
        await FallingEdge(dut.clk_div)
        wait = Timer(4 * CLK_DIV_NS, unit="ns")
        count = 0
        last_state = None
        mark = 0
        while self.running:
            if self.handing is not None:
                await self.switch()
                break
            codes = unpack(dut.codes.value.to_unsigned())
            self.codes = codes
            state = codes["state"]
            if state != last_state:
                self.state_entry.setdefault(STATES[state], self.harness.now_us())
                last_state = state
                self.record(codes)
            elif count % self.trace_cycles == 0:
                self.record(codes)
            count += 4

            queue = 0
            for slot in range(4):
                de, do, ee, eo = decisions.cycle(codes["ctle"], codes["tap"], codes["units"], codes["signs"],
                                                 codes["trims"], codes["thr"], codes["cal"])
                if self.stuck is not None:
                    de = do = ee = eo = 0xF if self.stuck else 0x0
                queue |= (de | do << 4 | ee << 8 | eo << 12) << (16 * slot)
            dut.slicers.value = queue
            mark ^= 1
            dut.mark.value = mark
            await wait

    def record(self, codes):
        self.trace.append({
            "time_us": round(self.harness.now_us(), 4),
            "state": STATES[codes["state"]],
            "trims": [signed(code, 6) for code in codes["trims"]],
            "tap": codes["tap"],
            "thr": signed(codes["thr"], 7),
            "pi": self.decisions.line_code(codes["units"], codes["signs"]),
        })

    async def hand_over(self):
        """Stops the model at the end of its last four cycles and lets the harness continue the same
        PRBS31 from there, with no break that the checker could see."""
        self.handing = Event()
        await self.handing.wait()

    async def switch(self):
        dut = self.harness.dut
        first = self.decisions.next_bit(self.codes["ctle"])
        bits = self.decisions.history(first - 31, 31)
        history = 0
        for age, bit in enumerate(bits[::-1]):
            history |= int(bit) << age
        dut.plain_history.value = history
        dut.plain_load.value = 1
        dut.plain.value = 1
        await Timer(100, unit="ps")
        dut.plain_load.value = 0
        self.running = False
        self.handing.set()

    def stop(self):
        self.running = False


async def wait_ready(harness, limit_us, poll_us=0.5):
    """Waits for READY after its check, or FAIL, reading the host outputs; returns the time in us or None."""
    dut = harness.dut
    cycles = int(poll_us * 1000 / CLK_DIV_NS)
    while harness.now_us() < limit_us:
        await Timer(cycles * CLK_DIV_NS, unit="ns")
        if dut.ready.value == 1:
            return harness.now_us()
        if dut.fail.value == 1:
            return None
    return None


async def wait_state(harness, lane, states, limit_us, poll_us=1.0):
    """Waits, reading the state on the lines, until one of `states` or the limit; returns the state."""
    dut = harness.dut
    cycles = int(poll_us * 1000 / CLK_DIV_NS)
    while harness.now_us() < limit_us:
        await Timer(cycles * CLK_DIV_NS, unit="ns")
        state = dut.codes.value.to_unsigned() >> 58 & 0x7
        if state in states:
            return state
    return dut.codes.value.to_unsigned() >> 58 & 0x7


async def host_fail(harness, pclk_cycles=64):
    """Waits for FAIL in the host's copy of the status, once the lines show it; returns whether it came.

    The status crosses to pclk by a toggle handshake a few cycles of each clock behind the lines, so a
    register read made as soon as the lines show FAIL can still return the state before it.
    """
    dut = harness.dut
    for _ in range(pclk_cycles):
        if dut.fail.value == 1:
            return True
        await RisingEdge(dut.pclk)
    return dut.fail.value == 1


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def record_result(name, passed, **details):
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise RuntimeError("LOGIC_RESULTS is not set")
    with open(path, "a") as handle:
        handle.write(json.dumps({"case": name, "passed": bool(passed), **details}) + "\n")
