import argparse
import sys
import time

from ..characterise.measure import CharacterisationError
from ..gates import GATES
from . import BenchError
from . import logic
from .bitline import FINE, LENGTH_UM, RECEIVER, WIDTH_UM, WORDS, Array, reads_within, wire, worst as worst_read
from .cells import cell_named
from .circuit import RAIL, Fixture, Run
from .hold import describe, margins, worst
from .liberty import centre
from .transfer import NoGain, worst as worst_curve
from .vmin import LOWEST, PHASE, PHASE_STEP, holds, lowest_supply, supplies
from .write import pulse


def written(outcome):
    one, zero = outcome
    return f"{'writes' if one else 'fails'} 1, " + (f"{'writes' if zero else 'fails'} 0 over it" if one else "so the 0 is not judged")


def stimulus(cell, liberty):
    """(input slew, load) from the centre of the delay template, printed with where they came from."""
    slew, load = centre(liberty, cell.name)
    print(f"input slew {slew * 1e9:g} ns and load {load * 1e15:g} fF, the centre of {cell.name}'s delay template in {liberty}")
    return slew, load


def keys(cell, message):
    for key in cell.keys:
        print(message.format(key=key.key, key_n=key.key_n, outputs=" and ".join(bit.output for bit in cell.bits)))


def complements(cell):
    pairs = ([(cell.gate_n, cell.gate)] if cell.gate_n else []) + [(port.enable_n, port.enable) for port in cell.ports]
    if pairs:
        print(f"{', '.join(low for low, _ in pairs)} driven as the exact complement of {', '.join(high for _, high in pairs)}, "
              f"with no driver skew between them")


def hold(run, cell, _):
    if cell.ports:
        print(f"{cell.gate} low and {cell.gate_n} high; every read port on, or every read port off with its bitline held at either rail")
    if cell.keys:
        print(f"{cell.gate} low and {cell.gate_n} high")
    keys(cell, "hold swept with {key} high and {key_n} low, {key} low and {key_n} high, and both low (masked)")
    with Fixture(run, cell, hold=True) as fixture:
        found = margins(fixture, run.supply)
        for margin in found:
            print(describe(margin, run.supply))
        print(f"ngspice: one process, {fixture.sweeps} DC sweeps")
    return {"snm_pct": 100 * worst(found).volts / run.supply}


def write(run, cell, liberty):
    slew, load = stimulus(cell, liberty)
    complements(cell)
    if cell.ports:
        print(f"read ports enabled, each bitline loaded by {load * 1e15:g} fF")
    keys(cell, f"{{key}} held high and {{key_n}} low, so that {{outputs}} shows the stored bit, loaded by {load * 1e15:g} fF")
    with Fixture(run, cell, write=True, load=load) as fixture:
        (width, resolution), tried = pulse(fixture, run.supply, slew)
        for tried_width, outcome in tried:
            print(f"pulse {tried_width * 1e9:.2f} ns: {written(outcome)}")
        print(f"ngspice: one process, {fixture.transients} transients; the bracket ends {resolution * 1e9:.2f} ns apart")
    return {"pulse_ns": width * 1e9}


def reads(array, supply, slew, fine=FINE):
    """{(port, data): (read seconds or None, level share)}, each read printed; without a fine run the read times are
    those of the coarse run over the whole phase."""
    found = {}
    for port in array.cell.ports:
        for data in (1, 0):
            read, level, output = array.read(supply, slew, port, data, fine)
            found[port.bitline, data] = read, level
            timing = (f"{read * 1e9:.2f} ns" if fine else f"about {read * 1e6:.1f} us") if read is not None else f"not within {PHASE * 1e6:g} us"
            print(f"{supply:.3f} V: {port.bitline} reads {data} in {timing}, ends {100 * level:.4f} % from its rail, receiver output at {output:.4f} V")
    return found


def bitline(run, cell, liberty):
    slew, _ = stimulus(cell, liberty)
    complements(cell)
    ohms, farads = wire()
    print(f"{WORDS} bits on each bitline, {LENGTH_UM:g} um of met2 {WIDTH_UM:g} um wide between the first and the last "
          f"({ohms:.4g} ohm and {farads * 1e18:.4g} aF per um), read by the kit's {RECEIVER} at the far end from the bit that is read; "
          f"every other bit off and holding the opposite data")
    with Array(run, cell) as array:
        found = reads(array, run.supply, slew)
        print(f"ngspice: one process, {array.transients} transients")
    read, level = worst_read(found)
    if read is None:
        raise BenchError(f"a read does not pass half the supply within {PHASE * 1e6:g} us")
    return {"read_ns": read * 1e9, "level_pct": 100 * level}


def vmin(run, cell, liberty):
    slew, load = stimulus(cell, liberty)
    complements(cell)
    keys(cell, "hold swept with {key} high, {key} low and both low (masked); writes with {key} held high and {key_n} low")
    candidates = supplies(run.supply)

    # a session for the hold sweeps, another for the writes and a third for a register bit's reads, since a DC sweep
    # with the intact latch beside the cut one takes about three times as long; each scan runs down only as far as
    # the one before it passed
    with Fixture(run, cell, hold=True) as holding:

        def hold_check(supply):
            margin = worst(margins(holding, supply))
            verdict = holds(margin.volts, supply)
            print(f"{supply:.3f} V: hold {'passes' if verdict else 'fails'}; worst {describe(margin, supply)}")
            return verdict

        hold_lowest, hold_bottom = lowest_supply(hold_check, candidates)
    with Fixture(run, cell, write=True, load=load) as writing:

        def write_check(supply):
            outcome = writing.write(supply, PHASE, slew, PHASE, PHASE_STEP, PHASE)
            print(f"{supply:.3f} V: write {'passes' if all(outcome) else 'fails'}; a {PHASE * 1e6:g} us pulse {written(outcome)}")
            return all(outcome)

        lowest, write_bottom = lowest_supply(write_check, [supply for supply in candidates if supply >= hold_lowest])
    read_bottom, counts = True, f"two processes, {holding.sweeps} DC sweeps and {writing.transients} transients"
    if cell.ports:
        with Array(run, cell) as array:

            def read_check(supply):
                verdict = reads_within(reads(array, supply, slew, fine=None))
                print(f"{supply:.3f} V: read {'passes' if verdict else 'fails'}")
                return verdict

            lowest, read_bottom = lowest_supply(read_check, [supply for supply in candidates if supply >= lowest])
        counts = f"three processes in turn, {holding.sweeps} DC sweeps, {writing.transients} write transients and {array.transients} read transients"
    print(f"ngspice: {counts}")
    if hold_bottom and write_bottom and read_bottom:
        print(f"the bottom of the range passes, so the minimum supply is {LOWEST * 1000:g} mV or lower")
    return {"vmin_mv": lowest * 1000}


def transfer_text(curve, supply):
    figures = ", ".join(f"{name} {1000 * value:.1f}" for name, value in
                        (("VIL", curve.vil), ("VIH", curve.vih), ("VOL", curve.vol), ("VOH", curve.voh), ("NML", curve.nml), ("NMH", curve.nmh)))
    return f"{curve.label}: {figures} mV; {'follows' if curve.sense else 'inverts'}, least margin {100 * curve.volts / supply:.2f} % of {supply:g} V"


def worst_text(curve, supply):
    side = "NML" if curve.nml <= curve.nmh else "NMH"
    return f"worst: {side} of {curve.label}, {1000 * curve.volts:.1f} mV, {100 * curve.volts / supply:.2f} % of {supply:g} V"


def noise(run, gate, _):
    with logic.GateFixture(run, gate) as fixture:
        curves = fixture.noise(run.supply)
        for curve in curves:
            print(transfer_text(curve, run.supply))
        print(f"ngspice: one process, {fixture.sweeps} DC sweeps, for each input and state one of {logic.COARSE} steps across the supply "
              f"and one of {1000 * run.supply / logic.POINTS:g} mV steps over its steep stretch")
    least = worst_curve(curves)
    print(worst_text(least, run.supply))
    return {"nm_pct": 100 * least.volts / run.supply}


def gate_vmin(run, gate, liberty):
    slew, _ = centre(liberty, gate.name)
    print(f"input edges of {slew * 1e9:g} ns, the centre slew of {gate.name}'s delay template in {liberty}")
    order = logic.walk(len(gate.inputs))
    print(f"the walk moves one input a phase of {PHASE * 1e6:g} us, {len(order) - 1} phases in all, every rise and fall of every input "
          f"in every state of the others; each output is judged at the end of every phase at its last bit")
    with logic.GateFixture(run, gate, liberty) as fixture:
        for output, (pin, farads, ohms, per_um) in fixture.loads.items():
            print(f"{output} drives {logic.BITS} x {farads * 1e15:.4g} fF ({pin} of {logic.READER}) on {logic.LENGTH_UM:g} um of met1 "
                  f"{logic.WIDTH_UM:g} um wide: {per_um * logic.LENGTH_UM * 1e15:.4g} fF and {ohms * logic.LENGTH_UM:.4g} ohm in {logic.TAPS - 1} pi sections")

        def check(supply):
            try:
                least = worst_curve(fixture.noise(supply))
                quiet = logic.meets(least.volts, supply)
                noise_text = f"noise margin {'passes' if quiet else 'fails'}; {worst_text(least, supply)}"
            except NoGain as error:
                quiet, noise_text = False, f"noise margin fails; {error}"
            missed, ends, _ = fixture.transient(supply, slew, order)
            if missed:
                phase, output, volts, level = missed[0]
                walk_text = (f"walk fails on {len(missed)} outputs and phases, first {output} at {volts:.4f} V, not within {100 * RAIL:g} % of "
                             f"{'the supply' if level else 'ground'}, at the end of phase {phase + 1} of {len(ends)}, where "
                             f"{logic.describe_edge(gate, order[phase], order[phase + 1])}")
            else:
                walk_text = f"walk passes, every output within {100 * RAIL:g} % of its rail at the end of all {len(ends)} phases"
            print(f"{supply:.3f} V: {noise_text}; {walk_text}")
            return quiet and not missed

        lowest, bottom = lowest_supply(check, supplies(run.supply))
        print(f"ngspice: one process, {fixture.sweeps} DC sweeps and {fixture.transients} transients; below the top supply each input "
              f"was swept around the unity-gain points of the supply above, and {fixture.reswept} times across the supply again")
    if bottom:
        print(f"the bottom of the range passes, so the minimum supply is {LOWEST * 1000:g} mV or lower")
    return {"vmin_mv": lowest * 1000}


STORAGE_BENCHES = {"hold": hold, "write": write, "vmin": vmin, "bitline": bitline}
GATE_BENCHES = {"noise": noise, "vmin": gate_vmin}


def bench(name, cell):
    """(the bench, the cell's description) of a storage cell or a gate."""
    benches, described = (GATE_BENCHES, GATES[cell]) if cell in GATES else (STORAGE_BENCHES, cell_named(cell))
    if name not in benches:
        raise BenchError(f"{cell} has the benches {', '.join(sorted(benches))}, not {name}")
    return benches[name], described


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m erbank.benches",
                                     description="margin and bitline benches of the storage cells and noise and minimum-supply benches of the gates, run by signoff")
    parser.add_argument("bench", choices=sorted({*STORAGE_BENCHES, *GATE_BENCHES}))
    parser.add_argument("cell")
    parser.add_argument("--liberty", default="lib/erbank__{corner}.lib", help="the Liberty of the corner, for the input slew and the loads")
    options = parser.parse_args(arguments)
    started = time.monotonic()
    try:
        run = Run.from_environment()
        function, cell = bench(options.bench, options.cell)
        figures = function(run, cell, options.liberty.replace("{corner}", run.corner))
    except (BenchError, CharacterisationError) as error:
        print(f"{options.bench} {options.cell}: {error}", file=sys.stderr)
        return 1
    print(f"{time.monotonic() - started:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
