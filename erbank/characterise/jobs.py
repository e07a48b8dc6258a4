import dataclasses

from .measure import CharacterisationError, bisect, edge, ends_at, event_integral, greatest, level_at, mean, settled_mean, strays
from .spice import ramp

FACTORS = (1 / 9, 1 / 3, 1, 3, 9)
CONSTRAINT_FACTORS = (1 / 9, 1, 9)
FIRST_SLEW = 100e-9
FANOUT = 4
SWEEPS = 8
CHARGE_FLOOR = 1e-19
ENERGY_FLOOR = 1e-18
GLITCH = 0.5


def rounded(value, digits=4):
    return float(f"{value:.{digits}g}")


@dataclasses.dataclass(frozen=True)
class Scale:
    """The grid's centre and the times that runs are laid out by: the centre delay and output slew."""

    slew: float
    load: float
    delay: float
    output_slew: float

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

    def window(self, slew, load=0.0):
        """Time from an input edge's middle until its output has settled, with room for slow loads."""
        return ramp(slew) + 4 * (self.delay + self.output_slew) * max(1.0, load / self.load)

    def step(self, load=0.0):
        """The longest time step, a fortieth of the fastest output edge at the load."""
        return min(self.delay, self.output_slew) * max(1.0, load / self.load) ** 0.5 / 40


class Sequence:
    """Input edges laid one after another, each given the time that it needs to settle."""

    def __init__(self, cell, scale, start, lead=None):
        self.cell, self.scale = cell, scale
        self.levels, self.starts = dict(start), dict(start)
        self.edges = {pin: [] for pin in start}
        self.now = scale.window(scale.quick) if lead is None else lead

    def toggle(self, pin, slew, load=0.0, after=None, middle=None):
        """Toggle the pin, its edge's middle at the given time or as soon as the last edge has settled. Returns the
        edge's (middle, start, end of its window), the window ending where the next edge may start."""
        middle = self.now + ramp(slew) / 2 if middle is None else middle
        if middle - ramp(slew) / 2 < 0:
            raise CharacterisationError(f"an edge of {pin} would start before time 0")
        self.edges[pin].append((middle, slew))
        self.levels[pin] = 1 - self.levels[pin]
        self.now = middle + (after if after is not None else self.scale.window(slew, load))
        return middle, middle - ramp(slew) / 2, self.now

    def inputs(self):
        return {pin: (self.starts[pin], self.edges[pin]) for pin in self.starts}


def _charge_capacitance(bench, waves, pin, window):
    _, start, stop = window
    return abs(event_integral(waves.time, bench.amperes(waves, pin), start, stop, CHARGE_FLOOR)) / bench.corner.vdd


def _energy(bench, waves, window):
    _, start, stop = window
    return event_integral(waves.time, bench.supply_power(waves), start, stop, ENERGY_FLOOR)


def _output_edge(bench, waves, window, rising):
    middle, start, stop = window
    return edge(waves.time, bench.volts(waves, bench.cell.output), (0.0, bench.corner.vdd), rising, middle, start, stop)


# centre

def capacitances(bench, scale, slew):
    """Charge over swing of each input, in every state that it can switch in: {pin: [farads]}."""
    cell = bench.cell
    run = Sequence(cell, scale, {cell.data: 0, cell.enable: 1})
    found = {cell.data: [], cell.enable: []}
    for pin in [cell.data, cell.data, cell.enable, cell.enable, cell.enable, cell.data, cell.enable, cell.enable, cell.data, cell.enable]:
        found[pin].append(run.toggle(pin, slew, scale.load))
    waves = bench.run(run.inputs(), {cell.output: scale.load}, run.now, scale.step())
    return {pin: [_charge_capacitance(bench, waves, pin, window) for window in windows] for pin, windows in found.items()}


def data_edges(bench, scale, slew, load):
    """((delay, slew, energy) of the output rising, the same falling), as data toggles with enable high. Each edge has
    its own run from the operating point, because an inner node that the state leaves floating takes milliseconds to
    settle and moves the output slew by several percent meanwhile."""
    cell, found = bench.cell, []
    for rising in (1, 0):
        run = Sequence(cell, scale, {cell.data: 1 - rising, cell.enable: 1}, lead=ramp(scale.quick))
        window = run.toggle(cell.data, slew, load)
        waves = bench.run(run.inputs(), {cell.output: load}, run.now, scale.step(load))
        found.append((*_output_edge(bench, waves, window, rising), _energy(bench, waves, window)))
    return found


def centre(bench):
    """The scale at which the cell drives FANOUT of its own data inputs with the slew that it makes there."""
    cell, slew, load = bench.cell, FIRST_SLEW, None
    scale = Scale(FIRST_SLEW, 4e-15, 2e-6, 2e-6)
    for _ in range(SWEEPS):
        found = capacitances(bench, scale, slew)
        wanted = FANOUT * mean(found[cell.data])
        edges = data_edges(bench, scale, slew, wanted)
        output_slew = mean(edge_slew for _, edge_slew, _ in edges)
        scale = Scale(slew, wanted, greatest(delay for delay, _, _ in edges), output_slew)
        if load and abs(output_slew / slew - 1) < 0.01 and abs(wanted / load - 1) < 0.01:
            return Scale(rounded(output_slew), rounded(wanted), scale.delay, output_slew), found
        slew, load = output_slew, wanted
    raise CharacterisationError(f"the centre slew of {cell.name} did not settle in {SWEEPS} sweeps; last {slew:.4g} s at {load:.4g} F")


# delay, slew and energy tables

def data_arc(bench, scale):
    """Tables of the data-to-output arc over the grid, as [edge][slew][load] for delay, slew and energy."""
    tables = {kind: [[[None] * 5 for _ in range(5)] for _ in range(2)] for kind in ("delay", "slew", "energy")}
    for row, slew in enumerate(scale.slews):
        for column, load in enumerate(scale.loads):
            for rising, (delay, out_slew, energy) in zip((1, 0), data_edges(bench, scale, slew, load)):
                _store(tables, rising, row, column, delay, out_slew, internal(bench, energy, load, rising))
    return tables


def enable_arc(bench, scale):
    """The same for the enable rising while data differs from the stored value."""
    cell = bench.cell
    tables = {kind: [[[None] * 5 for _ in range(5)] for _ in range(2)] for kind in ("delay", "slew", "energy")}
    for row, slew in enumerate(scale.slews):
        for column, load in enumerate(scale.loads):
            run = Sequence(cell, scale, {cell.data: 0, cell.enable: 1})
            windows = []
            for rising in (1, 0):
                run.toggle(cell.enable, scale.quick)
                run.toggle(cell.data, scale.quick)
                windows.append((rising, run.toggle(cell.enable, slew, load)))
            waves = bench.run(run.inputs(), {cell.output: load}, run.now, scale.step(load))
            for rising, window in windows:
                delay, out_slew = _output_edge(bench, waves, window, rising)
                _store(tables, rising, row, column, delay, out_slew, internal(bench, _energy(bench, waves, window), load, rising))
    return tables


def internal(bench, energy, load, rising):
    """What the supplies gave beyond charging the load, which they do only on a rising output."""
    return energy - load * bench.corner.vdd ** 2 * rising


def _store(tables, rising, row, column, delay, slew, energy):
    tables["delay"][rising][row][column] = delay
    tables["slew"][rising][row][column] = slew
    tables["energy"][rising][row][column] = energy


def input_energy(bench, scale):
    """Energy from the supplies as each input toggles with the output standing, the mean over both stored levels:
    {pin: [[fall, rise] per slew]}."""
    cell = bench.cell
    found = {cell.data: [], cell.enable: []}
    for slew in scale.slews:
        energies = {(pin, rising): [] for pin in found for rising in (0, 1)}
        for stored in (0, 1):
            run = Sequence(cell, scale, {cell.data: stored, cell.enable: 1}, lead=ramp(scale.quick))
            run.toggle(cell.enable, scale.quick)
            windows = [(pin, 1 - run.levels[pin], run.toggle(pin, slew)) for pin in (cell.data, cell.data, cell.enable, cell.enable)]
            waves = bench.run(run.inputs(), {cell.output: scale.load}, run.now, scale.step())
            for pin, rising, window in windows:
                energies[pin, rising].append(_energy(bench, waves, window))
        for pin in found:
            found[pin].append([mean(energies[pin, 0]), mean(energies[pin, 1])])
    return found


# setup, hold and pulse width

def race(bench, scale, rising, enable_slew, data_slew, gap):
    """(whether the new level is stored, how far the output strayed from the old level as a share of the swing) when
    data moves gap before the enable falls, or after it where gap is negative. The run starts at the operating point
    with enable high, so it needs no time to settle first. The output has the lightest load, where a glitch shows most."""
    cell, load = bench.cell, scale.loads[0]
    shift = ramp(scale.quick) - min(gap - ramp(enable_slew) / 2, -ramp(data_slew) / 2)
    enable_time, data_time = gap + shift, shift
    stop = max(enable_time, data_time) + scale.window(max(enable_slew, data_slew))
    inputs = {cell.enable: (1, [(enable_time, enable_slew)]), cell.data: (1 - rising, [(data_time, data_slew)])}
    waves = bench.run(inputs, {cell.output: load}, stop, scale.step())
    volts, rails = bench.volts(waves, cell.output), (0.0, bench.corner.vdd)
    return ends_at(waves.time, volts, rails, rising), strays(waves.time, volts, rails, 1 - rising, 0.0)


def _guess(table, i, j, enable_ramps, data_ramps, resolution, delay):
    """(a likely boundary, the half width of a bracket about it) from the points already found, which lie before
    (i, j) in the table. The bracket widens in the bisection if the guess is wrong."""
    margin = 8 * resolution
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
    """(setup, hold) tables, [enable slew][data slew], for one edge of data against the enable's fall: the least time
    before the fall at which the new level is stored, and the least time after it at which the old level stays with no
    glitch past half the swing. Both come from the same bisection on the stored value, since data moving a hold
    after the fall is data moving minus that hold before it."""
    slews = scale.constraint_slews
    ramps, resolution = [ramp(slew) for slew in slews], scale.delay / 200
    setup, hold = [[None] * len(slews) for _ in slews], [[None] * len(slews) for _ in slews]
    for i, enable_slew in enumerate(slews):
        for j, data_slew in enumerate(slews):
            seen = {}

            def outcome(gap):
                if gap not in seen:
                    seen[gap] = race(bench, scale, rising, enable_slew, data_slew, gap)
                return seen[gap]

            def kept(gap):
                return not outcome(gap)[0] and outcome(gap)[1] < GLITCH

            guess, spread = _guess(setup, i, j, ramps, ramps, resolution, scale.delay)
            setup[i][j], failing = bisect(lambda gap: outcome(gap)[0], guess + spread, guess - spread, resolution)
            hold[i][j] = -(failing if kept(failing) else bisect(kept, failing - 8 * resolution, failing, resolution)[0])
    return setup, hold


def pulse(bench, scale, slew, level, width):
    """Whether an enable pulse of the width, between its edges' middles, writes the data level into the output with the
    lightest load."""
    cell = bench.cell
    run = Sequence(cell, scale, {cell.data: 1 - level, cell.enable: 1}, lead=ramp(scale.quick))
    run.toggle(cell.enable, scale.quick)
    run.toggle(cell.data, scale.quick)
    middle, _, _ = run.toggle(cell.enable, slew)
    run.toggle(cell.enable, slew, middle=middle + width)
    waves = bench.run(run.inputs(), {cell.output: scale.loads[0]}, run.now, scale.step())
    return ends_at(waves.time, bench.volts(waves, cell.output), (0.0, bench.corner.vdd), level)


def pulse_width(bench, scale):
    """[enable slew] of the shortest high pulse that writes either level, the longer of the two."""
    resolution, found = scale.delay / 200, []
    for slew in scale.constraint_slews:
        widths = []
        for level in (1, 0):
            passing, failing = (ramp(slew) + 4 * scale.delay, resolution) if not widths else (widths[0] * 1.25, widths[0] * 0.75)
            widths.append(bisect(lambda width: pulse(bench, scale, slew, level, width), passing, failing, resolution)[0])
        found.append(greatest(widths))
    return found


# leakage

def leakage(bench, scale, length=2e-3):
    """{(data, enable, output): watts from every source}, each state held for length."""
    cell = bench.cell
    run = Sequence(cell, scale, {cell.data: 0, cell.enable: 1}, lead=length)
    held, output = [], 0
    for pin in (cell.data, cell.enable, cell.data, cell.enable, cell.enable, cell.data, None):
        output = run.levels[cell.data] if run.levels[cell.enable] else output
        held.append(((run.levels[cell.data], run.levels[cell.enable], output), run.now))
        if pin:
            run.toggle(pin, scale.quick, after=length)
    waves = bench.run(run.inputs(), {cell.output: scale.load}, run.now, length / 50)
    found = {}
    for state, end in held:
        volts = level_at(waves.time, bench.volts(waves, cell.output), end - length / 8)
        if abs(volts - state[2] * bench.corner.vdd) > 0.1 * bench.corner.vdd:
            raise CharacterisationError(f"{cell.name} shows {volts:.3g} V on {cell.output} in the state (data, enable, output) {state}")
        power = bench.source_power(waves, dict(zip((cell.data, cell.enable), state[:2])))
        watts = settled_mean(waves.time, power, end - length / 4, end, tolerance=0.03)
        # a state met twice must show the same leakage, whatever came before it
        if abs(found.setdefault(state, watts) - watts) > 0.03 * max(abs(watts), abs(found[state])):
            raise CharacterisationError(f"{cell.name} leaks {found[state]:.4g} W and then {watts:.4g} W in the state {state}")
    if len(found) != 6:
        raise CharacterisationError(f"the leakage run reached {len(found)} static states of {cell.name}, not 6")
    return found
