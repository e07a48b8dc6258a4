import dataclasses
import os
import re
import tomllib
from pathlib import Path

from ..frame import HD
from .measure import CharacterisationError

HEIGHT_UM = HD.height / 1000


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclasses.dataclass(frozen=True)
class Setup:
    root: Path
    corners: dict
    options: str
    lef: tuple

    def corner(self, name):
        if name not in self.corners:
            raise CharacterisationError(f"the configuration has no corner {name}; it has {', '.join(self.corners) or 'none'}")
        return self.corners[name]


def _read(path, root, seen):
    if path in seen:
        raise CharacterisationError(f"{path} includes itself")
    if not path.is_file():
        raise CharacterisationError(f"there is no configuration {path}")
    with path.open("rb") as stream:
        table = tomllib.load(stream)
    found = [table]
    for name in [table["include"]] if isinstance(table.get("include"), str) else table.get("include", []):
        found += _read((root / name).resolve(), root, seen | {path})
    return found


def read_setup(config, root=None):
    """Corners, simulator options and LEF paths from a signoff configuration and the files that it includes. Paths in
    it are taken from the project's root, which is the working folder unless given."""
    root = Path(root or Path.cwd()).resolve()
    tables = _read((root / config).resolve(), root, frozenset())
    corners, options, lef = {}, [], []
    kits = {table["kit"] for table in tables if "kit" in table}
    if kits != {"sky130"}:
        raise CharacterisationError(f"the characteriser knows the models of kit sky130 only, and the configuration names {', '.join(sorted(kits)) or 'no kit'}")
    for table in tables:
        for entry in table.get("corner", []):
            corners.setdefault(entry["name"], {}).update(entry)
        if "options" in table.get("spice", {}):
            options.append(table["spice"]["options"])
        lef += table.get("library", {}).get("lef", [])
    if len(options) != 1:
        raise CharacterisationError(f"the configuration needs exactly one [spice] options, and has {len(options)}")
    built = {}
    for name, entry in corners.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacterisationError(f"corner {name} has no {', '.join(missing)}")
        if entry["process"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise CharacterisationError(f"corner {name} has the process {entry['process']!r}, which the kit's models have no section for")
        built[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    return Setup(root, built, options[0], tuple(lef))


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterisationError("PDK_ROOT is not set, so the device models can't be found")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise CharacterisationError(f"there are no device models at {path}")
    return path


def lef_width(setup, cell):
    """The cell's width in um from the SIZE of its LEF macro, whose height must be the row's."""
    paths = [setup.root / os.path.expandvars(pattern.replace("{cell}", cell)) for pattern in setup.lef]
    if not paths:
        raise CharacterisationError("the configuration names no LEF ([library] lef)")
    for path in paths:
        if not path.is_file():
            raise CharacterisationError(f"there is no LEF {path}")
        macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", path.read_text())
        size = macro and re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1])
        if size:
            width, height = map(float, size.groups())
            if abs(height - HEIGHT_UM) > 1e-6 or width <= 0:
                raise CharacterisationError(f"{path} gives {cell} the size {width:g} by {height:g} um, not a width by the row's {HEIGHT_UM} um")
            return width
    raise CharacterisationError(f"no LEF of {', '.join(map(str, paths))} has a MACRO {cell} with a SIZE")
