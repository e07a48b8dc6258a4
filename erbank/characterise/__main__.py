import argparse
import os
import sys
import time
from pathlib import Path

from . import liberty
from .cells import cell as known_cell
from .config import lef_width, read_setup
from .measure import CharacterisationError
from .pool import characterise


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m erbank.characterise", description="Characterise cells in ngspice and write a corner's Liberty.")
    parser.add_argument("--config", required=True, help="signoff configuration, such as signoff/erbank.toml")
    parser.add_argument("--corner", required=True, help="corner name from the configuration")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist of each cell, {cell} standing for its name")
    parser.add_argument("--work", default="build/characterise", help="folder of the ngspice runs")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once, by default one a core this process may use")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)

    started = time.monotonic()
    try:
        setup = read_setup(options.config)
        corner = setup.corner(options.corner)
        cells = [known_cell(name) for name in options.cells]
        netlists = {cell.name: options.netlist.replace("{cell}", cell.name) for cell in cells}
        for path in netlists.values():
            if not (setup.root / path).is_file():
                raise CharacterisationError(f"there is no netlist {path}")
        widths = {cell.name: lef_width(setup, cell.name) for cell in cells}
        results, records = characterise(cells, corner, {name: setup.root / path for name, path in netlists.items()},
                                        setup.options, setup.root / options.work, options.workers)
        text = liberty.write(corner, [(cell, netlists[cell.name], widths[cell.name], results[cell.name]) for cell in cells])
    except CharacterisationError as error:
        print(f"erbank.characterise: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{corner.name}: {len(records)} ngspice processes, {sum(record.runs for record in records)} runs, "
          f"{time.monotonic() - started:.0f} s; wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
