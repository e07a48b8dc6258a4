import argparse
import sys
import time

from ..characterise.measure import CharacterisationError
from . import BenchError
from .cells import cell_named
from .circuit import Fixture, Run
from .hold import describe, margins, worst
from .liberty import centre
from .vmin import LOWEST, PHASE, PHASE_STEP, holds, lowest_supply, supplies
from .write import pulse


def written(outcome):
    one, zero = outcome
    return f"{'writes' if one else 'fails'} 1, " + (f"{'writes' if zero else 'fails'} 0 over it" if one else "so the 0 is not judged")


def hold(run, cell, _):
    with Fixture(run, cell, hold=True) as fixture:
        found = margins(fixture, run.supply)
        for margin in found:
            print(describe(margin, run.supply))
        print(f"ngspice: one process, {fixture.sweeps} DC sweeps")
    return {"snm_pct": 100 * worst(found).volts / run.supply}


def write(run, cell, liberty):
    slew, load = centre(liberty, cell.name)
    print(f"input slew {slew * 1e9:g} ns and load {load * 1e15:g} fF, the centre of the delay template of {liberty}")
    with Fixture(run, cell, write=True, load=load) as fixture:
        (width, resolution), tried = pulse(fixture, run.supply, slew)
        for tried_width, outcome in tried:
            print(f"pulse {tried_width * 1e9:.2f} ns: {written(outcome)}")
        print(f"ngspice: one process, {fixture.transients} transients; the bracket ends {resolution * 1e9:.2f} ns apart")
    return {"pulse_ns": width * 1e9}


def vmin(run, cell, liberty):
    slew, load = centre(liberty, cell.name)
    print(f"input slew {slew * 1e9:g} ns and load {load * 1e15:g} fF, the centre of the delay template of {liberty}")
    candidates = supplies(run.supply)

    # a session for the hold sweeps and another for the writes, since a DC sweep with the intact latch beside the
    # cut one takes about three times as long; the writes run down only as far as the hold passed
    with Fixture(run, cell, hold=True) as holding:

        def hold_check(supply):
            margin = worst(margins(holding, supply))
            verdict = holds(margin.volts, supply)
            print(f"{supply:.3f} V: hold {'passes' if verdict else 'fails'}; worst {describe(margin, supply)}")
            return verdict

        hold_lowest, hold_bottom = lowest_supply(hold_check, candidates)
    with Fixture(run, cell, write=True, load=load) as writing:

        def write_check(supply):
            outcome = writing.write(supply, PHASE, slew, PHASE, PHASE_STEP)
            print(f"{supply:.3f} V: write {'passes' if all(outcome) else 'fails'}; a {PHASE * 1e6:g} us pulse {written(outcome)}")
            return all(outcome)

        lowest, write_bottom = lowest_supply(write_check, [supply for supply in candidates if supply >= hold_lowest])
    print(f"ngspice: two processes, {holding.sweeps} DC sweeps and {writing.transients} transients")
    if hold_bottom and write_bottom:
        print(f"the bottom of the range passes, so the minimum supply is {LOWEST * 1000:g} mV or lower")
    return {"vmin_mv": lowest * 1000}


BENCHES = {"hold": hold, "write": write, "vmin": vmin}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m erbank.benches", description="margin benches of the storage cells, run by signoff")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("cell")
    parser.add_argument("--liberty", default="lib/erbank__{corner}.lib", help="the Liberty of the corner, for the input slew")
    options = parser.parse_args(arguments)
    started = time.monotonic()
    try:
        run = Run.from_environment()
        figures = BENCHES[options.bench](run, cell_named(options.cell), options.liberty.replace("{corner}", run.corner))
    except (BenchError, CharacterisationError) as error:
        print(f"{options.bench} {options.cell}: {error}", file=sys.stderr)
        return 1
    print(f"{time.monotonic() - started:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
