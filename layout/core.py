"""Draws the dummy column and the sense amplifier of Seltide for sky130A."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import write  # noqa: E402
from dummy_column import dummy_column  # noqa: E402
from sense_amp import sense_amp  # noqa: E402

CELLS = {
    "sense_amp": sense_amp,
    "dummy_column": lambda: dummy_column()[0],
}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    names = sys.argv[2:] or list(CELLS)
    for name in names:
        write(CELLS[name](), os.path.join(folder, f"{name}.gds"))


if __name__ == "__main__":
    main()
