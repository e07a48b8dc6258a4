"""Supply energy of each key edge of erbank__cambit_1, with MATCH standing and with MATCH moving, against the sum that
a power tool takes from the Liberty. It reads the Liberty with runs/energy_check.py's reader and simulates with its
own plain ngspice decks, not with the characteriser's code."""
import argparse
import importlib.util
import itertools
import os
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path


spec = importlib.util.spec_from_file_location("energy_check", Path(__file__).with_name("energy_check.py"))
energy_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy_check)
CheckError, applies, numbers, parse_liberty = energy_check.CheckError, energy_check.applies, energy_check.numbers, energy_check.parse_liberty

CELL = "erbank__cambit_1"
PORTS = ["D", "KEY", "KEY_N", "MATCH", "VGND", "VNB", "VPB", "VPWR", "WWL", "WWL_N"]
KEYS = ("KEY", "KEY_N")
CORNERS = {"tt_025C_0v50": "tt", "ss_025C_0v50": "ss"}
SUPPLY = 0.5
OPTIONS = "klu gmin=1e-18 method=gear"
# an edge fails past this share of its simulated energy plus the floor, or where the doubled hold moves it past the
# settle share plus the floor
TOLERANCE = 0.10
SETTLE = 0.01
FLOOR = 0.002
# two edges whose Liberty figures differ by more than this share are told apart, so a swap of the two is a failure
DISTINCT = 0.05
# the hold after every edge, in us: at ss, after KEY_N falls on a stored 0, the supply power stays about 2 % below the
# masked state's leakage for about 6 ms and only then climbs to it, by about 16 ms; holds of 3 and 6 ms agree there
# with each other but not with 24, 40 or 80 ms
COLUMNS = ["time", "i(vvpwr)", "i(vvpb)", "v(match)"]
HOLD = {"tt_025C_0v50": 3000.0, "ss_025C_0v50": 40000.0}
NGSPICE_JOBS = 2


def match(state):
    """MATCH of the stored bit D and the keys: !(IQ&KEY_N | IQ_N&KEY)."""
    stored = state["D"]
    return int(not (stored and state["KEY_N"] or (not stored) and state["KEY"]))


@dataclass(frozen=True)
class Event:
    key: str
    stored: int

    @property
    def moving(self):
        """Whether the key's edges move MATCH, the other key low: KEY meets x = !D and KEY_N meets y = D."""
        return self.stored == (0 if self.key == "KEY" else 1)

    @property
    def name(self):
        return f"{self.key} cycle, stored {self.stored}, MATCH {'moves' if self.moving else 'stands'}"


EVENTS = [Event(key, stored) for key in KEYS for stored in (0, 1)]


class Liberty(energy_check.Liberty):
    """The reader of runs/energy_check.py, held to cambit_1: its centre and table methods read the centre of each table."""

    def __init__(self, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise CheckError(f"cannot read {path}: {error}") from error
        self.library = parse_liberty(text).one("library")
        for key, expected in (("time_unit", "1ns"), ("leakage_power_unit", "1pW")):
            if self.library.attribute(key) != expected:
                raise CheckError(f"{key} is {self.library.attributes[key]}, expected {expected}")
        load_unit = self.library.complex.get("capacitive_load_unit", [""])[0].replace(" ", "").lower()
        if load_unit not in ("1,ff", "1.0,ff"):
            raise CheckError(f"capacitive_load_unit is ({load_unit}), expected (1, ff)")
        self.templates = {group.name: group for group in self.library.find("power_lut_template")}
        self.cell = self.library.one("cell", CELL)
        if self.cell.one("pin", "MATCH").attribute("function") != "!(IQ&KEY_N|IQ_N&KEY)":
            raise CheckError("MATCH is not !(IQ&KEY_N|IQ_N&KEY)")
        self.slew = self.load = None

    def edge_terms(self, pin, level, before):
        """[(name, fJ)] that a power tool adds for the pin moving to the level from the state before: the pin's own
        internal_power where its when holds before the edge, and the pin's arc to MATCH where the edge moves it."""
        after = {**before, pin: level}
        after["MATCH"] = match(after)
        direction = "rise" if level else "fall"
        terms = []
        own = [group for group in self.cell.one("pin", pin).find("internal_power") if "related_pin" not in group.attributes]
        if not own:
            raise CheckError(f"pin {pin} has no internal_power of its own")
        terms += [(f"{pin} {direction}", self.table(group, direction, f"pin {pin}")) for group in own if applies(group, before)]
        if after["MATCH"] != before["MATCH"]:
            moved = "rise" if after["MATCH"] else "fall"
            arcs = [group for group in self.cell.one("pin", "MATCH").find("internal_power")
                    if group.attributes.get("related_pin") == pin and applies(group, before)]
            if not arcs:
                raise CheckError(f"no internal_power of MATCH related to {pin}")
            terms += [(f"{pin} to MATCH {moved}", self.table(arc, moved, f"{pin} to MATCH")) for arc in arcs]
        return terms, after


def start_state(event):
    state = {"D": event.stored, "WWL": 0, "WWL_N": 1, "KEY": 0, "KEY_N": 0}
    return {**state, "MATCH": match(state)}


def liberty_edges(liberty, event):
    """[(edge name, [(term, fJ)])] of the event's key rise and fall."""
    state, edges = start_state(event), []
    for level in (1, 0):
        terms, state = liberty.edge_terms(event.key, level, state)
        edges.append((f"{event.key} {'rise' if level else 'fall'}", terms))
    return edges


# simulation

def ports(netlist):
    try:
        text = Path(netlist).read_text().replace("\n+", " ")
    except OSError as error:
        raise CheckError(f"cannot read {netlist}: {error}") from error
    found = [line.split()[2:] for line in text.splitlines() if line.lower().startswith(".subckt") and line.split()[1:2] == [CELL]]
    if len(found) != 1 or sorted(found[0]) != PORTS:
        raise CheckError(f"no .subckt {CELL} with the ports {', '.join(PORTS)} in {netlist}")
    return found[0]


def schedule(event, hold, ramp):
    """Inputs and the segments that follow each edge: WWL falls (and WWL_N rises) on the stored bit with both keys
    low, and then the key rises and falls, every edge followed by the hold."""
    levels = {"D": event.stored, "WWL": 1, "WWL_N": 0, "KEY": 0, "KEY_N": 0}
    waves = {pin: [(0.0, level)] for pin, level in levels.items()}
    segments, start = [], 10e-9
    for pins, level in ((("WWL", "WWL_N"), None), ((event.key,), 1), ((event.key,), 0)):
        before = {**levels, "MATCH": match(levels)}
        for pin in pins:
            new = 1 - levels[pin] if level is None else level
            waves[pin] += [(start, levels[pin]), (start + ramp, new)]
            levels[pin] = new
        end = start + ramp + hold
        segments.append({"start": start, "end": end, "before": before, "after": {**levels, "MATCH": match(levels)}, "event": level is not None})
        start = end
    return waves, segments


def deck(event, hold, slew, load, netlist, order, models, process):
    waves, segments = schedule(event, hold, slew / 0.6)
    stop = segments[-1]["end"]
    lines = [f"* {CELL} supply energy, {event.name}, hold {hold:.3e} s", f'.lib "{models}" {process}', f'.include "{netlist}"',
             ".temp 25", f".option {OPTIONS}", f"vvpwr vpwr 0 {SUPPLY}", f"vvpb vpb 0 {SUPPLY}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    for pin, points in waves.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(f'{moment:.9e} {level * SUPPLY}' for moment, level in points)})")
    lines += [f"xcell {' '.join(port.lower() for port in order)} {CELL}", f"cload match 0 {load:.6e}"]
    lines += energy_check.transient(segments, stop, COLUMNS[1:])
    return "\n".join(lines) + "\n", segments, stop


def simulate(event, hold, liberty, netlist, order, models, process, folder):
    text, segments, stop = deck(event, hold, liberty.slew * 1e-9, liberty.load * 1e-15, netlist, order, models, process)
    pieces = energy_check.measure(energy_check.run_ngspice(text, folder, COLUMNS), segments, stop, liberty.load * 1e-15, "MATCH")
    return [piece["energy"] * 1e15 for piece in pieces]


# judgement

def judge(edges):
    """Failures of the comparison. edges holds (event, edge, simulated, stated, doubled hold) of each key edge, in fJ.
    An edge fails where the Liberty is off by more than TOLERANCE of the simulation plus FLOOR, or where the doubled
    hold moves it by more than SETTLE plus FLOOR; the two edges of one event, where their stated figures differ by
    more than DISTINCT, fail where the simulation fits them better swapped."""
    failed = []
    for event, edge, simulated, stated, doubled in edges:
        if not abs(stated - simulated) <= TOLERANCE * abs(simulated) + FLOOR:
            failed.append(f"{event}, {edge}: Liberty {stated:.4f} fJ against {simulated:.4f} fJ")
        if not abs(doubled - simulated) <= SETTLE * abs(simulated) + FLOOR:
            failed.append(f"{event}, {edge}: the doubled hold moves it from {simulated:.4f} to {doubled:.4f} fJ")
    for (event, edge, simulated, stated, _), (other_event, other, other_simulated, other_stated, _) in itertools.combinations(edges, 2):
        if event != other_event or abs(stated - other_stated) <= DISTINCT * max(abs(stated), abs(other_stated)):
            continue
        if not abs(simulated - stated) + abs(other_simulated - other_stated) < abs(simulated - other_stated) + abs(other_simulated - stated):
            failed.append(f"{event}: {edge} and {other} fit the Liberty better swapped")
    return failed


def main():
    parser = argparse.ArgumentParser(description=f"supply energy of the key edges of {CELL} against its Liberty")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--hold", type=float, help="hold after every edge, in us; by default 3000 at tt and 40000 at ss")
    arguments = parser.parse_args()
    began = time.time()

    liberty = Liberty(arguments.liberty)
    stated = [liberty_edges(liberty, event) for event in EVENTS]
    netlist = Path(arguments.netlist).resolve()
    order = ports(netlist)
    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        raise CheckError(f"no models at {models}")
    arguments.hold = HOLD[arguments.corner] if arguments.hold is None else arguments.hold
    hold = arguments.hold * 1e-6
    runs = [(event, factor) for event in EVENTS for factor in (1, 2)]
    with tempfile.TemporaryDirectory(prefix="key_energy_check") as scratch, ThreadPoolExecutor(NGSPICE_JOBS) as pool:
        futures = [pool.submit(simulate, event, factor * hold, liberty, netlist, order, models, CORNERS[arguments.corner],
                               Path(scratch) / f"{event.key}_{event.stored}_hold{factor}") for event, factor in runs]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    print(f"{CELL} at {arguments.corner}, slew {liberty.slew:g} ns, load {liberty.load:g} fF, hold {arguments.hold:g} us after every edge")
    print()
    print(f"| Event | Edge | Simulated (fJ) | Liberty (fJ) | Difference (fJ) | Doubled hold (fJ) | Liberty terms (fJ) |")
    print("|---|---|---|---|---|---|---|")
    edges = []
    for number, event in enumerate(EVENTS):
        for simulated, doubled, (edge, terms) in zip(results[2 * number], results[2 * number + 1], stated[number]):
            total = sum(value for _, value in terms)
            edges.append((event.name, edge, simulated, total, doubled))
            listed = " + ".join(f"{name} {value:.4f}" for name, value in terms)
            print(f"| {event.name} | {edge} | {simulated:.4f} | {total:.4f} | {total - simulated:+.4f} | {doubled:.4f} | {listed} |")
    failed = judge(edges)
    print()
    print(f"{len(runs)} ngspice runs in {time.time() - began:.0f} s")
    if failed:
        print("FAIL: " + "; ".join(failed))
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"key_energy_check: {error}", file=sys.stderr)
        sys.exit(2)
