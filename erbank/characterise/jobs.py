import dataclasses

import numpy as np

from .bench import GRIP_EDGE as GRIP
from .measure import (CharacterisationError, NotSettled, bisect, edge, ends_at, event_energy, greatest, level_at, mean,
                      release, settled_energy, settled_mean, strays)
from .spice import ramp

FACTORS = (1 / 9, 1 / 3, 1, 3, 9)
CONSTRAINT_FACTORS = (1 / 9, 1, 9)
FIRST_SLEW = 100e-9
FANOUT = 4
SWEEPS = 8
CHARGE_FLOOR = 1e-19
ENERGY_FLOOR = 1e-18
GLITCH = 0.5
RESOLUTION = 1 / 50
STEPS = 40
DECISION_STEPS = 10
HOLD_CAPACITANCE = 40e-15
DOUBLINGS = 4
LEAST_LOAD = 1e-18


def rounded(value, digits=4):
    return float(f"{value:.{digits}g}")


@dataclasses.dataclass(frozen=True)
class Scale:
    """The grid's centre and the times that runs are laid out by: the centre delay and output slew, and the supply
    power at rest, which sets how long a state is held to settle."""

    slew: float
    load: float
    delay: float
    output_slew: float
    rest: float = 5e-12

    @property
    def slews(self):
        return [rounded(self.slew * factor) for factor in FACTORS]

    @property
    def loads(self):
        return [rounded(self.load * factor) for factor in FACTORS]

    @property
    def constraint_slews(self):
        return [rounded(self.slew * factor) for factor in CONSTRAINT_FACTORS]

    @property
    def quick(self):
        return self.slews[0]

    @property
    def resolution(self):
        """Where every bisection stops, a fixed share of the centre delay."""
        return self.delay * RESOLUTION

    def window(self, slew, load=0.0):
        """Time from an input edge's middle until its output has settled, with room for slow loads."""
        return ramp(slew) + 4 * (self.delay + self.output_slew) * max(1.0, load / self.load)

    def step(self, load=0.0, steps=STEPS):
        """The longest time step, a share of the fastest output edge at the load. A run that only decides whether a
        level was stored takes DECISION_STEPS, where a measured delay or slew would move by several percent."""
        return min(self.delay, self.output_slew) * max(1.0, load / self.load) ** 0.5 / steps

    def hold(self, vdd):
        """How long a state is first held for its supply current to settle: the time that the power at rest takes to
        move HOLD_CAPACITANCE through the supply. Inner nodes that a state leaves floating drift for that long."""
        return rounded(HOLD_CAPACITANCE * vdd ** 2 / self.rest, 2)


class Sequence:
    """Input edges laid one after another, each given the time that it needs to settle. The data inputs of every bit
    move together."""

    def __init__(self, cell, scale, start, lead=None):
        self.cell, self.scale = cell, scale
        self.levels, self.starts = dict(start), dict(start)
        self.edges = {pin: [] for pin in start}
        self.now = scale.window(scale.quick) if lead is None else lead

    def toggle(self, pins, slew, load=0.0, after=None, middle=None):
        """Toggle the pins, their edges' middles at the given time or as soon as the last edge has settled. Returns
        the edge's (middle, start, end of its window), the window ending where the next edge may start."""
        middle = self.now + ramp(slew) / 2 if middle is None else middle
        if middle - ramp(slew) / 2 < 0:
            raise CharacterisationError(f"an edge of {pins} would start before time 0")
        for pin in ((pins,) if isinstance(pins, str) else pins):
            self.edges[pin].append((middle, slew))
            self.levels[pin] = 1 - self.levels[pin]
        self.now = middle + (after if after is not None else self.scale.window(slew, load))
        return middle, middle - ramp(slew) / 2, self.now

    def inputs(self):
        return {pin: (self.starts[pin], self.edges[pin]) for pin in self.starts}


def _loads(cell, load):
    return {pin: load for pin in cell.outputs}


def _charge_capacitance(bench, waves, pin, window):
    _, start, stop = window
    return abs(event_energy(waves.time, _cumulative(waves.time, bench.amperes(waves, pin)), start, stop, CHARGE_FLOOR)) / bench.corner.vdd


def _cumulative(time, values):
    return np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))])


def _energy(bench, waves, window):
    _, start, stop = window
    return event_energy(waves.time, bench.supply_energy(waves), start, stop, ENERGY_FLOOR)


def _output_edges(bench, waves, window, rising):
    """(delay, slew) on every output of the cell."""
    middle, start, stop = window
    return [edge(waves.time, bench.volts(waves, pin), (0.0, bench.corner.vdd), rising, middle, start, stop) for pin in bench.cell.outputs]


# centre

def capacitances(bench, scale, slew):
    """Charge over swing of each input, in every state that it can switch in: {pin: [farads]}."""
    cell = bench.cell
    run = Sequence(cell, scale, cell.levels(0, 1))
    found = {pin: [] for pin in cell.inputs}
    for pins in [cell.data, cell.data, cell.write, cell.write, cell.write, cell.data, cell.write, cell.write, cell.data, cell.write]:
        window = run.toggle(pins, slew, scale.load)
        for pin in ((pins,) if isinstance(pins, str) else pins):
            found[pin].append(window)
    waves = bench.run(run.inputs(), _loads(cell, scale.load), run.now, scale.step())
    return {pin: [_charge_capacitance(bench, waves, pin, window) for window in windows] for pin, windows in found.items()}


def data_runs(bench, scale, slew, load, pins):
    """[(rising, window, waves)] of the outputs rising and then falling, each in its own run from the operating point,
    as the data pins toggle with the enable high and every other bit holds the level that they start from. Each edge
    has its own run because an inner node that the state leaves floating takes milliseconds to settle and moves the
    output slew by several percent meanwhile."""
    cell, found = bench.cell, []
    for rising in (1, 0):
        run = Sequence(cell, scale, cell.levels(1 - rising, 1), lead=ramp(scale.quick))
        window = run.toggle(pins, slew, load)
        found.append((rising, window, bench.run(run.inputs(), _loads(cell, load), run.now, scale.step(load))))
    return found


def data_edges(bench, scale, slew, load, pin):
    """{output: [(delay, slew, energy) of the output rising, the same falling]} of the outputs that one data input
    drives, as it toggles alone. The energy is the cell's, shared among those outputs. Data edges of several bits at
    once would move gn and gp through the clocked inverters' gates and change each other's slews by up to 5 %."""
    outputs = bench.cell.driven(pin)
    found = {output: [] for output in outputs}
    for rising, window, waves in data_runs(bench, scale, slew, load, pin):
        energy = internal(bench, _energy(bench, waves, window), load, rising, len(outputs)) / len(outputs)
        for output in outputs:
            found[output].append((*edge(waves.time, bench.volts(waves, output), (0.0, bench.corner.vdd), rising, *window), energy))
    return found


def centre(bench):
    """The scale at which the cell drives FANOUT of its own data inputs with the slew that it makes there."""
    cell, slew, load = bench.cell, FIRST_SLEW, None
    scale = Scale(FIRST_SLEW, 4e-15, 2e-6, 2e-6)
    for _ in range(SWEEPS):
        found = capacitances(bench, scale, slew)
        wanted = FANOUT * mean(found[cell.data[0]])
        edges = data_edges(bench, scale, slew, wanted, cell.data[0])[cell.bits[0][1]]
        output_slew = mean(edge_slew for _, edge_slew, _ in edges)
        scale = Scale(slew, wanted, greatest(delay for delay, _, _ in edges), output_slew)
        if load and abs(output_slew / slew - 1) < 0.01 and abs(wanted / load - 1) < 0.01:
            waves = data_runs(bench, scale, slew, wanted, cell.data[0])[-1][2]
            rest = settled_mean(waves.time, bench.supply_power(waves), waves.time[-1] * 0.9, waves.time[-1], tolerance=0.5)
            return Scale(rounded(output_slew), rounded(wanted), scale.delay, output_slew, rounded(rest)), found
        slew, load = output_slew, wanted
    raise CharacterisationError(f"the centre slew of {cell.name} did not settle in {SWEEPS} sweeps; last {slew:.4g} s at {load:.4g} F")


# delay, slew and energy tables

def _grid():
    return [[[None] * 5 for _ in range(5)] for _ in range(2)]


def data_arc(bench, scale):
    """Tables of each data-to-output arc over the grid, as {kind: {output: [edge][slew][load]}} for delay, slew and
    the cell's energy beyond the load's charge, before any tail is added."""
    cell = bench.cell
    tables = {kind: {pin: _grid() for pin in cell.outputs} for kind in ("delay", "slew", "energy")}
    for pin in cell.data:
        for row, slew in enumerate(scale.slews):
            for column, load in enumerate(scale.loads):
                for output, edges in data_edges(bench, scale, slew, load, pin).items():
                    for rising, (delay, edge_slew, energy) in zip((1, 0), edges):
                        for kind, value in (("delay", delay), ("slew", edge_slew), ("energy", energy)):
                            tables[kind][output][rising][row][column] = value
    return tables


def enable_run(bench, scale, slew, load, hold=None):
    """The enable rising while every data input differs from its stored value, once storing 1 and once 0: [(rising,
    delays, slews, window)] and the waves. With hold, each state is held that long and the time steps grow with it."""
    cell = bench.cell
    run = Sequence(cell, scale, cell.levels(0, 1))
    windows = []
    for rising in (1, 0):
        run.toggle(cell.write, scale.quick, after=hold)
        run.toggle(cell.data, scale.quick, after=hold)
        windows.append((rising, run.toggle(cell.write, slew, load, after=hold)))
    waves = bench.run(run.inputs(), _loads(cell, load), run.now, hold / 100 if hold else scale.step(load))
    return [(rising, *zip(*_output_edges(bench, waves, window, rising)), window) for rising, window in windows], waves


def enable_arc(bench, scale):
    """The same as data_arc for the enable rising while every data input differs from its stored value, each output
    measured in the same run; the energy, of the whole cell, is the same for every output."""
    cell = bench.cell
    tables = {kind: {pin: _grid() for pin in cell.outputs} for kind in ("delay", "slew", "energy")}
    for row, slew in enumerate(scale.slews):
        for column, load in enumerate(scale.loads):
            edges, waves = enable_run(bench, scale, slew, load)
            for rising, delays, slews, window in edges:
                energy = internal(bench, _energy(bench, waves, window), load, rising, len(cell.outputs))
                for output, delay, edge_slew in zip(cell.outputs, delays, slews):
                    for kind, value in (("delay", delay), ("slew", edge_slew), ("energy", energy)):
                        tables[kind][output][rising][row][column] = value
    return tables


def internal(bench, energy, load, rising, outputs):
    """What the supplies gave beyond charging the loads of the outputs that moved, which they do only on a rising
    output."""
    return energy - outputs * load * bench.corner.vdd ** 2 * rising


# energy that settles slowly

def _settled(bench, hold, build, standings):
    """(energies, hold) of the events that build lays out with a given hold, each measured until the supply power
    settles at the standing power of the state that follows it. The hold doubles until every event settles within
    half of it."""
    for _ in range(DOUBLINGS + 1):
        windows, waves = build(hold)
        try:
            return [settled_energy(waves.time, bench.supply_energy(waves), start, stop, standing)[0]
                    for (start, stop), standing in zip(windows, standings)], hold
        except NotSettled:
            hold *= 2
    raise CharacterisationError(f"the supply power of {bench.cell.name} did not settle within {hold / 2:g} s of an edge")


def input_energy(bench, scale, supply_leakage):
    """Energy from the supplies as each input toggles with the outputs standing, for each stored level:
    {"data": {stored: [[fall, rise] per slew]}, "enable": the same}, the data inputs moving together. Every edge is
    held until the supply power has settled at the leakage of the state that follows, because inner nodes that the
    enable leaves floating drift for milliseconds after the data moves."""
    cell = bench.cell
    found, hold = {role: {0: [], 1: []} for role in ("data", "enable")}, scale.hold(bench.corner.vdd)
    for slew in scale.slews:
        for stored in (0, 1):
            events = [("data", 1 - stored, (1 - stored, 0, stored)), ("data", stored, (stored, 0, stored)),
                      ("enable", 1, (stored, 1, stored)), ("enable", 0, (stored, 0, stored))]

            def build(length, slew=slew, stored=stored):
                run = Sequence(cell, scale, cell.levels(stored, 1), lead=ramp(scale.quick))
                run.toggle(cell.write, scale.quick, after=length)
                windows = [run.toggle(cell.data if role == "data" else cell.write, slew, after=length)[1:] for role, _, _ in events]
                return windows, bench.run(run.inputs(), _loads(cell, scale.load), run.now, length / 100)

            values, hold = _settled(bench, hold, build, [supply_leakage[state] for _, _, state in events])
            energies = {(role, rising): value for (role, rising, _), value in zip(events, values)}
            for role in found:
                found[role][stored].append([energies[role, 0], energies[role, 1]])
    return found


def tails(bench, scale, supply_leakage, enable_table):
    """What each arc's energy gains between the end of its table window and the settling of the supply power, found
    at the grid's centre and added to every point of the table: {"data_arc": [fall, rise], "enable_arc": [fall, rise]}.
    The data tail is found with every bit moving, in states whose leakage is known, and shared among the bits, because
    it is the relaxation of nodes inside each bit."""
    cell, load, slew, bits = bench.cell, scale.load, scale.slew, len(bench.cell.outputs)
    standings = [supply_leakage[1, 1, 1], supply_leakage[0, 1, 0]]

    def data_build(length):
        run = Sequence(cell, scale, cell.levels(0, 1), lead=length)
        windows = [run.toggle(cell.data, slew, load, after=length)[1:] for _ in (1, 0)]
        return windows, bench.run(run.inputs(), _loads(cell, load), run.now, length / 100)

    def enable_build(length):
        edges, waves = enable_run(bench, scale, slew, load, hold=length)
        return [window[1:] for *_, window in edges], waves

    hold = scale.hold(bench.corner.vdd)
    (rise, fall), _ = _settled(bench, hold, data_build, standings)
    short = {rising: internal(bench, _energy(bench, waves, window), load, rising, bits) for rising, window, waves in data_runs(bench, scale, slew, load, cell.data)}
    found = {"data_arc": [(internal(bench, fall, load, 0, bits) - short[0]) / bits, (internal(bench, rise, load, 1, bits) - short[1]) / bits]}
    (rise, fall), _ = _settled(bench, hold, enable_build, standings)
    output = cell.outputs[0]
    found["enable_arc"] = [internal(bench, fall, load, 0, bits) - enable_table[output][0][2][2], internal(bench, rise, load, 1, bits) - enable_table[output][1][2][2]]
    return found


# setup, hold and pulse width

def race(bench, scale, rising, enable_slew, data_slew, pin, gap):
    """(whether the new level is stored, how far the output strayed from the old level as a share of the swing) of
    one bit, when its data moves gap before the enable falls, or after it where the gap is negative, and every other
    bit holds the old level. The run starts at the operating point with enable high, so it needs no time to settle
    first. The output has the lightest load, where a glitch shows most."""
    cell, load = bench.cell, scale.loads[0]
    enable_time = ramp(scale.quick) + max(ramp(data_slew) / 2 + gap, ramp(enable_slew) / 2)
    stop = max(enable_time, enable_time - gap) + scale.window(max(enable_slew, data_slew))
    inputs = {name: (level, [(enable_time, enable_slew)] if name in cell.write else []) for name, level in cell.levels(1 - rising, 1).items()}
    inputs[pin] = (1 - rising, [(enable_time - gap, data_slew)])
    waves = bench.run(inputs, _loads(cell, load), stop, scale.step(steps=DECISION_STEPS))
    volts, rails = bench.volts(waves, cell.driven(pin)[0]), (0.0, bench.corner.vdd)
    return ends_at(waves.time, volts, rails, rising), strays(waves.time, volts, rails, 1 - rising, 0.0)


def _guess(table, i, j, enable_ramps, data_ramps, resolution, delay):
    """(a likely boundary, the half width of a bracket about it) from the points already found, which lie before
    (i, j) in the table. The bracket widens in the bisection if the guess is wrong."""
    margin = 4 * resolution
    if (i, j) == (0, 0):
        return 0.0, enable_ramps[0] / 2 + data_ramps[0] / 2 + 3 * delay
    if j and i:
        return table[i][j - 1] + table[i - 1][j] - table[i - 1][j - 1], margin
    ramps, line, at = (data_ramps, table[i], j) if j else (enable_ramps, [row[0] for row in table], i)
    if at == 1:
        return line[0], (ramps[1] - ramps[0]) / 2 + margin
    slope = (line[at - 1] - line[at - 2]) / (ramps[at - 1] - ramps[at - 2])
    change = slope * (ramps[at] - ramps[at - 1])
    return line[at - 1] + change, margin + abs(change) / 10


def constraint(bench, scale, rising):
    """(setup, hold) tables, {data pin: [enable slew][data slew]}, for one edge of data against the enable's fall: the
    least time before the fall at which the new level is stored, and the least time after it at which the old level
    stays with no glitch past half the swing. Both come from one bisection on the stored value, since data moving a
    hold after the fall is data moving minus that hold before it. Each bit bisects alone, because the data edges of
    several bits at once slow gn and gp and move the boundary by 6 % to 9 %."""
    cell, slews, resolution = bench.cell, scale.constraint_slews, scale.resolution
    ramps = [ramp(slew) for slew in slews]
    setup = {pin: [[None] * len(slews) for _ in slews] for pin in cell.data}
    hold = {pin: [[None] * len(slews) for _ in slews] for pin in cell.data}
    for pin in cell.data:
        first = cell.data[0]
        for i, enable_slew in enumerate(slews):
            for j, data_slew in enumerate(slews):
                seen = {}

                def outcome(gap):
                    if gap not in seen:
                        seen[gap] = race(bench, scale, rising, enable_slew, data_slew, pin, gap)
                    return seen[gap]

                def kept(gap):
                    return not outcome(gap)[0] and outcome(gap)[1] < GLITCH

                # a later bit tries the first one's boundary in a bracket of one resolution, which the bisection
                # widens where the bit differs
                if pin == first:
                    guess, spread = _guess(setup[pin], i, j, ramps, ramps, resolution, scale.delay)
                else:
                    guess, spread = setup[first][i][j], resolution / 2
                setup[pin][i][j], failing = bisect(lambda gap: outcome(gap)[0], guess + spread, guess - spread, resolution)
                hold[pin][i][j] = -(failing if kept(failing) else bisect(kept, failing - 8 * resolution, failing, resolution)[0])
    return setup, hold


def pulse(bench, scale, slew, level, width):
    """Whether an enable pulse of the width, between its edges' middles, writes the data level into every output, each
    with the lightest load."""
    cell = bench.cell
    run = Sequence(cell, scale, cell.levels(1 - level, 1), lead=ramp(scale.quick))
    run.toggle(cell.write, scale.quick)
    run.toggle(cell.data, scale.quick)
    middle, _, _ = run.toggle(cell.write, slew)
    run.toggle(cell.write, slew, middle=middle + width)
    waves = bench.run(run.inputs(), _loads(cell, scale.loads[0]), run.now, scale.step(steps=DECISION_STEPS))
    return all(ends_at(waves.time, bench.volts(waves, pin), (0.0, bench.corner.vdd), level) for pin in cell.outputs)


def pulse_width(bench, scale):
    """[enable slew] of the shortest high pulse that writes either level, the longer of the two."""
    resolution, found = scale.resolution, []
    for slew in scale.constraint_slews:
        widths = []
        for level in (1, 0):
            passing, failing = (ramp(slew) + 4 * scale.delay, resolution) if not widths else (widths[0] * 1.25, widths[0] * 0.75)
            widths.append(bisect(lambda width: pulse(bench, scale, slew, level, width), passing, failing, resolution)[0])
        found.append(greatest(widths))
    return found


# leakage

def leakage(bench, scale):
    """({(data, enable, output): watts from every source}, the same from the supplies alone), every bit alike, each
    state held until its power has settled. The hold starts at the scale's and doubles while any state still drifts."""
    cell = bench.cell
    length = scale.hold(bench.corner.vdd)
    for _ in range(DOUBLINGS + 1):
        try:
            return _leakage_run(bench, scale, length)
        except NotSettled:
            length *= 2
    raise CharacterisationError(f"the leakage of {cell.name} did not settle in holds of {length / 2:g} s")


def _leakage_run(bench, scale, length):
    cell = bench.cell
    run = Sequence(cell, scale, cell.levels(0, 1), lead=length)
    held, output = [], 0
    for pins in (cell.data, cell.write, cell.data, cell.write, cell.write, cell.data, None):
        data, enable = run.levels[cell.data[0]], run.levels[cell.enable]
        output = data if enable else output
        held.append(((data, enable, output), run.now))
        if pins:
            run.toggle(pins, scale.quick, after=length)
    waves = bench.run(run.inputs(), _loads(cell, scale.load), run.now, length / 50)
    sources, supplies = {}, {}
    for state, end in held:
        for pin in cell.outputs:
            volts = level_at(waves.time, bench.volts(waves, pin), end - length / 8)
            if abs(volts - state[2] * bench.corner.vdd) > 0.1 * bench.corner.vdd:
                raise CharacterisationError(f"{cell.name} shows {volts:.3g} V on {pin} in the state (data, enable, output) {state}")
        levels = cell.levels(state[0], state[1])
        for found, power in ((sources, bench.source_power(waves, levels)), (supplies, bench.supply_power(waves))):
            try:
                watts = settled_mean(waves.time, power, end - length / 4, end, tolerance=0.001)
            except CharacterisationError as error:
                raise NotSettled(str(error)) from None
            # a state met twice must show the same leakage, whatever came before it
            if abs(found.setdefault(state, watts) - watts) > 0.03 * max(abs(watts), abs(found[state])):
                raise CharacterisationError(f"{cell.name} leaks {found[state]:.4g} W and then {watts:.4g} W in the state {state}")
    if len(sources) != 6:
        raise CharacterisationError(f"the leakage run reached {len(sources)} static states of {cell.name}, not 6")
    return sources, supplies


# three-state read ports

def _read_levels(cell, data, enable):
    return cell.levels(data, enable, read=0)


def _gripped(bench, waves, pin, window):
    """Charge over swing that the holder delivered into the output during the window."""
    _, start, stop = window
    return abs(event_energy(waves.time, _cumulative(waves.time, bench.held(waves, pin)), start, stop, CHARGE_FLOOR)) / bench.corner.vdd


def read_capacitance(bench, scale):
    """Charge over swing of each read enable and its complement as the port opens and closes on either stored level,
    and of each three-state output with its driver off, driven by the holder with no load: {pin: [farads]}."""
    cell, slew = bench.cell, scale.quick
    found = {pin: [] for pin in (*cell.read_pins, *cell.outputs)}
    for port, pins in enumerate(cell.reads):
        output = cell.outputs[port]
        run = Sequence(cell, scale, _read_levels(cell, 0, 1), lead=ramp(slew))
        windows = []
        run.toggle(cell.write, slew)
        windows += [run.toggle(pins, slew, scale.load), run.toggle(pins, slew, scale.load)]
        run.toggle(cell.write, slew)
        run.toggle(cell.data, slew)
        run.toggle(cell.write, slew)
        windows += [run.toggle(pins, slew, scale.load), run.toggle(pins, slew, scale.load)]
        waves = bench.run(run.inputs(), {pin: scale.load for pin in cell.outputs}, run.now, scale.step())
        for pin in pins:
            found[pin] += [_charge_capacitance(bench, waves, pin, window) for window in windows]

        # the output alone, its driver off, on each stored level
        run = Sequence(cell, scale, _read_levels(cell, 0, 1), lead=ramp(slew))
        edges, windows = [], []

        def held_edges():
            for _ in range(2):
                middle = run.now + ramp(slew) / 2
                edges.append((middle, slew))
                run.now = middle + scale.window(slew)
                windows.append((middle, middle - ramp(slew) / 2, run.now))

        run.toggle(cell.write, slew)
        held_edges()
        run.toggle(cell.write, slew)
        run.toggle(cell.data, slew)
        run.toggle(cell.write, slew)
        held_edges()
        loads = {pin: LEAST_LOAD for pin in cell.outputs}
        waves = bench.run(run.inputs(), loads, run.now, scale.step(), holds={output: ((0, edges), [(0.0, run.now - 2 * ramp(slew))])})
        found[output] += [_gripped(bench, waves, output, window) - LEAST_LOAD for window in windows]
    return found


def read_run(bench, scale, slew, load, port):
    """The read port opening and closing on a stored 1 and then on a stored 0, the output held at the other rail until
    the port opens: [(rising, opening window, closing window)] and the waves."""
    cell = bench.cell
    output, pins, quick = cell.outputs[port], cell.reads[port], scale.quick
    run = Sequence(cell, scale, _read_levels(cell, 1, 1), lead=ramp(quick))
    found, grips, source = [], [], []
    gripped = 0.0
    for rising in (1, 0):
        if not rising:
            run.toggle(cell.write, quick)
            run.toggle(cell.data, quick)
        run.toggle(cell.write, quick)
        grips.append((gripped, run.now - 2 * GRIP))
        opening = run.toggle(pins, slew, load)
        closing = run.toggle(pins, slew, load)
        found.append((rising, opening, closing))
        if rising:
            middle = run.now + ramp(quick) / 2
            source.append((middle, quick))
            run.now = gripped = middle + ramp(quick)
    holds = {output: ((0, source), grips)}
    loads = {pin: load for pin in cell.outputs}
    return found, bench.run(run.inputs(), loads, run.now, scale.step(load), holds=holds)


def release_run(bench, scale, slew, port):
    """The read port opening and closing on a stored 1 and then on a stored 0 while the holder grips the output at
    mid-supply, so that the driver's current flows into the holder until the port closes: [(stored, closing window)]
    and the waves."""
    cell = bench.cell
    output, pins, quick = cell.outputs[port], cell.reads[port], scale.quick
    run = Sequence(cell, scale, _read_levels(cell, 1, 1), lead=ramp(quick))
    found = []
    for stored in (1, 0):
        if not stored:
            run.toggle(cell.write, quick)
            run.toggle(cell.data, quick)
        run.toggle(cell.write, quick)
        run.toggle(pins, slew)
        found.append((stored, run.toggle(pins, slew)))
    holds = {output: ((0.5, []), [(0.0, run.now - 2 * GRIP)])}
    return found, bench.run(run.inputs(), {pin: scale.load for pin in cell.outputs}, run.now, scale.step(), holds=holds)


def read_arc(bench, scale):
    """Tables of each read port over the grid, {output: {"enable" or "disable": {kind: [edge][slew][load]}}}, for
    delay, slew and energy. The enable edge is timed to the output's middle crossing from the other rail. The disable
    edge is timed by release() on the current that the driver gives a holder gripping the output at mid-supply, and
    takes that run on every load, since the holder fixes the output. Each energy is the cell's beyond the load's charge, and the closing edge's is taken with
    the output free."""
    cell = bench.cell
    tables = {output: {role: {kind: _grid() for kind in ("delay", "slew", "energy")} for role in ("enable", "disable")} for output in cell.outputs}
    for port, output in enumerate(cell.outputs):
        for row, slew in enumerate(scale.slews):
            for column, load in enumerate(scale.loads):
                edges, waves = read_run(bench, scale, slew, load, port)
                for rising, opening, closing in edges:
                    delay, edge_slew = edge(waves.time, bench.volts(waves, output), (0.0, bench.corner.vdd), rising, *opening)
                    energy = internal(bench, _energy(bench, waves, opening), load, rising, 1)
                    for kind, value in (("delay", delay), ("slew", edge_slew), ("energy", energy)):
                        tables[output]["enable"][kind][rising][row][column] = value
                    tables[output]["disable"]["energy"][1 - rising][row][column] = _energy(bench, waves, closing)
            edges, waves = release_run(bench, scale, slew, port)
            for stored, closing in edges:
                for kind, value in zip(("delay", "slew"), release(waves.time, bench.held(waves, output), closing)):
                    tables[output]["disable"][kind][1 - stored][row] = [value] * len(scale.loads)
    return tables


# keys of a CAM bit

def _key_start(cell, pin, stored):
    """Every input's level with the write enable open on the stored level and both keys low, which masks the bit."""
    return {**cell.levels(stored, 1), **{key: 0 for key in cell.keys}}


def _moving(cell, pin):
    """The stored level at which the key pin alone moves the output: a key compares against the storage node x = !D,
    its complement against y = D."""
    return 0 if pin == cell.keys[0] else 1


def key_run(bench, scale, slew, load, pin, stored=None):
    """The key pin rising and falling alone, with the other key low and the write enable closed on the stored level
    (by default the one at which the output moves): [(rising, window)] and the waves."""
    cell = bench.cell
    stored = _moving(cell, pin) if stored is None else stored
    run = Sequence(cell, scale, _key_start(cell, pin, stored), lead=ramp(scale.quick))
    run.toggle(cell.write, scale.quick)
    falling = run.toggle(pin, slew, load)
    rising = run.toggle(pin, slew, load)
    waves = bench.run(run.inputs(), _loads(cell, load), run.now, scale.step(load))
    return [(0, falling), (1, rising)], waves


def key_arc(bench, scale):
    """Tables of each key pin to the output over the grid, {pin: {kind: [edge][slew][load]}}: the output falls as the
    pin rises and rises as it falls, the other key low, on the stored level at which the output moves."""
    cell = bench.cell
    output = cell.outputs[0]
    tables = {pin: {kind: _grid() for kind in ("delay", "slew", "energy")} for pin in cell.keys}
    for pin in cell.keys:
        for row, slew in enumerate(scale.slews):
            for column, load in enumerate(scale.loads):
                edges, waves = key_run(bench, scale, slew, load, pin)
                for rising, window in edges:
                    delay, edge_slew = edge(waves.time, bench.volts(waves, output), (0.0, bench.corner.vdd), rising, *window)
                    energy = internal(bench, _energy(bench, waves, window), load, rising, 1)
                    for kind, value in (("delay", delay), ("slew", edge_slew), ("energy", energy)):
                        tables[pin][kind][rising][row][column] = value
    return tables


def key_inputs(bench, scale):
    """({key pin: [farads]}, {key pin: [[fall, rise] per slew]}): charge over swing as each key pin toggles with the
    output moving and standing, and the energy of its edges on the stored level at which the output stands."""
    cell = bench.cell
    capacitance = {pin: [] for pin in cell.keys}
    for pin in cell.keys:
        for slew in scale.slews:
            for stored in (_moving(cell, pin), 1 - _moving(cell, pin)):
                edges, waves = key_run(bench, scale, slew, scale.load, pin, stored)
                capacitance[pin] += [_charge_capacitance(bench, waves, pin, window) for _, window in edges]
    energy, hold = {pin: [] for pin in cell.keys}, scale.hold(bench.corner.vdd)
    for pin in cell.keys:
        for slew in scale.slews:
            (rise, fall), hold = _key_edges(bench, scale, pin, 1 - _moving(cell, pin), slew, scale.load, hold)
            energy[pin].append([fall, rise])
    return capacitance, energy


def key_tails(bench, scale, tables):
    """{key pin: [fall, rise] by the output's edge}: what each key-to-output arc's energy gains between the end of its
    table window and the settling of the supply power, found at the grid's centre and added to every point."""
    cell, load = bench.cell, scale.load
    found, hold = {}, scale.hold(bench.corner.vdd)
    for pin in cell.keys:
        (rise, fall), hold = _key_edges(bench, scale, pin, _moving(cell, pin), scale.slew, load, hold)
        # the output falls as the key rises
        found[pin] = [internal(bench, rise, load, 0, 1) - tables[pin]["energy"][0][2][2],
                      internal(bench, fall, load, 1, 1) - tables[pin]["energy"][1][2][2]]
    return found


def _key_edges(bench, scale, pin, stored, slew, load, hold):
    """((rise, fall) energy of the key pin's edges, hold): the write enable closes on the stored level with both keys
    low, and the key rises and falls, each of the three edges followed by the hold. Each edge's energy runs until the
    supply power settles at the standing power of the state that it leads to: the masked state's, from the end of the
    hold after the write closes, for the fall, and the keyed state's, from the end of its own hold, for the rise. At
    ss, after KEY_N falls on a stored 0, the power stays about 2 % below the masked state's for about 6 ms before it
    climbs to it, so a standing power taken at the end of the fall's own window would pass too early. The hold doubles
    until every state stands still over the last quarter of its hold and every edge settles within half of it."""
    cell = bench.cell
    for _ in range(DOUBLINGS + 1):
        run = Sequence(cell, scale, _key_start(cell, pin, stored), lead=ramp(scale.quick))
        windows = [run.toggle(cell.write, scale.quick, after=hold)[1:]]
        windows += [run.toggle(pin, slew, load, after=hold)[1:] for _ in (1, 0)]
        waves = bench.run(run.inputs(), _loads(cell, load), run.now, hold / 100)
        power, energy = bench.supply_power(waves), bench.supply_energy(waves)
        try:
            masked, keyed = (_standing(waves.time, power, stop - hold / 4, stop) for _, stop in windows[:2])
            found = [settled_energy(waves.time, energy, start, stop, standing)[0] for (start, stop), standing in zip(windows[1:], (keyed, masked))]
            return found, hold
        except NotSettled:
            hold *= 2
    raise CharacterisationError(f"the supply power of {cell.name} did not settle within {hold / 2:g} s of an edge of {pin}")


def _standing(time, power, start, stop):
    try:
        return settled_mean(time, power, start, stop, tolerance=0.001)
    except CharacterisationError as error:
        raise NotSettled(str(error)) from None


def mismatch_arc(bench, scale):
    """Tables of the data input to the output with the keys comparing on 0, where the output shows the stored bit's
    complement, {kind: [edge][slew][load]} by the output's edge: the output rises as the data falls."""
    cell = bench.cell
    output, pin = cell.outputs[0], cell.data[0]
    tables = {kind: _grid() for kind in ("delay", "slew", "energy")}
    for row, slew in enumerate(scale.slews):
        for column, load in enumerate(scale.loads):
            for rising in (1, 0):
                start = {**cell.levels(rising, 1), cell.keys[0]: 0, cell.keys[1]: 1}
                run = Sequence(cell, scale, start, lead=ramp(scale.quick))
                window = run.toggle(pin, slew, load)
                waves = bench.run(run.inputs(), _loads(cell, load), run.now, scale.step(load))
                delay, edge_slew = edge(waves.time, bench.volts(waves, output), (0.0, bench.corner.vdd), rising, *window)
                energy = internal(bench, _energy(bench, waves, window), load, rising, 1)
                for kind, value in (("delay", delay), ("slew", edge_slew), ("energy", energy)):
                    tables[kind][rising][row][column] = value
    return tables
