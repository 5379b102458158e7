# ==============================================================================
# decisions.py   slicer decisions of the lane for the logic bench
# ==============================================================================

import numpy as np

from . import picode
from .link import LinkParameters
from .prbs import POLYNOMIALS

SLICERS = 4      # de do ee eo
BITS = 8         # one clk_div cycle


class DecisionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bit sources
# ------------------------------------------------------------------------------

class Prbs:
    """Fibonacci PRBS in blocks, the same sequence as model.prbs.prbs(order, count, seed)."""

    def __init__(self, order, seed=1):
        if order not in POLYNOMIALS:
            raise ValueError(f"no PRBS of order {order}")
        self.order = order
        self.first, self.second = POLYNOMIALS[order]
        state = seed & ((1 << order) - 1)
        if state == 0:
            raise ValueError("a PRBS seed must be non-zero")
        self.history = np.array([(state >> bit) & 1 for bit in reversed(range(order))], dtype=np.int8)

    def __call__(self, count):
        # b[n] = b[n - first] ^ b[n - second], so a block shorter than `second` is all known
        block = self.second
        bits = np.concatenate([self.history, np.empty(count + block, dtype=np.int8)])
        start = self.order
        for index in range(start, start + count, block):
            bits[index:index + block] = (bits[index - self.first:index - self.first + block]
                                         ^ bits[index - self.second:index - self.second + block])
        out = bits[start:start + count]
        self.history = bits[start + count - self.order:start + count].copy()
        return out.copy()


class Constant:
    """A dead data path: every bit the same."""

    def __init__(self, bit):
        self.bit = int(bool(bit))

    def __call__(self, count):
        return np.full(count, self.bit, dtype=np.int8)


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

class Decisions:
    """Slicer decisions of one clk_div cycle for the codes on the lines.

    Bit m is launched at m UI, and the even slicer decides the bit whose main cursor lies nearest its
    instant. The phase is followed across code steps, so a walk past the end of the code table moves
    the sampled bit by one, as it does in the lane.
    """

    def __init__(self, parameters, source, seed=1, margin=256):
        if not isinstance(parameters, LinkParameters):
            raise DecisionError("decisions need a LinkParameters")
        parameters.check()
        self.parameters = parameters
        self.source = source
        self.rng = np.random.default_rng(seed)
        self.ui = parameters.ui
        self.period = 2 * parameters.ui

        self.symbols = np.empty(0)
        self.bits = np.empty(0, dtype=np.int8)
        self.origin = -margin
        self.cycle_count = 0
        self.phase = None
        self.code = None
        self.previous = -1.0
        self.codes = {}
        self.cursors = {}
        self.noise_block = None
        self.noise_index = 0
        self.block = None
        self.silent = [0.0] * BITS

        self.tap_weights = [float(value) for value in parameters.tap_weights]
        self.offsets = [float(value) for value in parameters.offsets]
        self.trim = np.asarray(parameters.trim, dtype=float).tolist()
        self.even = [float(value) % (2 * parameters.ui) for value in parameters.instants[:, 0]]
        self.threshold = [float(value) for value in parameters.threshold]

    # --------------------------------------------------------------------------
    # Precomputed per CTLE code and interpolator code
    # --------------------------------------------------------------------------

    def line_code(self, units, signs):
        key = (units, signs)
        if key not in self.codes:
            code = picode.code_of([(units >> line) & 1 for line in range(picode.UNITS)],
                                  [(signs >> pair) & 1 for pair in range(2)])
            if code is None:
                raise DecisionError(f"interpolator lines {units:04x}/{signs:x} hold no code")
            self.codes[key] = code
        return self.codes[key]

    def cursor_table(self, ctle, code):
        key = (ctle, code)
        if key in self.cursors:
            return self.cursors[key]

        parameters = self.parameters
        time = parameters.pulse_time
        pulse = np.asarray(parameters.pulses[ctle], dtype=float)
        slope = np.gradient(pulse, time)
        peak = time[int(np.argmax(pulse))]

        even = parameters.instants[code, 0] % self.period
        odd = even + (parameters.instants[code, 1] - parameters.instants[code, 0]) % self.period
        lead = int(np.round((even - peak) / self.ui))

        # k runs over earlier bits (positive) and later bits (negative) of the decided one
        low = int(np.floor((time[0] - peak) / self.ui)) - 1
        high = int(np.ceil((time[-1] - peak) / self.ui)) + 1
        offsets = np.arange(high, low - 1, -1)
        rows = []
        for instant in (even - lead * self.ui, odd - (lead + 1) * self.ui):
            points = instant + offsets * self.ui
            rows.append(np.interp(points, time, pulse, left=0.0, right=0.0))
        for instant in (even - lead * self.ui, odd - (lead + 1) * self.ui):
            points = instant + offsets * self.ui
            rows.append(np.interp(points, time, slope, left=0.0, right=0.0))

        table = {"lead": lead, "high": high, "span": offsets.size, "matrix": np.array(rows).T}
        self.cursors[key] = table
        return table

    # --------------------------------------------------------------------------
    # Bits and noise
    # --------------------------------------------------------------------------

    def ensure(self, last):
        """Bits up to absolute index `last` inclusive."""
        have = self.origin + self.bits.size - 1
        if last > have:
            count = max(last - have, 4096)
            fresh = np.asarray(self.source(count), dtype=np.int8)
            if fresh.shape != (count,) or np.any((fresh != 0) & (fresh != 1)):
                raise DecisionError("the bit source gave something other than bits")
            self.bits = np.concatenate([self.bits, fresh])
            self.symbols = np.concatenate([self.symbols, 2.0 * fresh - 1.0])

    def history(self, start, count):
        """Source bits from absolute index start, as the lane would have received them."""
        self.ensure(start + count - 1)
        first = start - self.origin
        if first < 0:
            raise DecisionError("bits before the start of the record")
        return self.bits[first:first + count].copy()

    def noise(self):
        if self.noise_block is None or self.noise_index == len(self.noise_block[0]):
            size = 4096
            self.noise_block = (self.rng.normal(0.0, self.parameters.noise, (size, BITS, 2)).tolist(),
                                self.rng.normal(0.0, self.parameters.jitter, (size, BITS)).tolist())
            self.noise_index = 0
        index = self.noise_index
        self.noise_index += 1
        return self.noise_block[0][index], self.noise_block[1][index]

    def data_terms(self, ctle, code, table, first, cycles=128):
        """Summer levels and slopes at the eight instants of the cycle whose first bit is `first`.

        The data term depends on the bits, the CTLE code and the interpolator code alone, so it is
        worked out for a block of cycles ahead and kept while neither code moves.
        """
        block = self.block
        if block is None or block[0] != (ctle, code) or not block[1] <= first < block[1] + 8 * cycles \
                or (first - block[1]) % 8:
            start = first - table["high"]
            if start < self.origin:
                raise DecisionError("the phase walked back past the start of the bit record")
            length = table["span"] + 8 * cycles - 1
            self.ensure(start + length - 1)
            segment = self.symbols[start - self.origin:start - self.origin + length]
            windows = np.lib.stride_tricks.sliding_window_view(segment, table["span"])
            values = windows @ table["matrix"]
            parity = np.arange(values.shape[0]) & 1
            rows = np.arange(values.shape[0])
            levels = values[rows, parity].reshape(cycles, BITS).tolist()
            slopes = values[rows, 2 + parity].reshape(cycles, BITS).tolist()
            block = self.block = ((ctle, code), first, levels, slopes)
        index = (first - block[1]) // 8
        return block[2][index], block[3][index]

    # --------------------------------------------------------------------------
    # One clk_div cycle
    # --------------------------------------------------------------------------

    def follow(self, code):
        """Twice the number of whole periods that the phase has walked past the table."""
        even = self.even
        if self.phase is None:
            self.phase = even[code]
        elif code != self.code:
            self.phase += (even[code] - even[self.code] + self.ui) % self.period - self.ui
        self.code = code
        return 2 * round((self.phase - even[code]) / self.period)

    def cycle(self, ctle, tap, units, signs, trims, threshold, cal):
        """Decisions (d_e, d_o, e_e, e_o), each four bits with bit 0 the earliest, for port codes."""
        if not 0 <= ctle < 8 or not 0 <= tap < 32 or not 0 <= threshold < 128:
            raise DecisionError(f"code out of range: ctle {ctle}, tap {tap}, threshold {threshold}")
        code = self.line_code(units, signs)
        table = self.cursor_table(ctle, code)
        first = 8 * self.cycle_count + self.follow(code) + table["lead"]
        self.cycle_count += 1

        voltage, jitter = self.noise()
        if cal:
            levels = slopes = self.silent
        else:
            levels, slopes = self.data_terms(ctle, code, table, first)
        trim = [self.trim[slicer][trims[slicer]] for slicer in range(SLICERS)]
        tap_weight = self.tap_weights[tap]
        level = self.threshold[threshold]
        offsets = self.offsets

        data = [0, 0]
        error = [0, 0]
        previous = self.previous
        for index in range(BITS):
            half = index & 1
            summed = levels[index] + jitter[index] * slopes[index] - tap_weight * previous
            decided = summed + offsets[half] + trim[half] + voltage[index][0] > 0.0
            above = summed + offsets[2 + half] + trim[2 + half] + voltage[index][1] > level
            data[half] |= int(decided) << (index >> 1)
            error[half] |= int(above) << (index >> 1)
            previous = 1.0 if decided else -1.0
        self.previous = previous
        return data[0], data[1], error[0], error[1]

    def next_bit(self, ctle):
        """Absolute index of the first bit that the next cycle decides at the current code."""
        if self.code is None:
            raise DecisionError("no cycle decided yet")
        table = self.cursor_table(ctle, self.code)
        return 8 * self.cycle_count + 2 * round((self.phase - self.even[self.code]) / self.period) + table["lead"]
