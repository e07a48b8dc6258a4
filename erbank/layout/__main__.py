import argparse
import datetime
import importlib
import pathlib

import gdstk

# fixed so that a rebuilt GDS is byte-equal to the last one
STAMP = datetime.datetime(2000, 1, 1)


def main():
    parser = argparse.ArgumentParser(prog="python -m erbank.layout")
    parser.add_argument("cell", help="full cell name, such as erbank__lat1_1")
    parser.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args()

    module = importlib.import_module(f"erbank.layout.{args.cell.removeprefix('erbank__')}")
    library = gdstk.Library("erbank", unit=1e-6, precision=1e-9)
    library.add(module.build())
    args.folder.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.folder / f"{args.cell}.gds", timestamp=STAMP)


if __name__ == "__main__":
    main()
