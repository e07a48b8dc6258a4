import math
import re
import sys
from pathlib import Path

from erbank.characterise import liberty
from erbank.characterise.measure import CharacterisationError

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TIMESCALE = re.compile(r"`timescale\s+(\d+)\s*([munpf]?)s\s*/\s*(\d+)\s*([munpf]?)s")
PATH = re.compile(r"^\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*[+-]?[=*]>\s*\(?\s*(\w+)[^=]*\)\s*=\s*\(([^()]*)\)$", re.S)
CHECK = re.compile(r"^\$(setuphold|width)\s*\((.*)\)$", re.S)
EVENT = re.compile(r"^(?:(posedge|negedge)\s+)?(\w+)$")
CONDITION = re.compile(r"^if\s*\(([^()]*)\)\s*(\(.*)$", re.S)


def centre(group):
    """The entry in the middle of each axis of a table."""
    rows = group.values()
    row = rows[len(rows) // 2]
    return row[len(row) // 2]


def _cell(library, name):
    found = [group for group in library.all("cell") if group.names == [name]]
    if len(found) != 1:
        raise CharacterisationError(f"the Liberty has {len(found)} cells {name}")
    return found[0]


def _condition(text):
    """A state condition in one spelling for Verilog and Liberty: no spaces, single & and |, and ! for not."""
    return re.sub(r"\s+", "", text).replace("&&", "&").replace("||", "|").replace("~", "!")


def _timing(cell, pin, related, kinds, when=None):
    """The one timing group of the arc, or of the arc in the state when, if given."""
    pins = [group for group in cell.all("pin") if group.names == [pin]]
    if len(pins) != 1:
        raise CharacterisationError(f"the Liberty cell {cell.names[0]} has no pin {pin}")
    found = [group for group in pins[0].all("timing")
             if group.attributes.get("related_pin") == [related] and group.attributes.get("timing_type", ["combinational"])[0] in kinds
             and (when is None or [_condition(text) for text in group.attributes.get("when", [])] == [_condition(when)])]
    if len(found) != 1:
        state = f" when {when}" if when is not None else ""
        raise CharacterisationError(f"the Liberty has {len(found)} timing groups of {pin} from {related} of type {' or '.join(kinds)}{state}")
    return found[0]


def _table(timing, kind):
    found = timing.all(kind)
    if len(found) != 1:
        raise CharacterisationError(f"a timing group of type {timing.attributes.get('timing_type', ['combinational'])[0]} "
                                    f"has {len(found)} {kind} tables")
    return centre(found[0])


def _event(text):
    found = EVENT.match(text.strip())
    if not found:
        raise CharacterisationError(f"can't read the event {text.strip()!r}")
    return found.groups()


def fill(model, library_text):
    """The model with every delay, setup, hold and width of its specify block taken from the middle of its Liberty
    tables. Any entry that can't be matched to a table fails."""
    library = liberty.read(library_text)
    module = re.search(r"\bmodule\s+(\w+)", model)
    scales = TIMESCALE.search(model)
    if not module or not scales:
        raise CharacterisationError("the model needs a `timescale and a module")
    cell = _cell(library, module[1])
    units = [int(scales[1]) * PREFIXES[scales[2]], int(scales[3]) * PREFIXES[scales[4]]]
    library_unit = re.fullmatch(r"(\d+)([munpf]?)s", library.attributes.get("time_unit", ["1ns"])[0])
    if not library_unit:
        raise CharacterisationError("the Liberty's time_unit can't be read")
    factor = int(library_unit[1]) * PREFIXES[library_unit[2]] / units[0]
    decimals = max(0, round(math.log10(units[0] / units[1])))

    def number(value):
        return f"{value * factor:.{decimals}f}"

    def statement(text):
        body = " ".join(text.split())
        condition = CONDITION.match(body)
        when, path_text = (condition[1], condition[2]) if condition else (None, body)
        if path := PATH.match(path_text):
            edge, source, target, delays = path.groups()
            count = len(delays.split(","))
            if count == 2:
                timing = _timing(cell, target, source, ["rising_edge" if edge == "posedge" else "falling_edge"] if edge else ["combinational"], when)
                values = [_table(timing, "cell_rise"), _table(timing, "cell_fall")]
            elif count == 6 and not edge:
                enable, disable = (_timing(cell, target, source, [kind]) for kind in ("three_state_enable", "three_state_disable"))
                rise, fall = _table(enable, "cell_rise"), _table(enable, "cell_fall")
                # Verilog orders the six as 0->1, 1->0, 0->z, z->1, 1->z, z->0, and a disable's rise is its 0->z edge
                values = [rise, fall, _table(disable, "cell_rise"), rise, _table(disable, "cell_fall"), fall]
            else:
                raise CharacterisationError(f"{body!r} needs two delays, or six from a level enable of a three-state output")
            return f"{body[:body.rindex('=')].rstrip()} = ({', '.join(number(value) for value in values)})"
        check = CHECK.match(body)
        if not check:
            raise CharacterisationError(f"the specify block holds {body!r}, which is not filled from Liberty")
        words = [word.strip() for word in check[2].split(",")]
        if check[1] == "setuphold":
            if len(words) < 4:
                raise CharacterisationError(f"{body!r} needs a setup and a hold")
            (clock_edge, clock), (data_edge, data) = _event(words[0]), _event(words[1])
            if not clock_edge or not data_edge:
                raise CharacterisationError(f"{body!r} needs an edge on both its events")
            sense = "falling" if clock_edge == "negedge" else "rising"
            table = "rise_constraint" if data_edge == "posedge" else "fall_constraint"
            words[2:4] = [number(_table(_timing(cell, data, clock, [f"{kind}_{sense}"]), table)) for kind in ("setup", "hold")]
        else:
            if len(words) < 2:
                raise CharacterisationError(f"{body!r} needs a limit")
            edge, pin = _event(words[0])
            if not edge:
                raise CharacterisationError(f"{body!r} needs an edge")
            words[1] = number(_table(_timing(cell, pin, pin, ["min_pulse_width"]), "rise_constraint" if edge == "posedge" else "fall_constraint"))
        return f"${check[1]}({', '.join(words)})"

    block = re.search(r"(?s)\bspecify\b(.*?)\bendspecify\b", model)
    if not block:
        raise CharacterisationError(f"the model of {module[1]} has no specify block")
    parts = block[1].split(";")
    if parts[-1].strip():
        raise CharacterisationError("the specify block's last statement has no ';'")
    filled = []
    for part in parts[:-1]:
        indent = re.match(r"\s*", part)[0]
        filled.append(indent + statement(part))
    return model[:block.start(1)] + ";".join([*filled, parts[-1]]) + model[block.end(1):]


def main(arguments):
    if len(arguments) != 3:
        print("usage: python -m erbank.verilog MODEL.v LIBERTY.lib OUT.v", file=sys.stderr)
        return 2
    model, library, out = map(Path, arguments)
    try:
        text = fill(model.read_text(), library.read_text())
    except (OSError, CharacterisationError) as error:
        print(f"erbank.verilog: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"// generated by erbank.verilog from {model} and {library}; do not edit\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
