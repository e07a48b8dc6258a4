import numpy as np

from ..characterise.spice import Session, pwl, ramp, read_columns
from . import BenchError
from .bitline import sections
from .circuit import RAIL, net
from .liberty import capacitance
from .netlist import GROUND, POWER, check_ports, read_subckt
from .tables import check_grid
from .transfer import flat_ends, read_curve, steep_span
from .vmin import PHASE, PHASE_STEP

# steps of the coarse DC sweep from 0 to the supply, the gain over a coarse step that marks the steep stretch, and
# steps across the supply of the fine sweep over that stretch (1 mV at 0.5 V). A DC point of rdsel4_1 costs about 25
# Newton iterations in a session with ngbehavior=hsa (a chain of three inverters took 15 with it and 2 without), so
# only the steep stretch is swept finely.
COARSE = 50
STEEP = 0.5
POINTS = 500
# the logic noise margin as a share of each supply in the minimum-supply search
NOISE_SHARE = 0.20

# a 32-bit word of rfbit_1 on one met1 line, at met1's least width (met1.1 in the drc section of the kit's Magic
# technology file for sky130A); the same file's extract section, nominal style, gives metal1 a sheet resistance of
# 125 mohm and an area and fringe capacitance to substrate of 25.78 aF/um2 and 40.57 aF/um
BITS = 32
SITES = 11
SITE_UM = 0.46
LENGTH_UM = BITS * SITES * SITE_UM
WIDTH_UM = 0.14
SHEET_OHMS = 0.125
AREA_AF = 25.78
FRINGE_AF = 40.57
TAPS = 5
READER = "erbank__rfbit_1"

# the pin of rfbit_1 that each output drives along its word
DRIVES = {
    "WWL": "WWL",
    "WWL_N": "WWL_N",
    "RWL0": "RWL",
    "RWL1": "RWL",
    "RWL2": "RWL",
    "RWL3": "RWL",
    "RWL0_N": "RWL_N",
    "RWL1_N": "RWL_N",
    "RWL2_N": "RWL_N",
    "RWL3_N": "RWL_N",
}


def wire():
    """(ohms per um, farads per um) of a met1 word line without its bits."""
    return SHEET_OHMS / WIDTH_UM, (AREA_AF * WIDTH_UM + 2 * FRINGE_AF) * 1e-18


def word(liberty, output):
    """(rfbit_1's pin, its capacitance, ohms per um, farads per um) of the word that an output drives. The bits' pin
    capacitance is spread along the line with the wire's own."""
    if output not in DRIVES:
        raise BenchError(f"the bench knows no word that {output} drives")
    pin = DRIVES[output]
    farads = capacitance(liberty, READER, pin)
    ohms, wire_farads = wire()
    return pin, farads, ohms, wire_farads + BITS * farads / LENGTH_UM


def walk(count):
    """Input vectors, as integers with input k at bit k, of a closed walk from 0 over the hypercube of count inputs
    that takes every rise and every fall of every input in every state of the others exactly once (Hierholzer's
    algorithm on the hypercube with each edge taken both ways)."""
    if count < 1:
        raise BenchError("a walk needs at least one input")
    unused = {vector: list(range(count)) for vector in range(2 ** count)}
    stack, circuit = [0], []
    while stack:
        vector = stack[-1]
        if unused[vector]:
            stack.append(vector ^ (1 << unused[vector].pop(0)))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def levels(gate, vector):
    return {pin: (vector >> k) & 1 for k, pin in enumerate(gate.inputs)}


def describe_side(side):
    return " and ".join(f"{pin} {'high' if level else 'low'}" for pin, level in side.items())


def describe_edge(gate, before, after):
    moved = [pin for pin in gate.inputs if levels(gate, before)[pin] != levels(gate, after)[pin]]
    if len(moved) != 1:
        raise BenchError(f"a step of the walk moves {len(moved)} inputs, not one")
    pin = moved[0]
    side = {other: level for other, level in levels(gate, after).items() if other != pin}
    rises = levels(gate, after)[pin]
    return f"{pin} {'rises' if rises else 'falls'}" + (f" with {describe_side(side)}" if side else "")


def walk_sources(gate, order, slew, supply):
    """({input: pwl points}, [(end of phase, {output: expected level})], stop) of a walk through the vectors in
    order, one input edge at the start of each phase. Each edge starts as its phase starts, and its phase ends
    PHASE later, where every output is judged."""
    if ramp(slew) > PHASE / 4:
        raise BenchError(f"an input edge of {slew * 1e9:g} ns slew takes more than a quarter of the {PHASE * 1e6:g} us phase")
    stop = (len(order) - 1) * PHASE
    edges = {pin: [] for pin in gate.inputs}
    ends = []
    for k, (before, after) in enumerate(zip(order, order[1:])):
        describe_edge(gate, before, after)
        for pin, level in levels(gate, after).items():
            if level != levels(gate, before)[pin]:
                edges[pin].append((k * PHASE + ramp(slew) / 2, slew))
        ends.append(((k + 1) * PHASE, {output: gate.value(output, levels(gate, after)) for output in gate.outputs}))
    start = levels(gate, order[0])
    return {pin: pwl(start[pin], edges[pin], supply, stop) for pin in gate.inputs}, ends, stop


def misses(time, outputs, ends, supply):
    """[(phase, output, volts, expected level)] of every output that does not lie within RAIL of the supply from its
    expected rail at the end of a phase."""
    found = []
    for phase, (end, expected) in enumerate(ends):
        for output, level in expected.items():
            volts = float(np.interp(end, time, outputs[output]))
            if abs(volts - level * supply) > RAIL * supply:
                found.append((phase, output, volts, level))
    return found


def meets(margin, supply):
    return margin >= NOISE_SHARE * supply


def sweeps(gate):
    """[(input, side levels, [(output, sense)])] of every DC sweep: each input once for every state of the others in
    which it moves an output, with every output that it moves there."""
    found = []
    for pin in gate.inputs:
        for output in gate.outputs:
            for side, sense in gate.sensitised(pin, output):
                same = [entry for entry in found if entry[0] == pin and entry[1] == side]
                if same:
                    same[0][2].append((output, sense))
                else:
                    found.append((pin, side, [(output, sense)]))
    if not found:
        raise BenchError(f"no input of {gate.name} moves an output")
    return found


class GateFixture:
    """A gate in one ngspice session, fed from one supply, every input from a source that holds a DC level for the
    sweeps and a pwl for the walk. With a Liberty each output drives its 32-bit word of rfbit_1 as a met1 line of
    TAPS - 1 pi sections, the output at tap 0 and the last bit at the far tap."""

    def __init__(self, run, gate, liberty=None, minutes=30):
        self.run, self.gate, self.folder = run, gate, run.folder / "gate"
        subckt = read_subckt(run.netlist, gate.name)
        check_ports(subckt, gate)
        nets = []
        for port in subckt.ports:
            upper = port.upper()
            if upper in POWER:
                nets.append("vpwr")
            elif upper in GROUND:
                nets.append("0")
            elif upper in (pin.upper() for pin in gate.outputs):
                nets.append(f"{net(port)}_0")
            else:
                nets.append(net(port))
        lines = [f"* erbank.benches {gate.name} at {run.corner}", f'.include "{run.header}"', f'.include "{run.netlist}"',
                 f"vvpwr vpwr 0 {run.supply:.6g}", *(f"v{net(pin)} {net(pin)} 0 dc 0 pwl(0 0 1 0)" for pin in gate.inputs),
                 f"xcell {' '.join(nets)} {gate.name}"]
        self.loads = {}
        if liberty is not None:
            for output in gate.outputs:
                self.loads[output] = word(liberty, output)
                _, _, ohms, farads = self.loads[output]
                lines += sections(net(output), LENGTH_UM, TAPS, ohms, farads)
        self.sweeps = self.transients = self.reswept = 0
        self.spans = {}
        self.session = Session(self.folder, "\n".join([*lines, ".end", ""]), minutes)

    def sweep(self, supply, pin, side, outputs, start, stop, count):
        """(input volts, {output: volts}) of a DC sweep of the input in count steps, the others at their side
        levels."""
        self.sweeps += 1
        name = f"sweep{self.sweeps}.txt"
        vectors = [f"v({net(output)}_0)" for output in outputs]
        held = [f"alter v{net(other)} dc = {side.get(other, 0) * supply:.9g}" for other in self.gate.inputs]
        self.session.run([f"alter vvpwr dc = {supply:.9g}", *held, f"dc v{net(pin)} {start:.9g} {stop:.9g} {(stop - start) / count:.9g}",
                          f"wrdata {name} {' '.join(vectors)}", "destroy all"])
        swept, values = read_columns(self.folder / name, "v-sweep", vectors)
        check_grid(swept, start, stop, count, name)
        (self.folder / name).unlink()
        return swept, {output: values[vector] for output, vector in zip(outputs, vectors)}

    def noise(self, supply):
        """[Transfer] of every input to every output that it moves, in every state of the others that lets it. A
        coarse sweep across the supply finds the steep stretch, and a sweep in steps of supply / POINTS over it gives
        the unity-gain points. Once a sweep has been read at one supply, the next supply skips the coarse sweep. It
        takes the lowest VIL and the highest VIH of the last supply as shares of the supply, and sweeps finely from as
        many volts below the one to as many above the other as the last sweep after a coarse one reached, since the
        flanks of a curve below threshold are set by the thermal voltage rather than the supply. Where an output is
        steeper than STEEP at either end of that stretch, or a curve can't be read from it, the coarse sweep is run
        after all."""
        found, step = [], supply / POINTS
        for index, (pin, side, moved) in enumerate(sweeps(self.gate)):
            outputs = [output for output, _ in moved]
            where = f" with {describe_side(side)}" if side else ""

            def read(swept, values):
                return [read_curve(swept, values[output], sense, step, f"{pin} to {output}{where}") for output, sense in moved]

            curves = None
            if index in self.spans:
                lowest, highest, below, above = self.spans[index]
                swept, values = self._fine(supply, pin, side, outputs, max(lowest * supply - below, 0.0), min(highest * supply + above, supply))
                if flat_ends(swept, values.values(), STEEP):
                    try:
                        curves = read(swept, values)
                    except BenchError:
                        pass
                self.reswept += curves is None
            if curves is None:
                swept, values = self.sweep(supply, pin, side, outputs, 0.0, supply, COARSE)
                swept, values = self._fine(supply, pin, side, outputs, *steep_span(swept, values.values(), STEEP))
                curves = read(swept, values)
                below, above = min(curve.vil for curve in curves) - swept[0], swept[-1] - max(curve.vih for curve in curves)
            self.spans[index] = min(curve.vil for curve in curves) / supply, max(curve.vih for curve in curves) / supply, below, above
            found += curves
        return found

    def _fine(self, supply, pin, side, outputs, first, last):
        """A sweep in steps of supply / POINTS from the step at or below first to the one at or above last."""
        step = supply / POINTS
        start, stop = step * np.floor(first / step + 1e-9), step * np.ceil(last / step - 1e-9)
        return self.sweep(supply, pin, side, outputs, start, stop, round((stop - start) / step))

    def transient(self, supply, slew, order=None):
        """(misses, ends, order) of one transient through the walk, each output judged at its last bit."""
        if not self.loads:
            raise BenchError("the walk needs the outputs loaded by their words")
        order = order or walk(len(self.gate.inputs))
        sources, ends, stop = walk_sources(self.gate, order, slew, supply)
        self.transients += 1
        name = f"walk{self.transients}.txt"
        vectors = [f"v({net(output)}_{TAPS - 1})" for output in self.gate.outputs]
        commands = [f"alter vvpwr dc = {supply:.9g}"]
        for pin, points in sources.items():
            commands.append(f"alter @v{net(pin)}[pwl] = [ {' '.join(f'{time:.12g} {volts:.9g}' for time, volts in points)} ]")
        self.session.run([*commands, f"tran {PHASE_STEP / 10:.6g} {stop:.12g} 0 {PHASE_STEP:.6g}", f"wrdata {name} {' '.join(vectors)}", "destroy all"])
        time, values = read_columns(self.folder / name, "time", vectors)
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name} ends at {time[-1]:g} s, short of {stop:g} s")
        if (np.diff(time) < 0).any():
            raise BenchError(f"{name} holds a time that runs backwards")
        (self.folder / name).unlink()
        outputs = {output: values[vector] for output, vector in zip(self.gate.outputs, vectors)}
        return misses(time, outputs, ends, supply), ends, order

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()
