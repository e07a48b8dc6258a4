import argparse
import csv
import math
import re
import sys
from pathlib import Path

from erbank.characterise import liberty
from erbank.characterise.measure import CharacterisationError
from erbank.frame import HD
from erbank.gates import GATES

FUNCTIONS = {
    "erbank__lat1_1": "A positive-level latch: Q follows D while GATE is high and holds while GATE is low.",
    "erbank__lat4_1": "Four positive-level latches that share one gate buffer: each Qk follows Dk while GATE is high, and every bit "
                      "holds while GATE is low.",
    "erbank__rfbit_1": "A 1W1R register-file bit, written from D while WWL is high (WWL_N low) and read onto the shared bitline RBL "
                       "while RWL is high (RWL_N low). RBL is high-impedance otherwise.",
    "erbank__rfbit2r_1": "A 1W2R register-file bit, written from D while WWL is high (WWL_N low). Each read port k drives the stored bit "
                         "onto its shared bitline RBLk while RWLk is high (RWLk_N low), and RBLk is high-impedance otherwise.",
    "erbank__cambit_1": "A CAM bit, written from D while WWL is high (WWL_N low). MATCH is high when the stored bit equals KEY, with "
                        "KEY_N its complement, and low otherwise. KEY and KEY_N both low mask the bit, and MATCH is then high.",
    "erbank__wwldrv_2": "A write word-line driver: WWL = SEL & WE and WWL_N = !(SEL & WE), with output stages of two 0.42 um fingers.",
    "erbank__wwldrv_4": "A write word-line driver: WWL = SEL & WE and WWL_N = !(SEL & WE), with output stages of four 0.42 um fingers.",
    "erbank__rdsel4_1": "A read select for four words: RWLk is high while EN is high and A1 A0 equals k, and RWLk_N is its complement.",
}
REGISTER_FILES = {"erbank__rfbit_1", "erbank__rfbit2r_1"}
CAM_BITS = {"erbank__cambit_1"}
MARGINS = [("hold", "snm_pct", "hold noise margin", "% of supply"), ("write", "pulse_ns", "shortest write pulse", "ns"),
           ("vmin", "vmin_mv", "lowest supply of the margins", "mV")]
NOISE = [("noise", "nm_pct", "logic noise margin, smaller of NML and NMH", "% of supply"),
         ("vmin", "vmin_mv", "lowest supply of the margins", "mV")]
BITLINE = [("bitline_read", "read_ns", "bitline read, read enable rise to bitline at 50 %", "ns"),
           ("bitline_level", "level_pct", "settled bitline level from its rail", "% of supply")]
# signoff judges the read at ss in a separate row, with a longer limit
ROWS = {"bitline_read": ("bitline_read", "bitline_read_slow")}
SKEW_COLUMNS = ["cell", "output", "complement", "corner", "edge", "skew_ns", "output_slew_ns", "complement_slew_ns"]
# the driver of a register-file or CAM word, whose skew the bits' datasheets quote
WRITE_DRIVER = ("erbank__wwldrv_4", "WWL")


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


def _timing(cell, pin, related, kind, when=None):
    """The one arc of the kind, or the one that holds in the state when, if given."""
    found = [group for group in _pin(cell, pin).all("timing")
             if group.attributes.get("related_pin") == [related] and group.attributes.get("timing_type") == [kind]
             and (when is None or group.attributes.get("when") == [when])]
    if len(found) != 1:
        raise CharacterisationError(f"{cell.names[0]} has {len(found)} {kind} arcs of {pin} from {related}" + (f" when {when}" if when else ""))
    return found[0]


def _energy(cell, pin, related, when=None):
    found = [group for group in _pin(cell, pin).all("internal_power") if group.attributes.get("related_pin") == [related]
             and (when is None or group.attributes.get("when") == [when])]
    if len(found) != 1:
        raise CharacterisationError(f"{cell.names[0]} has {len(found)} energies of {pin} from {related}" + (f" when {when}" if when else ""))
    return found[0]


def _own_energy(cell, pin):
    """The one internal_power of an input pin that has no related pin and no when."""
    found = [group for group in _pin(cell, pin).all("internal_power") if "related_pin" not in group.attributes and "when" not in group.attributes]
    if len(found) != 1:
        raise CharacterisationError(f"{cell.names[0]} has {len(found)} energies of its own on {pin} with no when, not one")
    return found[0]


def _index(library, template, axis):
    found = [group for group in library.all("lu_table_template") if group.names == [template]]
    if len(found) != 1:
        raise CharacterisationError(f"the Liberty has no template {template}")
    values = [float(word) for word in found[0].attributes[f"index_{axis}"][0].replace(",", " ").split()]
    return values[len(values) // 2]


def _attribute(group, key):
    found = group.attributes.get(key)
    if not found or len(found) != 1:
        raise CharacterisationError(f"{group.kind} {' '.join(group.names)} has no single {key}")
    return found[0]


def margins(path, cell):
    """{(bench, corner): value} of the cell's margin figures in the values that signoff wrote."""
    short = cell.removeprefix("erbank__")
    names = {f"{row}_{short}": bench for bench, *_ in MARGINS + NOISE + BITLINE for row in ROWS.get(bench, (bench,))}
    found = {}
    with Path(path).open() as stream:
        for row in csv.DictReader(stream):
            if row["row"] in names:
                found[names[row["row"]], row["where"]] = float(row["value"])
    return found


def skews(path):
    """{(cell, output, complement): {(corner, edge of the output): (skew, output slew, complement slew)}} in ns, from the
    word-line drivers' runs into a 32-bit word."""
    if not Path(path).is_file():
        raise CharacterisationError(f"there is no skew file {path}, which runs/word_skew.py writes")
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise CharacterisationError(f"{path} does not begin with its comment line")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != SKEW_COLUMNS:
        raise CharacterisationError(f"{path} has the columns {rows[0] if rows else 'of no line'}, not {', '.join(SKEW_COLUMNS)}")
    found = {}
    for number, row in enumerate(rows[1:], 3):
        if len(row) != len(SKEW_COLUMNS) or row[4] not in ("rise", "fall"):
            raise CharacterisationError(f"line {number} of {path} is not a cell, two pins, a corner, rise or fall and three figures: {','.join(row)!r}")
        try:
            figures = tuple(float(word) for word in row[5:])
        except ValueError:
            raise CharacterisationError(f"line {number} of {path} holds a figure that is not a number: {','.join(row)!r}") from None
        if not all(math.isfinite(figure) for figure in figures) or min(figures[1:]) <= 0:
            raise CharacterisationError(f"line {number} of {path} has a figure that is not finite or a slew that is not positive")
        pair = found.setdefault(tuple(row[:3]), {})
        if (row[3], row[4]) in pair:
            raise CharacterisationError(f"{path} gives the {row[4]} of {row[1]} of {row[0]} at {row[3]} twice")
        pair[row[3], row[4]] = figures
    if not found:
        raise CharacterisationError(f"{path} holds no skew")
    return found


def driver_skew(found, driver=WRITE_DRIVER):
    """The write pair's skew of the driver that a bit's datasheet quotes."""
    pairs = [pair for (cell, output, _), pair in found.items() if (cell, output) == driver]
    if len(pairs) != 1:
        raise CharacterisationError(f"the skew file has no rows of {driver[1]} of {driver[0]}")
    return pairs[0]


def _opening(name, cell, sources):
    area = float(cell.attributes["area"][0])
    return [f"{name}", "=" * len(name), "", FUNCTIONS[name], "",
            f"The cell is {round(area / (HD.height / 1000) / (HD.site / 1000))} sites wide ({area:.3f} um2). Figures are at 0.5 V and 25 C "
            f"at the tt and ss corners, from {sources}.", ""]


def _scales(heads, prefix):
    scales = {corner: (_index(head, f"{prefix}_delay", 1), _index(head, f"{prefix}_delay", 2)) for corner, head in heads.items()}
    return ("Delays are from 50 % to 50 % at the centre of each corner's tables: "
            + ", ".join(f"{slew:g} ns input slew and {load:g} fF at {corner}" for corner, (slew, load) in scales.items()) + ".")


def _leakage(cells):
    return ["   * - leakage, mean of the states (pW)"] + [f"     - {float(cell.attributes['cell_leakage_power'][0]):.3f}" for cell in cells.values()]


def _margins(values, corners, figures, note=None):
    lines = ["", "Margins", "-------", "", ".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for bench, figure, label, unit in figures:
        lines += [f"   * - {label} ({unit})"]
        lines += [f"     - {values[bench, corner]:g}" if (bench, corner) in values else "     - not measured" for corner in corners]
    if note:
        lines += ["", note]
    lowest = [values["vmin", corner] for corner in corners if ("vmin", corner) in values]
    if len(lowest) == len(corners):
        lines += ["", f"Every margin holds from {max(lowest):g} mV up at both corners."]
    else:
        lines += ["", "The lowest supply at which every margin holds is not measured at every corner yet."]
    return lines


def write(name, libraries, values, skew=None):
    """The datasheet of one cell as reStructuredText. libraries maps each corner's name to its Liberty text, values
    holds the margin figures, {(bench, corner): value}, and skew the write enable pair's skew that skews() reads, which
    only a register-file bit needs."""
    if name in REGISTER_FILES:
        return _register_file(name, libraries, values, skew)
    if name in CAM_BITS:
        return _cam_bit(name, libraries, values, skew)
    if name in GATES:
        return _gate(name, libraries, values, skew)
    corners = list(libraries)
    cells = {corner: _cell(text, name) for corner, text in libraries.items()}
    heads = {corner: liberty.read(text) for corner, text in libraries.items()}
    first = cells[corners[0]]
    latches = first.all("latch")
    data = [group.attributes["data_in"][0] for group in latches]
    enable = latches[0].attributes["enable"][0]
    outputs = [pin.names[0] for pin in first.all("pin") if pin.attributes["direction"] == ["output"]]
    prefix = name.removeprefix("erbank__")

    lines = _opening(name, first, "lib/erbank__CORNER.lib and signoff's margin benches")

    lines += ["Pins", "----", "", ".. list-table::", "   :header-rows: 1", "", "   * - Pin", "     - Direction"]
    lines += [f"     - Capacitance, {corner} (fF)" for corner in corners]
    for pin in [*data, enable, *outputs]:
        lines += [f"   * - {pin}", f"     - {_pin(first, pin).attributes['direction'][0]}"]
        lines += [f"     - {float(_pin(cells[corner], pin).attributes['capacitance'][0]):.3f}" if pin not in outputs else "     -"
                  for corner in corners]

    lines += ["", "Timing", "------", "", _scales(heads, prefix), "", ".. list-table::", "   :header-rows: 1", "", "   * - Arc"]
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
    lines += _leakage(cells)

    lines += _margins(values, corners, MARGINS)
    return "\n".join(lines) + "\n"


def _read_port(pin):
    """(enable, complement, output) of a three-state output."""
    output = pin.names[0]
    found = re.fullmatch(r"!(\w+)&(\w+)", pin.attributes.get("three_state", [""])[0])
    if not found or found[2] != f"{found[1]}_N":
        raise CharacterisationError(f"the output {output} has no three_state of the form !RWL&RWL_N")
    return found[1], found[2], output


def _listed(words):
    return " and ".join([", ".join(words[:-1]), words[-1]] if len(words) > 1 else words)


def _rows(cells, label, pins, kinds, form, group):
    """A table row of each corner's centre values, rise / fall, summed over pins, with group(cell, pin) the group that
    holds them."""
    return [f"   * - {label}"] + [f"     - {' / '.join(format(sum(_centre(group(cell, pin), kind) for pin in pins), form) for kind in kinds)}"
                                   for cell in cells.values()]


def _skew_section(cells, corners, data, enable, complement, skew, word):
    """The write driver's skew and the hold against the enable's fall behind it, for the write pair of a bit whose
    word line of 32 bits the driver drives."""
    lines = [f"The skew below is that of wwldrv_4 driving the {enable} and {complement} lines of a 32-bit word of {word}, measured "
             f"by runs/word_skew.py on the extracted driver as {complement}'s 50 % crossing less {enable}'s at the far end of the word, "
             f"with slews from 20 % to 80 %.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Corner", f"     - {enable} edge", f"     - {complement} behind {enable} (ns)",
             f"     - {enable} slew (ns)", f"     - {complement} slew (ns)"]
    for corner in corners:
        for edge in ("rise", "fall"):
            lines += [f"   * - {corner}", f"     - {edge}", *(f"     - {figure:.1f}" for figure in skew[corner, edge])]

    lines += ["", f"Behind that driver the hold against {enable}'s fall is the hold against {complement}'s rise, at the centre of its "
              f"tables, plus the skew of a falling {enable}.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner} rise / fall (ns)" for corner in corners]
    holds = {corner: [_centre(_timing(cell, data, complement, "hold_rising"), kind) for kind in ("rise_constraint", "fall_constraint")]
             for corner, cell in cells.items()}
    lines += [f"   * - hold, {data} rise / fall to {complement} rise"]
    lines += [f"     - {holds[corner][0]:.1f} / {holds[corner][1]:.1f}" for corner in corners]
    lines += [f"   * - {complement} rise behind {enable} fall"]
    lines += [f"     - {skew[corner, 'fall'][0]:.1f}" for corner in corners]
    lines += [f"   * - hold, {data} rise / fall to {enable} fall behind wwldrv_4"]
    lines += [f"     - {' / '.join(format(hold + skew[corner, 'fall'][0], '.1f') for hold in holds[corner])}" for corner in corners]
    return lines


def _paired(name, libraries, skew):
    """(corners, {corner: cell group}, {corner: library group}, data pin, enable, its complement) of a one-bit cell
    written through a complementary enable pair, whose datasheet states the write driver's skew."""
    if skew is None:
        raise CharacterisationError(f"the datasheet of {name} needs the skew of its write enable pair")
    cells = {corner: _cell(text, name) for corner, text in libraries.items()}
    heads = {corner: liberty.read(text) for corner, text in libraries.items()}
    latches = next(iter(cells.values())).all("latch")
    if len(latches) != 1:
        raise CharacterisationError(f"{name} has {len(latches)} latches, not one")
    data, enable = _attribute(latches[0], "data_in"), _attribute(latches[0], "enable")
    return list(libraries), cells, heads, data, enable, f"{enable}_N"


def _register_file(name, libraries, values, skew):
    corners, cells, heads, data, enable, complement = _paired(name, libraries, skew)
    first = cells[corners[0]]
    pins = first.all("pin")
    ports = [_read_port(pin) for pin in pins if pin.attributes.get("direction") == ["output"]]
    if not ports:
        raise CharacterisationError(f"{name} has no output")
    prefix = name.removeprefix("erbank__")
    missing = [(corner, edge) for corner in corners for edge in ("rise", "fall") if (corner, edge) not in skew]
    if missing:
        raise CharacterisationError("the skew file has no " + ", ".join(f"{edge} of {enable} at {corner}" for corner, edge in missing))

    # every arc and constraint must also be on the pair's complement
    for cell in cells.values():
        for read, read_complement, output in ports:
            _timing(cell, output, complement, "falling_edge")
            for kind in ("three_state_enable", "three_state_disable"):
                _timing(cell, output, read_complement, kind)
        for kind in ("setup_rising", "hold_rising"):
            _timing(cell, data, complement, kind)
        _centre(_timing(cell, complement, complement, "min_pulse_width"), "fall_constraint")

    lines = _opening(name, first, "lib/erbank__CORNER.lib, signoff's margin benches and the skew of wwldrv_4 from runs/word_skew.py")

    single = len(ports) == 1
    outputs = _listed([output for *_, output in ports])
    lines += ["Pins", "----", "",
              f"{outputs} {'is a three-state output' if single else 'are three-state outputs'}, and "
              f"{'its capacitance' if single else 'the capacitance of each'} is measured with the read driver off, as the bitline sees a "
              f"word that is not read.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Pin", "     - Direction"]
    lines += [f"     - Capacitance, {corner} (fF)" for corner in corners]
    for pin in pins:
        pin_name = pin.names[0]
        direction = "three-state output" if "three_state" in pin.attributes else _attribute(pin, "direction")
        lines += [f"   * - {pin_name}", f"     - {direction}"]
        lines += [f"     - {float(_attribute(_pin(cell, pin_name), 'capacitance')):.3f}" for cell in cells.values()]

    lines += ["", "Timing", "------", "", _scales(heads, prefix), "",
              "An enable delay runs from the read enable's rise to the 50 % point of the bitline as the port drives it out of high "
              "impedance. A disable delay runs from the read enable's fall to the time after which the port's current into a bitline "
              "held at mid-supply stays below 20 % of its on value. The read driver lets go of the bitline before the enable reaches "
              "mid-supply, so a disable delay can be negative.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Arc"]
    lines += [f"     - {corner} rise / fall (ns)" for corner in corners]
    delays = ("cell_rise", "cell_fall")
    for read, read_complement, output in ports:
        for label, related, kind in ((f"{data} to {output}", data, "combinational"), (f"{enable} rise to {output}", enable, "rising_edge"),
                                     (f"{read} rise to {output} (enable, Z to 1 / Z to 0)", read, "three_state_enable"),
                                     (f"{read} fall to {output} (disable, 0 to Z / 1 to Z)", read, "three_state_disable")):
            lines += _rows(cells, label, [related], delays, ".1f",
                           lambda cell, pin, output=output, kind=kind: _timing(cell, output, pin, kind))
    for label, kind in (("setup", "setup_falling"), ("hold", "hold_falling")):
        lines += _rows(cells, f"{label}, {data} rise / fall to {enable} fall", [enable], ("rise_constraint", "fall_constraint"), ".1f",
                       lambda cell, pin, kind=kind: _timing(cell, data, pin, kind))
    lines += _rows(cells, f"least {enable} high pulse", [enable], ("rise_constraint",), ".1f",
                   lambda cell, pin: _timing(cell, pin, pin, "min_pulse_width"))

    pairs = _listed([f"{enable}/{complement}", *(f"{read}/{read_complement}" for read, read_complement, _ in ports)])
    lines += ["", "Write enable pair and skew", "--------------------------", "",
              f"The pairs {pairs} are characterised switching together, and each pin carries its own arcs and constraints. {outputs} "
              f"{'has' if single else 'have'} rising_edge arcs from {enable} and falling_edge arcs from {complement}, and three-state arcs "
              f"from both pins of {'its' if single else 'each'} read pair. {data} has setup and hold against the fall of {enable} and "
              f"against the rise of {complement}. A timer that sees {complement} arrive later than {enable}, as it does behind "
              f"wwldrv_4, whose {complement} comes one inverter after {enable}, therefore takes the hold against {complement}'s later edge.", ""]
    lines += _skew_section(cells, corners, data, enable, complement, skew, "extracted rfbit_1")

    lines += ["", "Energy and leakage", "------------------", "",
              "Internal energy is taken beyond the load's C x V^2, at the same table centres. The Liberty splits the energy of a pair's "
              "edge between its two pins, and each figure of a pair below is the sum of both. A read counts the port's opening and "
              "closing, for a read of 1 (rise) or 0 (fall)." + ("" if single else f" {outputs} each carry the whole energy of a write, "
                                                                    "which the table gives once."), "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Event"]
    lines += [f"     - {corner} rise / fall (fJ)" for corner in corners]
    nearest = ports[0][2]
    events = [(f"{data} moving {nearest}", nearest, [data]), (f"{enable} and {complement} moving {nearest}", nearest, [enable, complement])]
    events += [(f"read of {output} through {read} and {read_complement}", output, [read, read_complement])
               for read, read_complement, output in ports]
    for label, output, related in events:
        lines += _rows(cells, label, related, ("rise_power", "fall_power"), ".3f",
                       lambda cell, pin, output=output: _energy(cell, output, pin))
    lines += _leakage(cells)

    lines += _margins(values, corners, MARGINS[:2] + BITLINE + MARGINS[2:],
                      "The bitline bench reads one of sixteen bits on a shared bitline, and its figures are the worst of both data and "
                      "every read port.")
    return "\n".join(lines) + "\n"


def _cam_bit(name, libraries, values, skew):
    corners, cells, heads, data, enable, complement = _paired(name, libraries, skew)
    first = cells[corners[0]]
    outputs = [pin for pin in first.all("pin") if pin.attributes.get("direction") == ["output"]]
    if len(outputs) != 1:
        raise CharacterisationError(f"{name} has {len(outputs)} outputs, not one")
    output = outputs[0].names[0]
    keys = sorted({_attribute(group, "related_pin") for group in outputs[0].all("timing")
                   if group.attributes.get("timing_sense") == ["negative_unate"] and "when" not in group.attributes})
    if len(keys) != 2:
        raise CharacterisationError(f"{name} has negative arcs to {output} from {keys or 'no pin'}, not from a key and its complement")
    missing = [(corner, edge) for corner in corners for edge in ("rise", "fall") if (corner, edge) not in skew]
    if missing:
        raise CharacterisationError("the skew file has no " + ", ".join(f"{edge} of {enable} at {corner}" for corner, edge in missing))
    for cell in cells.values():
        _timing(cell, output, complement, "falling_edge")
        for kind in ("setup_rising", "hold_rising"):
            _timing(cell, data, complement, kind)
    prefix = name.removeprefix("erbank__")

    lines = _opening(name, first, "lib/erbank__CORNER.lib, signoff's margin benches and the skew of wwldrv_4 from runs/word_skew.py")
    lines += ["Pins", "----", "", ".. list-table::", "   :header-rows: 1", "", "   * - Pin", "     - Direction"]
    lines += [f"     - Capacitance, {corner} (fF)" for corner in corners]
    for pin in first.all("pin"):
        pin_name = pin.names[0]
        lines += [f"   * - {pin_name}", f"     - {_attribute(pin, 'direction')}"]
        lines += [f"     - {float(_attribute(_pin(cell, pin_name), 'capacitance')):.3f}" if pin_name != output else "     -" for cell in cells.values()]

    key, key_complement = keys
    comparing, mismatching = f"{key}&!{key_complement}", f"!{key}&{key_complement}"
    lines += ["", "Timing", "------", "", _scales(heads, prefix), "",
              f"The arcs from {enable} are taken with {key} high and {key_complement} low, where {output} shows the stored bit, and "
              f"those from {data} in that state and with the keys the other way round, where {output} shows its complement. Each key "
              f"moves {output} on its own with the other key low, as an AOI22 input does.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Arc"]
    lines += [f"     - {corner} rise / fall (ns)" for corner in corners]
    delays = ("cell_rise", "cell_fall")
    arcs = [(f"{data} to {output}, {key} high", data, "combinational", comparing),
            (f"{data} to {output}, {key_complement} high (fall / rise of {data})", data, "combinational", mismatching),
            (f"{enable} rise to {output}", enable, "rising_edge", None)]
    arcs += [(f"{pin} to {output} (fall / rise of {pin})", pin, "combinational", None) for pin in keys]
    for label, related, kind, when in arcs:
        lines += _rows(cells, label, [related], delays, ".1f", lambda cell, pin, kind=kind, when=when: _timing(cell, output, pin, kind, when))
    for label, kind in (("setup", "setup_falling"), ("hold", "hold_falling")):
        lines += _rows(cells, f"{label}, {data} rise / fall to {enable} fall", [enable], ("rise_constraint", "fall_constraint"), ".1f",
                       lambda cell, pin, kind=kind: _timing(cell, data, pin, kind))
    lines += _rows(cells, f"least {enable} high pulse", [enable], ("rise_constraint",), ".1f",
                   lambda cell, pin: _timing(cell, pin, pin, "min_pulse_width"))

    lines += ["", "Write enable pair and skew", "--------------------------", "",
              f"The pair {enable}/{complement} is characterised switching together, and each pin carries its own arcs and constraints, "
              f"so a timer that sees {complement} arrive later than {enable} takes the hold against {complement}'s later edge.", ""]
    lines += _skew_section(cells, corners, data, enable, complement, skew, "extracted rfbit_1, whose write devices and storage cambit_1 shares")

    lines += ["", "Energy and leakage", "------------------", "",
              "Internal energy is taken beyond the load's C x V^2, at the same table centres. The Liberty splits the energy of a pair's "
              "edge between its two pins, and the write figure below is the sum of both. A key pin's own energy, which the Liberty adds "
              f"to every edge of that key, is that of an edge on which {output} stands, and a key edge that moves {output} is given whole, "
              f"the key's arc to {output} with the key's own energy of that edge.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Event"]
    lines += [f"     - {corner} rise / fall (fJ)" for corner in corners]
    events = [(f"{data} moving {output}, {key} high", [data], comparing), (f"{enable} and {complement} moving {output}", [enable, complement], None)]
    for label, related, when in events:
        lines += _rows(cells, label, related, ("rise_power", "fall_power"), ".3f", lambda cell, pin, when=when: _energy(cell, output, pin, when))
    for pin in keys:
        # the output rises as the key falls
        lines += [f"   * - {pin} moving {output} (rise / fall of {output})"]
        lines += [f"     - {_centre(_energy(cell, output, pin), 'rise_power') + _centre(_own_energy(cell, pin), 'fall_power'):.3f} / "
                  f"{_centre(_energy(cell, output, pin), 'fall_power') + _centre(_own_energy(cell, pin), 'rise_power'):.3f}" for cell in cells.values()]
        lines += _rows(cells, f"{pin} with {output} standing (rise / fall of {pin})", [pin], ("rise_power", "fall_power"), ".3f",
                       lambda cell, related: _own_energy(cell, related))
    lines += _leakage(cells)

    lines += _margins(values, corners, MARGINS)
    return "\n".join(lines) + "\n"


def _pairs_of(found, cell):
    """{(output, complement): {(corner, edge): figures}} of one cell's pairs in the skew file."""
    pairs = {(output, complement): pair for (name, output, complement), pair in found.items() if name == cell}
    if not pairs:
        raise CharacterisationError(f"the skew file has no rows of {cell}")
    return pairs


def _gate(name, libraries, values, skew):
    if not skew:
        raise CharacterisationError(f"the datasheet of {name} needs the skew of its output pairs")
    gate, corners = GATES[name], list(libraries)
    cells = {corner: _cell(text, name) for corner, text in libraries.items()}
    heads = {corner: liberty.read(text) for corner, text in libraries.items()}
    first, prefix = cells[corners[0]], name.removeprefix("erbank__")
    missing = [(output, corner, edge) for output, _ in skew for corner in corners for edge in ("rise", "fall") if (corner, edge) not in skew[output, _]]
    if missing:
        raise CharacterisationError("the skew file has no " + ", ".join(f"{edge} of {output} at {corner}" for output, corner, edge in missing))

    lines = _opening(name, first, "lib/erbank__CORNER.lib, signoff's margin benches and runs/word_skew.py")
    lines += ["Pins", "----", "", ".. list-table::", "   :header-rows: 1", "", "   * - Pin", "     - Direction", "     - Function"]
    lines += [f"     - Capacitance, {corner} (fF)" for corner in corners]
    for pin in gate.inputs:
        lines += [f"   * - {pin}", "     - input", "     -"]
        lines += [f"     - {float(_attribute(_pin(cell, pin), 'capacitance')):.3f}" for cell in cells.values()]
    for output in gate.outputs:
        function = _attribute(_pin(first, output), "function")
        if function != gate.function(output):
            raise CharacterisationError(f"the Liberty gives {output} the function {function}, not {gate.function(output)}")
        lines += [f"   * - {output}", "     - output", f"     - {function}"] + ["     -" for _ in corners]

    lines += ["", "Timing", "------", "", _scales(heads, prefix) + " Each arc is taken in the state of the other inputs that lets "
              "its input move the output.", "", ".. list-table::", "   :header-rows: 1", "", "   * - Arc"]
    lines += [f"     - {corner} rise / fall of the output (ns)" for corner in corners]
    for pin, output in gate.arcs():
        lines += _rows(cells, f"{pin} to {output}", [pin], ("cell_rise", "cell_fall"), ".1f",
                       lambda cell, related, output=output: _timing(cell, output, related, "combinational"))

    lines += ["", "Word-line skew", "--------------", "",
              "Each complementary pair below drives a 32-bit word of extracted rfbit_1 through its met1 lines. runs/word_skew.py measures "
              "the skew on the extracted cell as the complement's 50 % crossing less the true output's at the far end of the word, with "
              "slews from 20 % to 80 %. A write pair's skew adds to the hold of every bit on the word, and a read pair's delays the "
              "opening of each read port's p devices, which read a 1.", ""]
    if any(output.startswith("RWL") for output, _ in skew):
        lines += ["A read pair is measured with each bit's RBL already at the level that the bit drives, so the opening ports move no "
                  "bitline. A read that moves RBL, the ordinary read, was not run, and its word-line edges and skew can differ from these.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Pair", "     - Corner", "     - Output edge", "     - Skew (ns)",
              "     - Output slew (ns)", "     - Complement slew (ns)"]
    for (output, complement), pair in sorted(skew.items()):
        for corner in corners:
            for edge in ("rise", "fall"):
                lines += [f"   * - {output} / {complement}", f"     - {corner}", f"     - {edge}", *(f"     - {figure:.1f}" for figure in pair[corner, edge])]

    lines += ["", "Energy and leakage", "------------------", "",
              "Internal energy is taken beyond the load's C x V^2, at the same table centres. An input edge that moves several outputs "
              "shares its energy among them.", "", ".. list-table::", "   :header-rows: 1", "", "   * - Arc"]
    lines += [f"     - {corner} rise / fall of the output (fJ)" for corner in corners]
    for pin, output in gate.arcs():
        lines += _rows(cells, f"{pin} to {output}", [pin], ("rise_power", "fall_power"), ".3f",
                       lambda cell, related, output=output: _energy(cell, output, related))
    lines += _leakage(cells)

    lines += _margins(values, corners, NOISE, "The noise margin is the smaller of NML and NMH from the unity-gain points of the DC "
                      "transfer of every input to every output it moves, the other inputs at the levels that let it.")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m erbank.datasheet", description="Write a cell's datasheet from its Liberty and margins.")
    parser.add_argument("cell")
    parser.add_argument("--liberty", nargs="+", required=True, help="Liberty files, one a corner, each named erbank__CORNER.lib")
    parser.add_argument("--values", required=True, help="spec/values.csv that signoff wrote")
    parser.add_argument("--skew", default="runs/word_skew.csv", help="skews of the word-line drivers into a 32-bit word")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    paired = options.cell in REGISTER_FILES | CAM_BITS
    driving = options.cell in FUNCTIONS and options.cell in GATES
    try:
        libraries = {re.fullmatch(r"erbank__(.+)\.lib", Path(path).name)[1]: Path(path).read_text() for path in options.liberty}
        skew = driver_skew(skews(options.skew)) if paired else _pairs_of(skews(options.skew), options.cell) if driving else None
        text = write(options.cell, libraries, margins(options.values, options.cell), skew)
    except (OSError, TypeError, KeyError, ValueError, CharacterisationError) as error:
        print(f"erbank.datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    sources = ", ".join([*options.liberty, options.values, *([options.skew] if paired or driving else [])])
    out.write_text(f".. generated by erbank.datasheet from {sources}; do not edit\n\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
