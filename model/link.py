# ==============================================================================
# link.py   link parameters measured by the block runs
# ==============================================================================

import dataclasses
from pathlib import Path

import numpy as np

from . import compression, picode
from .measure import MeasureError

SLICERS = ("de", "do", "ee", "eo")


@dataclasses.dataclass
class LinkParameters:
    """What the model knows of one corner, every array from block runs at that corner.

    Conventions:
    - Time zero of the pulse responses is the launch of the pulse at the far-end driver, and the
      responses are half the differential step at the even summer output between a lone +1 bit and
      the all -1 level (model.pda.pulse_response), so a stream of +-1 symbols gives the summer
      output as the sum of shifted pulses.
    - instants[code, half] is the sampling instant of the even (half 0) and odd (half 1) slicers
      for interpolator code `code`, taken modulo two unit intervals from the launch of an even bit.
    - Code arrays are indexed by the unsigned value on the port lines: trim[slicer, port] for the
      6-bit trims (two's complement), threshold[port] for the 7-bit threshold (two's complement).
    - trim is the voltage that a trim code adds to the slicer's input, offsets the slicer's own
      input-referred offset, threshold the voltage that the error slicer compares against. A slicer
      decides one when input + offset + trim exceeds its threshold (zero for the data slicers).
    - The pulses are kept as measured. At compression_code the chain's static curve
      L tanh(u / L) with L = compression_limit (model.compression) follows the superposition, and
      chain() gives the pulse of the linear chain that it needs. Without a half-drive run the code
      is -1 and the limit infinite, and the pulses superpose as they are.
    """

    corner: str
    ui: float
    pulse_time: np.ndarray      # s, shape (samples,)
    pulses: np.ndarray          # V, shape (8, samples), one row a CTLE code
    tap_weights: np.ndarray     # V, shape (32,), single-sided step that the first tap removes
    tap_time: np.ndarray        # s, shape (tap_samples,), after the deciding slicer's clock edge
    tap_step: np.ndarray        # 0 to 1, shape (tap_samples,), normalised settling of the tap
    instants: np.ndarray        # s, shape (64, 2)
    offsets: np.ndarray         # V, shape (4,), de do ee eo
    trim: np.ndarray            # V, shape (4, 64)
    threshold: np.ndarray       # V, shape (128,)
    noise: float                # V rms, input-referred at the slicer
    jitter: float               # s rms, random jitter of the sampling instant, both ends combined
    skew: float                 # s, odd instant less even instant less one UI, from the skew bench
    compression_limit: float = compression.LINEAR   # V at the summer output
    compression_code: int = -1                      # CTLE code of the half-drive pulse run

    def save(self, path):
        np.savez(path, **{field.name: getattr(self, field.name) for field in dataclasses.fields(self)})

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no link parameters at {path}")
        with np.load(path) as stored:
            missing = [field.name for field in dataclasses.fields(cls) if field.name not in stored]
            if missing:
                raise ValueError(f"{path.name} lacks {', '.join(missing)}")
            values = {field.name: stored[field.name] for field in dataclasses.fields(cls)}
        for name in ("ui", "noise", "jitter", "skew", "compression_limit"):
            values[name] = float(values[name])
        values["compression_code"] = int(values["compression_code"])
        values["corner"] = str(values["corner"])
        parameters = cls(**values)
        parameters.check()
        return parameters

    def check(self):
        shapes = {"pulses": (8, self.pulse_time.size), "tap_weights": (32,), "tap_step": (self.tap_time.size,),
                  "instants": (picode.CODES, 2), "offsets": (4,), "trim": (4, 64), "threshold": (128,)}
        for name, shape in shapes.items():
            if np.shape(getattr(self, name)) != shape:
                raise ValueError(f"{name} has shape {np.shape(getattr(self, name))}, not {shape}")
        for name in shapes:
            if not np.all(np.isfinite(getattr(self, name))):
                raise ValueError(f"{name} holds a value that is not finite")
        if not self.ui > 0 or self.noise < 0 or self.jitter < 0:
            raise ValueError("ui must be positive, noise and jitter not negative")
        if not self.compression_limit > 0 or not -1 <= self.compression_code < 8:
            raise ValueError(f"compression limit {self.compression_limit} V at CTLE code {self.compression_code}")
        if self.compression_code == -1 and self.compression_limit != compression.LINEAR:
            raise ValueError("a compression limit needs the CTLE code that it was measured at")

    def chain(self, code):
        """Pulse of the linear chain at a CTLE code, and the limit of the static curve that follows it."""
        if self.compression_code == -1:
            return self.pulses[code], compression.LINEAR
        if code != self.compression_code:
            raise MeasureError(f"the compression was measured at CTLE code {self.compression_code}, not {code}")
        return compression.linearised(self.pulses[code], self.compression_limit), self.compression_limit
