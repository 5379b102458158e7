# ==============================================================================
# __init__.py   generators of the leaf cell schematics
# ==============================================================================

from pathlib import Path

from . import clock, dcore, deser, front

FAMILIES = (front, dcore, clock, deser)
CELLS = Path(__file__).resolve().parent.parent


def generate(folder=CELLS):
    return [sheet.write(folder) for family in FAMILIES for sheet in family.sheets()]
