import re
from pathlib import Path

from .config import models
from .measure import CharacterisationError
from .spice import Session, pwl, read_waves

POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")
SCALE = 1e12
HOLDER_OHMS = 1e3
GRIP_EDGE = 1e-12


def subckt_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"there is no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not found:
        raise CharacterisationError(f"{path} has no .subckt {cell}")
    ports = [word for word in found[1].split() if "=" not in word]
    if not ports:
        raise CharacterisationError(f"the .subckt {cell} in {path} has no ports")
    return ports


def node(port):
    return port.lower()


def supplies(corner):
    return {port: corner.vdd if port in POWER else 0.0 for port in POWER + GROUND}


def deck(cell, corner, netlist, options, ports, job):
    """The circuit that every run of a job alters: the cell, a source on each port and a capacitor on each output."""
    return "\n".join([f"* erbank.characterise {cell.name} {job} at {corner.name}",
                      f'.lib "{models()}" {corner.process}',
                      f".option {options}",
                      f".temp {corner.temp:g}",
                      f'.include "{Path(netlist).resolve()}"',
                      f"xdut {' '.join(map(node, ports))} {cell.name}",
                      *(f"v{node(port)} {node(port)} 0 {volts:g}" for port, volts in supplies(corner).items()),
                      *(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs),
                      *(f"c{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs),
                      *holders(cell),
                      *meters(corner),
                      ".end", ""])


def holders(cell):
    """A switch on each three-state output that can hold it at a source's level while its driver is off."""
    if not cell.reads:
        return []
    lines = [f".model erbank_holder sw vt=0.5 vh=0.1 ron={HOLDER_OHMS:g} roff=1e15"]
    for pin in cell.outputs:
        lines += [f"shold_{node(pin)} {node(pin)} held_{node(pin)} grip_{node(pin)} 0 erbank_holder",
                  f"vheld_{node(pin)} held_{node(pin)} 0 pwl(0 0 1 0)",
                  f"vgrip_{node(pin)} grip_{node(pin)} 0 pwl(0 0 1 0)"]
    return lines


def meters(corner):
    """A charge meter on each supply: the source's current, scaled by SCALE, integrated by ngspice itself. Its
    energy stays exact however long the time steps grow, where a sum over the saved current points does not."""
    lines = [f".model erbank_meter int(gain=1 out_ic=0 out_lower_limit=-1e9 out_upper_limit=1e9)"]
    for port in POWER:
        lines += [f"hmeter_{node(port)} meter_{node(port)} 0 v{node(port)} {SCALE:g}",
                  f"ameter_{node(port)} meter_{node(port)} charge_{node(port)} erbank_meter"]
    return lines


def grip(spans, stop):
    """The pwl points of a holder's control, 1 V through each (start, end) span and 0 V outside them."""
    points, last = [], -GRIP_EDGE
    for start, end in sorted(spans):
        if start < last + 2 * GRIP_EDGE and points or not 0 <= start < end < stop - GRIP_EDGE:
            raise CharacterisationError(f"the holder's spans {sorted(spans)} overlap or leave the run of {stop:g} s")
        points += [(start - GRIP_EDGE, 0.0)] if start >= GRIP_EDGE else []
        points += [(start, 1.0), (end, 1.0), (end + GRIP_EDGE, 0.0)]
        last = end + GRIP_EDGE
    points = [(0.0, points[0][1] if points and points[0][0] == 0 else 0.0)] + [point for point in points if point[0] > 0] + [(stop, 0.0)]
    return " ".join(f"{time:.12g} {volts:g}" for time, volts in points)


class Bench:
    """The cell in one ngspice session at one corner: a source on every input and supply, a capacitor on every output."""

    def __init__(self, folder, cell, corner, netlist, options, minutes=60):
        self.cell, self.corner, self.folder = cell, corner, Path(folder)
        self.ports = subckt_ports(netlist, cell.name)
        signals = [*cell.inputs, *cell.outputs]
        strangers = [port for port in self.ports if port not in signals + list(POWER + GROUND)]
        missing = [port for port in signals + list(POWER + GROUND) if port not in self.ports]
        if strangers or missing:
            raise CharacterisationError(f"the ports of {cell.name} in {netlist} are {' '.join(self.ports)}; "
                                        f"unknown: {' '.join(strangers) or 'none'}, missing: {' '.join(missing) or 'none'}")
        self.supplies = supplies(corner)
        self.vectors = [*(f"v({node(pin)})" for pin in signals), *(f"i(v{node(port)})" for port in [*cell.inputs, *self.supplies]),
                        *(f"v(charge_{node(port)})" for port in POWER), *(f"i(vheld_{node(pin)})" for pin in cell.outputs if cell.reads)]
        self.session = Session(self.folder, deck(cell, corner, netlist, options, self.ports, self.folder.name), minutes)
        try:
            self.session.run([f"save {' '.join(self.vectors)}"])
        except CharacterisationError:
            self.session.close()
            raise
        self.runs = 0

    def run(self, inputs, loads, stop, maximum, holds=None):
        """One transient: inputs maps each input to (its starting level, [(time, slew) of each toggle]), loads each
        output to farads. holds maps a three-state output to (its holder's source as (level, toggles) like an input,
        [(start, stop) of each time that the holder grips it]); other holders stay open. Returns the waves of every
        pin's volts and every source's current."""
        holds = holds or {}
        if set(inputs) != set(self.cell.inputs) or set(loads) != set(self.cell.outputs):
            raise CharacterisationError(f"a run of {self.cell.name} needs every input and output, got {sorted(inputs)} and {sorted(loads)}")
        if holds and not self.cell.reads or set(holds) - set(self.cell.outputs):
            raise CharacterisationError(f"{self.cell.name} has no holder on {' '.join(sorted(holds))}")
        self.runs += 1
        commands = []
        for pin, (start, edges) in inputs.items():
            points = " ".join(f"{time:.12g} {volts:.9g}" for time, volts in pwl(start, edges, self.corner.vdd, stop))
            commands.append(f"alter @v{node(pin)}[pwl] = [ {points} ]")
        for pin in self.cell.outputs if self.cell.reads else []:
            (start, edges), grips = holds.get(pin, ((0, []), []))
            points = " ".join(f"{time:.12g} {volts:.9g}" for time, volts in pwl(start, edges, self.corner.vdd, stop))
            commands += [f"alter @vheld_{node(pin)}[pwl] = [ {points} ]", f"alter @vgrip_{node(pin)}[pwl] = [ {grip(grips, stop)} ]"]
        commands += [f"alter c{node(pin)} = {farads:.6g}" for pin, farads in loads.items()]
        name = f"run{self.runs}.txt"
        commands += [f"tran {maximum / 10:.6g} {stop:.12g} 0 {maximum:.6g}", f"wrdata {name} {' '.join(self.vectors)}", "destroy all"]
        self.session.run(commands)
        waves = read_waves(self.folder / name, self.vectors, stop)
        (self.folder / name).unlink()
        return waves

    def held(self, waves, pin):
        """The current that a holder delivers into its output."""
        return -waves[f"i(vheld_{node(pin)})"]

    def volts(self, waves, pin):
        return waves[f"v({node(pin)})"]

    def amperes(self, waves, port):
        """The current that the port's source delivers into the cell."""
        return -waves[f"i(v{node(port)})"]

    def supply_power(self, waves):
        return sum(volts * self.amperes(waves, port) for port, volts in self.supplies.items())

    def supply_energy(self, waves):
        """What the supplies have delivered since time 0, from the charge meters."""
        return -sum(self.supplies[port] * waves[f"v(charge_{node(port)})"] for port in POWER) / SCALE

    def source_power(self, waves, levels):
        """What every source delivers, supplies and inputs held at the given levels alike."""
        return self.supply_power(waves) + sum(level * self.corner.vdd * self.amperes(waves, pin) for pin, level in levels.items())

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()
