# ==============================================================================
# __main__.py   rewrites the generated leaf schematics
# ==============================================================================

import argparse
from pathlib import Path

from . import CELLS, generate


def main():
    parser = argparse.ArgumentParser(prog="python3 -m cells.gen",
                                     description="Write the generated leaf schematics.")
    parser.add_argument("--out", type=Path, default=CELLS, help="folder for the .sch files (default: cells)")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for path in generate(arguments.out):
        print(path)


if __name__ == "__main__":
    main()
