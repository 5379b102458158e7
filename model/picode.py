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
