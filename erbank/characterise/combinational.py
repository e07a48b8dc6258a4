from .jobs import (DOUBLINGS, FANOUT, FIRST_SLEW, SWEEPS, Scale, Sequence, _charge_capacitance, _energy, _grid, _loads,
                   internal, rounded)
from .measure import CharacterisationError, NotSettled, edge, greatest, level_at, mean, settled_mean
from .spice import ramp


def pin_run(bench, scale, slew, load, pin, quiet=True):
    """pin rising and falling in every state of the other inputs, which move between them on quick edges, or only in
    those where it moves an output: [(side state, pin rising, window)] and the waves."""
    gate = bench.cell.gate
    sides = [side for side in gate.sides(pin) if quiet or gate.moves(pin, side)]
    run = Sequence(bench.cell, scale, {**sides[0], pin: 0})
    found = []
    for side in sides:
        changed = [name for name, level in side.items() if run.levels[name] != level]
        if changed:
            run.toggle(changed, scale.quick, load)
        for rising in (1, 0):
            found.append((side, rising, run.toggle(pin, slew, load)))
    return found, bench.run(run.inputs(), _loads(bench.cell, load), run.now, scale.step(load))


def pin_edges(bench, scale, slew, load, pin, quiet=True):
    """({output: [(side, pin rising, output rising, delay, slew, energy)]}, [farads of pin's charge over swing],
    [(side, pin rising, energy)] of the edges that move no output). An edge that moves several outputs shares the
    cell's energy among them."""
    gate = bench.cell.gate
    windows, waves = pin_run(bench, scale, slew, load, pin, quiet)
    arcs, charges, still = {output: [] for output in gate.outputs}, [], []
    for side, rising, window in windows:
        charges.append(_charge_capacitance(bench, waves, pin, window))
        moved = gate.moves(pin, side)
        energy = _energy(bench, waves, window)
        if not moved:
            still.append((side, rising, energy))
            continue
        ends = {output: high if rising else 1 - high for output, high in moved.items()}
        share = internal(bench, energy, load, 1, sum(ends.values())) / len(moved)
        for output, output_rising in ends.items():
            delay, edge_slew = edge(waves.time, bench.volts(waves, output), (0.0, bench.corner.vdd), output_rising, *window)
            arcs[output].append((side, rising, output_rising, delay, edge_slew, share))
    return arcs, charges, still


def _first_arc(gate):
    pin, output = gate.arcs()[0]
    return pin, output


def centre(bench):
    """The scale at which the cell drives the cell's own centre load, or FANOUT of its first input where it has none,
    with the slew that it makes there; and each input's charge over swing in every state, {pin: [farads]}."""
    cell = bench.cell
    pin, output = _first_arc(cell.gate)
    slew, load = FIRST_SLEW, None
    scale = Scale(FIRST_SLEW, cell.load or 4e-15, 2e-6, 2e-6)
    for _ in range(SWEEPS):
        found = {name: pin_edges(bench, scale, slew, scale.load, name)[1] for name in cell.inputs}
        wanted = cell.load or FANOUT * mean(found[cell.inputs[0]])
        edges = pin_edges(bench, scale, slew, wanted, pin, quiet=False)[0][output]
        output_slew = mean(edge_slew for *_, edge_slew, _ in edges)
        scale = Scale(slew, wanted, greatest(delay for *_, delay, _, _ in edges), output_slew)
        if load and abs(output_slew / slew - 1) < 0.01 and abs(wanted / load - 1) < 0.01:
            _, waves = pin_run(bench, scale, slew, wanted, pin, quiet=False)
            rest = settled_mean(waves.time, bench.supply_power(waves), waves.time[-1] * 0.9, waves.time[-1], tolerance=0.5)
            return Scale(rounded(output_slew), rounded(wanted), scale.delay, output_slew, rounded(rest)), found
        slew, load = output_slew, wanted
    raise CharacterisationError(f"the centre slew of {cell.name} did not settle in {SWEEPS} sweeps; last {slew:.4g} s at {load:.4g} F")


def _worst(edges):
    """The edge of greatest delay among those of several side states."""
    return max(edges, key=lambda found: found[3])


def arcs(bench, scale):
    """{(pin, output, sense): {"states": [side states], kind: [output edge][slew][load]}} for delay, slew and energy,
    each entry that of the slowest side state of the sense. sense is 1 where the output follows pin."""
    cell = bench.cell
    tables = {}
    for pin in cell.inputs:
        for row, slew in enumerate(scale.slews):
            for column, load in enumerate(scale.loads):
                found, _, _ = pin_edges(bench, scale, slew, load, pin, quiet=False)
                for output, edges in found.items():
                    for sense in (0, 1):
                        chosen = [item for item in edges if (item[1] == item[2]) == bool(sense)]
                        if not chosen:
                            continue
                        entry = tables.setdefault((pin, output, sense), {"states": [], **{kind: _grid() for kind in ("delay", "slew", "energy")}})
                        for side in (item[0] for item in chosen):
                            if side not in entry["states"]:
                                entry["states"].append(side)
                        for output_rising in (0, 1):
                            _, _, _, delay, edge_slew, energy = _worst([item for item in chosen if item[2] == output_rising])
                            for kind, value in (("delay", delay), ("slew", edge_slew), ("energy", energy)):
                                entry[kind][output_rising][row][column] = value
    return tables


def input_energy(bench, scale):
    """{pin: [[fall, rise] per slew]}: the energy from the supplies as pin toggles in the states of the other inputs in
    which it moves no output, the mean of those states; pins that move an output in every state have none. Each edge
    is held long enough for the supply power to stand still at its end, because the node between two series devices
    that an edge turns off drifts for milliseconds, and the hold doubles until it does."""
    gate = bench.cell.gate
    found = {pin: [] for pin in gate.inputs}
    for pin in gate.inputs:
        quiet = [side for side in gate.sides(pin) if not gate.moves(pin, side)]
        for slew in scale.slews if quiet else []:
            length = scale.hold(bench.corner.vdd)
            for _ in range(DOUBLINGS + 1):
                run = Sequence(bench.cell, scale, {**quiet[0], pin: 0}, lead=length)
                windows = []
                for side in quiet:
                    changed = [name for name, level in side.items() if run.levels[name] != level]
                    if changed:
                        run.toggle(changed, scale.quick, after=length)
                    windows += [(rising, run.toggle(pin, slew, after=length)) for rising in (1, 0)]
                waves = bench.run(run.inputs(), _loads(bench.cell, scale.load), run.now, length / 100)
                try:
                    energies = [(rising, _energy(bench, waves, window)) for rising, window in windows]
                    break
                except NotSettled:
                    length *= 2
            else:
                raise CharacterisationError(f"the supply power of {bench.cell.name} still moved {length / 2:g} s after an edge of {pin}")
            found[pin].append([mean(energy for rising, energy in energies if rising == edge) for edge in (0, 1)])
    return found


def leakage(bench, scale):
    """{state as a tuple of input levels: watts from every source}, each state held until its power has settled.
    The hold starts at the scale's and doubles while any state still drifts."""
    length = scale.hold(bench.corner.vdd)
    for _ in range(DOUBLINGS + 1):
        try:
            return _leakage_run(bench, scale, length)
        except NotSettled:
            length *= 2
    raise CharacterisationError(f"the leakage of {bench.cell.name} did not settle in holds of {length / 2:g} s")


def gray(count):
    """Every state of count inputs once, neighbours differing in one input."""
    return [index ^ (index >> 1) for index in range(2 ** count)]


def _leakage_run(bench, scale, length):
    cell = bench.cell
    gate, codes = cell.gate, gray(len(cell.inputs))

    def levels(code):
        return {pin: (code >> at) & 1 for at, pin in enumerate(gate.inputs)}

    run = Sequence(cell, scale, levels(codes[0]), lead=length)
    held = []
    for at, code in enumerate(codes):
        held.append((code, run.now))
        if at + 1 < len(codes):
            changed = [pin for pin, level in levels(codes[at + 1]).items() if level != run.levels[pin]]
            run.toggle(changed, scale.quick, after=length)
    waves = bench.run(run.inputs(), _loads(cell, scale.load), run.now, length / 50)
    found = {}
    for code, end in held:
        state = levels(code)
        for output in gate.outputs:
            volts = level_at(waves.time, bench.volts(waves, output), end - length / 8)
            if abs(volts - gate.value(output, state) * bench.corner.vdd) > 0.1 * bench.corner.vdd:
                raise CharacterisationError(f"{cell.name} shows {volts:.3g} V on {output} with {state}")
        try:
            watts = settled_mean(waves.time, bench.source_power(waves, state), end - length / 4, end, tolerance=0.001)
        except CharacterisationError as error:
            raise NotSettled(str(error)) from None
        found[tuple(state[pin] for pin in gate.inputs)] = watts
    return found
