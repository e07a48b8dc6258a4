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
    parser.add_argument("--corner", required=True, action="append", help="corner name from the configuration, once for each corner")
    parser.add_argument("--out", required=True, help="Liberty file to write, {corner} standing for the corner's name")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist of each cell, {cell} standing for its name")
    parser.add_argument("--work", default="build/characterise", help="folder of the ngspice runs")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once, by default one a core this process may use")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)

    started = time.monotonic()
    try:
        setup = read_setup(options.config)
        corners = [setup.corner(name) for name in options.corner]
        if len(corners) > 1 and "{corner}" not in options.out:
            raise CharacterisationError(f"--out {options.out} names no {{corner}}, so {len(corners)} corners would write one file")
        cells = [known_cell(name) for name in options.cells]
        netlists = {cell.name: options.netlist.replace("{cell}", cell.name) for cell in cells}
        for path in netlists.values():
            if not (setup.root / path).is_file():
                raise CharacterisationError(f"there is no netlist {path}")
        widths = {cell.name: lef_width(setup, cell.name) for cell in cells}
        results, records = characterise(cells, corners, {name: setup.root / path for name, path in netlists.items()},
                                        setup.options, setup.root / options.work, options.workers)
        texts = {corner.name: liberty.write(corner, [(cell, netlists[cell.name], widths[cell.name], results[corner.name, cell.name]) for cell in cells])
                 for corner in corners}
    except CharacterisationError as error:
        print(f"erbank.characterise: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        out = Path(options.out.replace("{corner}", corner.name))
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(texts[corner.name])
        print(f"{corner.name}: {len(cells)} ngspice processes, {sum(record.runs for record in records[corner.name])} runs, "
              f"{sum(record.cpu for record in records[corner.name]):.0f} s of ngspice; wrote {out}")
    print(f"{time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
