import argparse
import datetime
import pathlib

import gdstk

from figtox.library import cells
from figtox.library.catalogue import CELLS
from figtox.library.rules import load

# fixed stamp, so that a rebuilt GDS is equal byte for byte
EPOCH = datetime.datetime(2000, 1, 1)


def write(name, folder, rules):
    canvas = cells.draw(name, rules)
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    path = pathlib.Path(folder) / f"{name}.gds"
    library.write_gds(path, timestamp=EPOCH)
    return path


def main():
    parser = argparse.ArgumentParser(description="draw the cells' GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    rules = load()
    pathlib.Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        print(write(name, args.out, rules))


if __name__ == "__main__":
    main()
