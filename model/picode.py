# ==============================================================================
# picode.py   interpolator code to unit and sign lines
# ==============================================================================

UNITS = 16
CODES = 64


def lines(code):
    """Unit lines (1 steers a unit to I) and sign lines (sign0 negates I, sign1 negates Q) of a 6-bit code.

    One unit line changes per step. A sign changes only at codes 0, 16, 32 and 48, where its pair holds no unit.
    """
    if not 0 <= code < CODES:
        raise ValueError(f"interpolator code {code} is outside 0 to {CODES - 1}")
    quadrant, step = divmod(code, UNITS)
    to_i = quadrant % 2 == 1
    units = [int(to_i) if line < step else int(not to_i) for line in range(UNITS)]
    signs = [int(quadrant in (1, 2)), int(quadrant in (2, 3))]
    return units, signs


def weights(code):
    """Signed unit counts (I, Q) that the code puts on the two phases."""
    units, signs = lines(code)
    on_i = sum(units)
    return (-1 if signs[0] else 1) * on_i, (-1 if signs[1] else 1) * (UNITS - on_i)



def _key(units, signs):
    on_i = sum(int(bool(unit)) for unit in units)
    free = (on_i == 0, on_i == UNITS)
    return tuple(int(bool(unit)) for unit in units), tuple(None if free[pair] else int(bool(signs[pair]))
                                                          for pair in range(2))


CODE_OF_LINES = {_key(*lines(code)): code for code in range(CODES)}


def code_of(units, signs):
    """The code that the lines hold, or None for lines that neither a code nor a walking step holds.

    A sign line is free while its pair holds no unit, so a walk that moves the unit line first and the
    sign a step later passes only through the lines of codes.
    """
    return CODE_OF_LINES.get(_key(units, signs))
