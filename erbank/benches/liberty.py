import re
from pathlib import Path

from . import BenchError

TIME = {"1ps": 1e-12, "1ns": 1e-9, "1us": 1e-6}
CAPACITANCE = {"ff": 1e-15, "pf": 1e-12}


def _clean(text):
    return re.sub(r"\\\s*\n", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))


def group(text, kind, name, where):
    """The text inside the one group KIND ("NAME") { ... }."""
    heads = list(re.finditer(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text))
    if len(heads) != 1:
        raise BenchError(f"{where} has {len(heads)} {kind} ({name}) groups, not one")
    depth, start = 1, heads[0].end()
    for match in re.finditer(r"[{}]", text[start:]):
        depth += 1 if match[0] == "{" else -1
        if depth == 0:
            return text[start:start + match.start()]
    raise BenchError(f"{kind} ({name}) in {where} is never closed")


def attribute(text, key, where):
    found = re.findall(rf"\b{key}\s*:\s*\"?([^;\"]*)\"?\s*;", text)
    if len(found) != 1:
        raise BenchError(f"{where} has {len(found)} {key} attributes, not one")
    return found[0].strip()


def centre_index(text, key, where):
    found = re.findall(rf'\b{key}\s*\(\s*"([^"]*)"\s*\)\s*;', text)
    if len(found) != 1:
        raise BenchError(f"{where} has {len(found)} {key}, not one")
    try:
        values = [float(item) for item in found[0].replace(",", " ").split()]
    except ValueError:
        raise BenchError(f"{key} of {where} is not a list of numbers: {found[0]!r}") from None
    if len(values) % 2 == 0 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise BenchError(f"{key} of {where} has no middle value, or does not rise: {found[0]!r}")
    return values[len(values) // 2]


def library(path):
    """(the text without comments, seconds per time unit, farads per load unit) of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"there is no Liberty {path}")
    text = _clean(path.read_text(errors="replace"))
    if text.count("{") != text.count("}"):
        raise BenchError(f"the braces of {path} do not balance")
    time_unit = attribute(text, "time_unit", path)
    load_unit = re.findall(r"\bcapacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)\s*;", text)
    if time_unit not in TIME or len(load_unit) != 1 or load_unit[0].lower() not in CAPACITANCE:
        raise BenchError(f"{path} has the time unit {time_unit!r} and load units {load_unit}, which the bench does not read")
    return text, TIME[time_unit], CAPACITANCE[load_unit[0].lower()]


def capacitance(path, cell, pin):
    """The input capacitance of a pin of a cell, in farads."""
    text, _, farads = library(path)
    where = f"pin {pin} of {cell} in {path}"
    value = attribute(group(group(text, "cell", cell, path), "pin", pin, f"{cell} in {path}"), "capacitance", where)
    try:
        value = float(value)
    except ValueError:
        raise BenchError(f"the capacitance of {where} is {value!r}, not a number") from None
    if not value > 0:
        raise BenchError(f"the capacitance of {where} is {value:g}")
    return value * farads


def centre(path, cell):
    """(input slew in seconds, load in farads) at the centre of the delay template of the cell's tables."""
    text, seconds, farads = library(path)
    body = group(text, "cell", cell, path)
    templates = set(re.findall(r'\bcell_(?:rise|fall)\s*\(\s*"?(\w+)"?\s*\)', body))
    if len(templates) != 1:
        raise BenchError(f"the delay tables of {cell} in {path} use {len(templates)} templates, not one")
    name = templates.pop()
    template = group(text, "lu_table_template", name, path)
    where = f"template {name} of {path}"
    variables = attribute(template, "variable_1", where), attribute(template, "variable_2", where)
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise BenchError(f"{where} indexes {' and '.join(variables)}, not the input slew and then the load")
    return centre_index(template, "index_1", where) * seconds, centre_index(template, "index_2", where) * farads
