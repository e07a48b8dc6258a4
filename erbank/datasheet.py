import argparse
import csv
import re
import sys
from pathlib import Path

from erbank.characterise import liberty
from erbank.characterise.measure import CharacterisationError
from erbank.frame import HD

FUNCTIONS = {
    "erbank__lat1_1": "A positive-level latch: Q follows D while GATE is high and holds while GATE is low.",
    "erbank__lat4_1": "Four positive-level latches that share one gate buffer: each Qk follows Dk while GATE is high, and every bit "
                      "holds while GATE is low.",
}
MARGINS = [("hold", "snm_pct", "hold noise margin", "% of supply"), ("write", "pulse_ns", "shortest write pulse", "ns"),
           ("vmin", "vmin_mv", "lowest supply of the margins", "mV")]


def _cell(text, name):
    found = [group for group in liberty.read(text).all("cell") if group.names == [name]]
    if len(found) != 1:
        raise CharacterisationError(f"the Liberty has {len(found)} cells {name}")
    return found[0]


def _pin(cell, name):
    found, = [group for group in cell.all("pin") if group.names == [name]] or [None]
    if found is None:
        raise CharacterisationError(f"{cell.names[0]} has no pin {name}")
    return found


def _centre(group, kind):
    found = group.all(kind)
    if len(found) != 1:
        raise CharacterisationError(f"a group holds {len(found)} {kind} tables")
    rows = found[0].values()
    return rows[len(rows) // 2][len(rows[0]) // 2]


def _timing(cell, pin, related, kind):
    found = [group for group in _pin(cell, pin).all("timing")
             if group.attributes.get("related_pin") == [related] and group.attributes.get("timing_type") == [kind]]
    if len(found) != 1:
        raise CharacterisationError(f"{cell.names[0]} has {len(found)} {kind} arcs of {pin} from {related}")
    return found[0]


def _energy(cell, pin, related):
    found = [group for group in _pin(cell, pin).all("internal_power") if group.attributes.get("related_pin") == [related]]
    if len(found) != 1:
        raise CharacterisationError(f"{cell.names[0]} has {len(found)} energies of {pin} from {related}")
    return found[0]


def _index(library, template, axis):
    found = [group for group in library.all("lu_table_template") if group.names == [template]]
    if len(found) != 1:
        raise CharacterisationError(f"the Liberty has no template {template}")
    values = [float(word) for word in found[0].attributes[f"index_{axis}"][0].replace(",", " ").split()]
    return values[len(values) // 2]


def margins(path, cell):
    """{(bench, corner): value} of the cell's margin figures in the values that signoff wrote."""
    short = cell.removeprefix("erbank__")
    found = {}
    with Path(path).open() as stream:
        for row in csv.DictReader(stream):
            for bench, *_ in MARGINS:
                if row["row"] == f"{bench}_{short}":
                    found[bench, row["where"]] = float(row["value"])
    return found


def write(name, libraries, values):
    """The datasheet of one cell as reStructuredText. libraries maps each corner's name to its Liberty text, and
    values holds the margin figures, {(bench, corner): value}."""
    corners = list(libraries)
    cells = {corner: _cell(text, name) for corner, text in libraries.items()}
    heads = {corner: liberty.read(text) for corner, text in libraries.items()}
    first = cells[corners[0]]
    latches = first.all("latch")
    data = [group.attributes["data_in"][0] for group in latches]
    enable = latches[0].attributes["enable"][0]
    outputs = [pin.names[0] for pin in first.all("pin") if pin.attributes["direction"] == ["output"]]
    area = float(first.attributes["area"][0])
    prefix = name.removeprefix("erbank__")

    lines = [f"{name}", "=" * len(name), "", FUNCTIONS[name], "",
             f"The cell is {round(area / (HD.height / 1000) / (HD.site / 1000))} sites wide ({area:.3f} um2). Figures are at 0.5 V and 25 C "
             f"at the tt and ss corners, from lib/erbank__CORNER.lib and signoff's margin benches.", ""]

    lines += ["Pins", "----", "", ".. list-table::", "   :header-rows: 1", "", "   * - Pin", "     - Direction"]
    lines += [f"     - Capacitance, {corner} (fF)" for corner in corners]
    for pin in [*data, enable, *outputs]:
        lines += [f"   * - {pin}", f"     - {_pin(first, pin).attributes['direction'][0]}"]
        lines += [f"     - {float(_pin(cells[corner], pin).attributes['capacitance'][0]):.3f}" if pin not in outputs else "     -"
                  for corner in corners]

    scales = {corner: (_index(heads[corner], f"{prefix}_delay", 1), _index(heads[corner], f"{prefix}_delay", 2)) for corner in corners}
    lines += ["", "Timing", "------", "",
              "Delays are from 50 % to 50 % at the centre of each corner's tables: "
              + ", ".join(f"{slew:g} ns input slew and {load:g} fF at {corner}" for corner, (slew, load) in scales.items()) + ".", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Arc"]
    lines += [f"     - {corner} rise / fall (ns)" for corner in corners]
    arcs = [(f"{pin} to {output}", output, pin, "combinational") for pin, output in zip(data, outputs)]
    arcs += [(f"{enable} rise to {output}", output, enable, "rising_edge") for output in outputs]
    for label, output, related, kind in arcs:
        lines += [f"   * - {label}"]
        lines += [f"     - {_centre(_timing(cells[corner], output, related, kind), 'cell_rise'):.1f} / "
                  f"{_centre(_timing(cells[corner], output, related, kind), 'cell_fall'):.1f}" for corner in corners]
    for label, kind in (("setup", "setup_falling"), ("hold", "hold_falling")):
        for pin in data:
            lines += [f"   * - {label}, {pin} rise / fall to {enable} fall"]
            lines += [f"     - {_centre(_timing(cells[corner], pin, enable, kind), 'rise_constraint'):.1f} / "
                      f"{_centre(_timing(cells[corner], pin, enable, kind), 'fall_constraint'):.1f}" for corner in corners]
    lines += [f"   * - least {enable} high pulse"]
    lines += [f"     - {_centre(_timing(cells[corner], enable, enable, 'min_pulse_width'), 'rise_constraint'):.1f}" for corner in corners]

    if len(data) > 1:
        delays = {pin: _centre(_timing(first, output, pin, "combinational"), "cell_rise") for pin, output in zip(data, outputs)}
        near, far = data[-1], data[0]
        lines += ["", f"Bit {len(data) - 1} sits next to the gate buffer and bit 0 at the far end of the gn and gp lines. At {corners[0]}, "
                  f"{near} to {outputs[-1]} rises {100 * (delays[near] / delays[far] - 1):+.1f} % against {far} to {outputs[0]}."]

    lines += ["", "Energy and leakage", "------------------", "",
              "Internal energy is taken beyond the load's C x V^2, at the same table centres.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Event"]
    lines += [f"     - {corner} rise / fall (fJ)" for corner in corners]
    for pin, output in list(zip(data, outputs))[:1] + [(enable, outputs[0])]:
        lines += [f"   * - {pin} moving {output}"]
        lines += [f"     - {_centre(_energy(cells[corner], output, pin), 'rise_power'):.3f} / {_centre(_energy(cells[corner], output, pin), 'fall_power'):.3f}"
                  for corner in corners]
    lines += ["   * - leakage, mean of the states (pW)"]
    lines += [f"     - {float(cells[corner].attributes['cell_leakage_power'][0]):.3f}" for corner in corners]

    lines += ["", "Margins", "-------", "", ".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for bench, figure, label, unit in MARGINS:
        lines += [f"   * - {label} ({unit})"]
        lines += [f"     - {values[bench, corner]:g}" if (bench, corner) in values else "     - not measured" for corner in corners]
    lowest = [values["vmin", corner] for corner in corners if ("vmin", corner) in values]
    if len(lowest) == len(corners):
        lines += ["", f"Every margin holds from {max(lowest):g} mV up at both corners."]
    else:
        lines += ["", "The lowest supply at which every margin holds is not measured at every corner yet."]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m erbank.datasheet", description="Write a cell's datasheet from its Liberty and margins.")
    parser.add_argument("cell")
    parser.add_argument("--liberty", nargs="+", required=True, help="Liberty files, one a corner, each named erbank__CORNER.lib")
    parser.add_argument("--values", required=True, help="spec/values.csv that signoff wrote")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        libraries = {re.fullmatch(r"erbank__(.+)\.lib", Path(path).name)[1]: Path(path).read_text() for path in options.liberty}
        text = write(options.cell, libraries, margins(options.values, options.cell))
    except (OSError, TypeError, KeyError, CharacterisationError) as error:
        print(f"erbank.datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    sources = ", ".join([*options.liberty, options.values])
    out.write_text(f".. generated by erbank.datasheet from {sources}; do not edit\n\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
