# ==============================================================================
# parallel.py   identical parallel transistors merged into one instance
# ==============================================================================

"""Merge the identical parallel fingers of an extracted netlist into one instance with m.

Magic extracts every finger of a drawn transistor as an instance of its own, and ngspice evaluates
each one at every time point. Fingers with the same four nets and the same parameters carry the
same current, so one instance with m equal to their count gives the same circuit. Only transistors
of the kit are merged, within one subcircuit, and only where no multiplier or quoted expression is
set, as in a schematic's netlist. A finger
whose drain and source are swapped is the same finger with its drain and source areas swapped.
Mismatch draws a value for each instance, so a netlist for a mismatch run must not be merged.
"""

import re

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}


class NetlistError(Exception):
    pass


def parameters(tokens, line):
    found = {}
    for token in tokens:
        key, sign, value = token.partition("=")
        if not sign or not key or not value:
            raise NetlistError(f"a transistor parameter is not key=value: {line!r}")
        found[key.lower()] = value
    return found


def identity(tokens, line):
    """The finger's nets and parameters, the same for either order of drain and source."""
    if "'" in line or '"' in line:
        return None
    _, drain, gate, source, bulk, model = tokens[:6]
    values = parameters(tokens[6:], line)
    if "m" in values or "mult" in values:
        return None
    straight = (drain, source, tuple(sorted(values.items())))
    swapped = (source, drain, tuple(sorted((SWAPPED.get(key, key), value) for key, value in values.items())))
    return (gate, bulk, model.lower(), min(straight, swapped))


def merged(text):
    """The netlist with identical parallel transistors as one instance each, and the count removed."""
    lines = text.splitlines()
    kept = []
    first = {}
    counts = {}
    inside = None
    for line in lines:
        tokens = line.split()
        word = tokens[0].lower() if tokens else ""
        if word.startswith("+"):
            raise NetlistError("a continued line can't be merged; the netlist must hold one device a line")
        if word == ".subckt":
            if inside is not None:
                raise NetlistError(f"subcircuit {tokens[1]} opens inside {inside}")
            inside = tokens[1]
        elif word == ".ends":
            if inside is None:
                raise NetlistError("an .ends closes no subcircuit")
            inside = None
        elif inside is not None and word.startswith("x") and len(tokens) >= 6 and TRANSISTOR.match(tokens[5].lower()):
            key = identity(tokens, line)
            if key is not None:
                key = (inside, key)
                if key in first:
                    counts[key] += 1
                    continue
                first[key] = len(kept)
                counts[key] = 1
        kept.append(line)
    if inside is not None:
        raise NetlistError(f"subcircuit {inside} has no .ends")

    removed = 0
    for key, index in first.items():
        if counts[key] > 1:
            kept[index] = f"{kept[index]} m={counts[key]}"
            removed += counts[key] - 1
    return "\n".join(kept) + "\n", removed
