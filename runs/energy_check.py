import argparse
import itertools
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CELL = "erbank__lat1_1"
PORTS = ["D", "GATE", "Q", "VGND", "VNB", "VPB", "VPWR"]
SUPPLY = 0.5
OPTIONS = "klu gmin=1e-18 method=gear"
TOLERANCE = 10.0
SETTLE_TOLERANCE = 1.0
# two edges whose figures differ by more than this are told apart, so a swap of the two is a failure
DISTINCT = 5.0
# after D falls with GATE low, the node between the input stage's two n devices
# takes about 2 ms to leak back down, and the supply power with it
HOLD = 3000.0
FIRST_STEP = 1e-9
STEP_GROWTH = 0.01
NGSPICE_JOBS = 2
COLUMNS = ["time", "i(vvpwr)", "i(vvpb)", "v(q)"]


class CheckError(Exception):
    pass


# liberty reader

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    children: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [child for child in self.children if child.kind == kind and name in (None, child.name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f'{kind} ("{name}")' if name else kind
            raise CheckError(f"expected one {label} in {self.kind} ({self.name}), found {len(found)}")
        return found[0]

    def attribute(self, key):
        if key not in self.attributes:
            raise CheckError(f"no {key} in {self.kind} ({self.name})")
        return self.attributes[key]


STATEMENT = re.compile(
    r"\s*(?:"
    r"(?P<open>(?P<kind>\w+)\s*\((?P<arguments>[^)]*)\)\s*\{)"
    r"|(?P<close>\})"
    r"|(?P<key>\w+)\s*:\s*(?P<value>[^;]*?)\s*;"
    r"|(?P<complex_key>\w+)\s*\((?P<complex_value>[^)]*)\)\s*;"
    r")"
)


def unquote(text):
    return text.strip().strip('"').strip()


def parse_liberty(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    root = Group("file", "")
    stack = [root]
    position = 0
    while text[position:].strip():
        match = STATEMENT.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise CheckError(f"cannot read the Liberty near line {line}: {text[position:position + 60].strip()!r}")
        if match["open"]:
            group = Group(match["kind"], unquote(match["arguments"]))
            stack[-1].children.append(group)
            stack.append(group)
        elif match["close"]:
            if len(stack) == 1:
                raise CheckError("unbalanced braces in the Liberty")
            stack.pop()
        elif match["key"]:
            stack[-1].attributes[match["key"]] = unquote(match["value"])
        else:
            stack[-1].complex.setdefault(match["complex_key"], []).append(match["complex_value"])
        position = match.end()
    if len(stack) != 1:
        raise CheckError("unclosed group at the end of the Liberty")
    return root


def numbers(text):
    items = re.split(r"[\s,\"]+", text.strip())
    try:
        return [float(item) for item in items if item]
    except ValueError as error:
        raise CheckError(f"not a list of numbers: {text!r}") from error


def evaluate(expression, state):
    tokens = re.findall(r"\w+|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position == len(tokens):
            raise CheckError(f"when {expression!r} ends early")
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() | value
        return value

    def both():
        value = single()
        while peek() == "&":
            take()
            value = single() & value
        return value

    def single():
        token = take()
        if token == "!":
            return not single()
        if token == "(":
            value = either()
            if take() != ")":
                raise CheckError(f"unbalanced when {expression!r}")
            return value
        if token in state:
            return bool(state[token])
        raise CheckError(f"cannot evaluate {token!r} in when {expression!r}")

    value = either()
    if peek() is not None:
        raise CheckError(f"cannot evaluate when {expression!r}")
    return value


def applies(group, state):
    when = group.attributes.get("when")
    return when is None or evaluate(when, state)


class Liberty:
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
        latch_group = self.cell.one("latch")
        if latch_group.attribute("data_in") != "D" or latch_group.attribute("enable") != "GATE":
            raise CheckError("the latch group is not data_in D, enable GATE")
        state_name = unquote(latch_group.name.split(",")[0])
        if self.cell.one("pin", "Q").attribute("function") != state_name:
            raise CheckError(f"Q is not the latch state {state_name}")
        self.outputs = [pin.name for pin in self.cell.find("pin") if pin.attributes.get("direction") == "output"]
        self.slew = None
        self.load = None

    def centre(self, table):
        template = self.templates.get(table.name)
        if template is None:
            raise CheckError(f"no power_lut_template ({table.name})")
        if template.attributes.get("variable_1") != "input_transition_time":
            raise CheckError(f"{table.name}: variable_1 is not input_transition_time")
        axes = [numbers(template.complex.get("index_1", [""])[0])]
        if "variable_2" in template.attributes:
            if template.attributes["variable_2"] != "total_output_net_capacitance":
                raise CheckError(f"{table.name}: variable_2 is not total_output_net_capacitance")
            axes.append(numbers(template.complex.get("index_2", [""])[0]))
        if "values" not in table.complex:
            raise CheckError(f"no values in {table.kind} ({table.name})")
        values = np.array(numbers(table.complex["values"][0]))
        shape = tuple(len(axis) for axis in axes)
        if values.size != np.prod(shape) or min(shape) < 3:
            raise CheckError(f"{table.kind} ({table.name}) has {values.size} values for axes {shape}")
        self.agree("slew", axes[0][2])
        if len(axes) == 2:
            self.agree("load", axes[1][2])
        return float(values.reshape(shape)[(2,) * len(shape)])

    def agree(self, name, value):
        held = getattr(self, name)
        if held is not None and held != value:
            raise CheckError(f"templates disagree on the centre {name}: {held} and {value}")
        setattr(self, name, value)

    def edge_terms(self, pin, direction, before, after):
        terms = []
        own = [group for group in self.cell.one("pin", pin).find("internal_power") if "related_pin" not in group.attributes]
        if not own:
            raise CheckError(f"pin {pin} has no internal_power of its own")
        for group in own:
            if applies(group, before):
                terms.append((f"{pin} {direction}", self.table(group, direction, f"pin {pin}")))
        for output in [name for name in self.outputs if after[name] != before[name]]:
            moved = "rise" if after[output] else "fall"
            arcs = [
                group for group in self.cell.one("pin", output).find("internal_power")
                if group.attributes.get("related_pin") == pin and applies(group, before)
            ]
            if not arcs:
                raise CheckError(f"no internal_power of {output} related to {pin}")
            for arc in arcs:
                terms.append((f"{pin} to {output} {moved}", self.table(arc, moved, f"{pin} to {output}")))
        return terms

    def table(self, group, direction, where):
        found = group.find(f"{direction}_power")
        if len(found) != 1:
            raise CheckError(f"{where}: expected one {direction}_power, found {len(found)}")
        return self.centre(found[0])


# events

@dataclass
class Event:
    label: str
    name: str
    pin: str
    data: int
    stored: int


EVENTS = [
    Event("1", "GATE cycle, Q rises", "GATE", 1, 0),
    Event("2", "GATE cycle, Q falls", "GATE", 0, 1),
    Event("3", "GATE cycle, Q holds 1", "GATE", 1, 1),
    Event("4", "GATE cycle, Q holds 0", "GATE", 0, 0),
    Event("5a", "D cycle, Q held at 0", "D", 0, 0),
    Event("5b", "D cycle, Q held at 1", "D", 0, 1),
]


def latch(state):
    if state["GATE"]:
        return {**state, "Q": state["D"]}
    return dict(state)


def changes(event):
    setup = [("GATE", 0)]
    if event.data != event.stored:
        setup.append(("D", event.data))
    return setup, [(event.pin, 1), (event.pin, 0)]


def liberty_edges(liberty, event):
    state = {"D": event.data, "GATE": 0, "Q": event.stored}
    edges = []
    for pin, level in changes(event)[1]:
        after = latch({**state, pin: level})
        direction = "rise" if level else "fall"
        edges.append((f"{pin} {direction}", liberty.edge_terms(pin, direction, state, after)))
        state = after
    return edges


# simulation

def ports(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {netlist}: {error}") from error
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, flags=re.M | re.I)
    if not match:
        raise CheckError(f"no .subckt {CELL} in {netlist}")
    found = match[1].split()
    if sorted(found) != PORTS:
        raise CheckError(f"unexpected ports of {CELL}: {found}")
    return found


def schedule(event, hold, ramp):
    setup, pulse = changes(event)
    state = {"D": event.stored, "GATE": 1, "Q": event.stored}
    waves = {pin: [(0.0, state[pin])] for pin in ("D", "GATE")}
    segments = []
    start = 10e-9
    for number, (pin, level) in enumerate(setup + pulse):
        waves[pin] += [(start, state[pin]), (start + ramp, level)]
        before = state
        state = latch({**state, pin: level})
        end = start + ramp + hold
        segments.append({
            "start": start, "end": end, "before": before, "after": state,
            "event": number >= len(setup),
        })
        start = end
    return waves, segments


def deck(event, hold, slew, load, netlist, order, models):
    waves, segments = schedule(event, hold, slew / 0.6)
    stop = segments[-1]["end"]
    lines = [
        f"* {CELL} supply energy, {event.name}, hold {hold:.3e} s",
        f'.lib "{models}" tt',
        f'.include "{netlist}"',
        ".temp 25",
        f".option {OPTIONS}",
        f"vvpwr vpwr 0 {SUPPLY}",
        f"vvpb vpb 0 {SUPPLY}",
        "vvgnd vgnd 0 0",
        "vvnb vnb 0 0",
    ]
    for pin, points in waves.items():
        corners = " ".join(f"{moment:.9e} {level * SUPPLY}" for moment, level in points)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({corners})")
    lines += [
        f"xcell {' '.join(port.lower() for port in order)} {CELL}",
        f"cload q 0 {load:.6e}",
    ]
    lines += transient(segments, stop, COLUMNS[1:])
    return "\n".join(lines) + "\n", segments, stop


def transient(segments, stop, vectors):
    """The deck's closing lines: the time step set by breakpoints and the run that writes the vectors."""
    # the default charge tolerance is far above the charge this cell moves, so the
    # step is set by breakpoints on a loose node: 1 ns at each edge, growing to 1 %
    # of the time since the edge, which agreed with a fixed 1 ns step to 0.1 % on the D cycles
    marks = []
    for segment in segments:
        offset = 0.0
        while segment["start"] + offset < segment["end"]:
            marks.append(segment["start"] + offset)
            offset += max(FIRST_STEP, STEP_GROWTH * offset)
    marks.append(stop)
    lines = ["vmarks marks 0 pwl("]
    lines += [f"+ {moment:.12e} {number % 2}" for number, moment in enumerate(marks)]
    lines += [
        "+ )",
        "rmarks marks 0 1e6",
        f".tran {FIRST_STEP:.3e} {stop:.9e} 0 {stop:.9e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata trace.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return lines


def run_ngspice(text, folder, columns=None):
    columns = COLUMNS if columns is None else columns
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=7200)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    trace = folder / "trace.txt"
    if result.returncode != 0 or not trace.exists():
        tail = "\n".join(log.strip().splitlines()[-10:])
        raise CheckError(f"ngspice failed in {folder.name} (exit {result.returncode}):\n{tail}")
    with trace.open() as handle:
        header = handle.readline().split()
    if header != columns:
        raise CheckError(f"unexpected columns in {folder.name}: {header}")
    data = np.loadtxt(trace, skiprows=1, ndmin=2)
    if data.shape[1] != len(columns) or len(data) < 10 or not np.all(np.isfinite(data)):
        raise CheckError(f"unreadable trace in {folder.name}")
    return data


def measure(data, segments, stop, load, output="Q"):
    """The event segments, each with its leakage and energy: the supply energy over the segment less the leakage of
    the state it leads to (the mean power over the last 2 % of it), and less C.V^2 where the output rises."""
    moments = data[:, 0]
    if moments[-1] < stop * (1 - 1e-9):
        raise CheckError(f"simulation stopped at {moments[-1]:.3e} s of {stop:.3e} s")
    power = -SUPPLY * (data[:, 1] + data[:, 2])
    energy_so_far = np.concatenate([[0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(moments))])

    def integral(start, end):
        return np.interp(end, moments, energy_so_far) - np.interp(start, moments, energy_so_far)

    pieces = []
    for segment in segments:
        start, end = segment["start"], segment["end"]
        # leakage over the last 2 % of the hold
        span = 0.02 * (end - start)
        leakage = integral(end - span, end) / span
        level = np.interp(end, moments, data[:, 3]) / SUPPLY
        if abs(level - segment["after"][output]) > 0.1:
            raise CheckError(f"{output} is {level * SUPPLY:.3f} V at {end:.3e} s, expected {segment['after'][output]}")
        energy = integral(start, end) - leakage * (end - start)
        if segment["after"][output] > segment["before"][output]:
            energy -= load * SUPPLY**2
        pieces.append({**segment, "leakage": leakage, "energy": energy})
    return [piece for piece in pieces if piece["event"]]


def simulate(event, hold, liberty, netlist, order, models, folder):
    text, segments, stop = deck(event, hold, liberty.slew * 1e-9, liberty.load * 1e-15, netlist, order, models)
    return measure(run_ngspice(text, folder), segments, stop, liberty.load * 1e-15)


# report

def percent(value, reference):
    return 100 * (value - reference) / abs(reference)


def judge(cycles, edges):
    """Failures of the comparison. cycles holds (label, simulated, stated, doubled hold) of each event, and edges
    (name, simulated, stated) of each edge, in fJ. A cycle fails past TOLERANCE, or where the doubled hold moves it
    past SETTLE_TOLERANCE; two edges whose stated figures differ by more than DISTINCT fail where the simulation
    fits them better swapped."""
    failed = []
    for label, simulated, stated, doubled in cycles:
        difference, settle = percent(stated, simulated), percent(doubled, simulated)
        if not abs(difference) <= TOLERANCE:
            failed.append(f"event {label} differs by {difference:.1f} %")
        if not abs(settle) <= SETTLE_TOLERANCE:
            failed.append(f"event {label} moves {settle:.2f} % when the hold is doubled")
    for (name, simulated, stated), (other, other_simulated, other_stated) in itertools.combinations(edges, 2):
        if abs(stated - other_stated) <= DISTINCT / 100 * max(abs(stated), abs(other_stated)):
            continue
        kept = abs(simulated - stated) + abs(other_simulated - other_stated)
        swapped = abs(simulated - other_stated) + abs(other_simulated - stated)
        if not kept < swapped:
            failed.append(f"{name} and {other} fit the Liberty better swapped")
    return failed


def main():
    parser = argparse.ArgumentParser(description=f"supply energy of {CELL} against its Liberty")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--hold", type=float, default=HOLD, help="hold after every edge, in us")
    arguments = parser.parse_args()
    began = time.time()

    liberty = Liberty(arguments.liberty)
    edges = [liberty_edges(liberty, event) for event in EVENTS]
    netlist = Path(arguments.netlist).resolve()
    order = ports(netlist)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CheckError("PDK_ROOT is not set")
    models = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        raise CheckError(f"no models at {models}")

    hold = arguments.hold * 1e-6
    runs = [(event, factor) for event in EVENTS for factor in (1, 2)]
    with tempfile.TemporaryDirectory(prefix="energy_check") as scratch:
        with ThreadPoolExecutor(NGSPICE_JOBS) as pool:
            futures = [
                pool.submit(simulate, event, factor * hold, liberty, netlist, order, models,
                            Path(scratch) / f"event{event.label}_hold{factor}")
                for event, factor in runs
            ]
            try:
                results = [future.result() for future in futures]
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise

    print(f"{CELL}, slew {liberty.slew:g} ns, load {liberty.load:g} fF, hold {arguments.hold:g} us after every edge")
    print()
    print(f"{'event':<26}{'simulated (fJ)':>16}{'Liberty (fJ)':>14}{'difference (%)':>16}{'doubled hold (%)':>18}")
    cycles, by_edge = [], []
    for number, event in enumerate(EVENTS):
        chosen = sum(piece["energy"] for piece in results[2 * number]) * 1e15
        doubled = sum(piece["energy"] for piece in results[2 * number + 1]) * 1e15
        stated = sum(value for _, terms in edges[number] for _, value in terms)
        cycles.append((event.label, chosen, stated, doubled))
        print(f"{event.label + '. ' + event.name:<26}{chosen:>16.4f}{stated:>14.4f}{percent(stated, chosen):>16.1f}"
              f"{percent(doubled, chosen):>18.2f}")

    print()
    print(f"{'event':<26}{'edge':<11}{'simulated (fJ)':>16}{'Liberty (fJ)':>14}{'difference (%)':>16}  Liberty terms")
    for number, event in enumerate(EVENTS):
        for piece, (edge, terms) in zip(results[2 * number], edges[number]):
            simulated = piece["energy"] * 1e15
            stated = sum(value for _, value in terms)
            by_edge.append((f"event {event.label} {edge}", simulated, stated))
            listed = " + ".join(f"{name} {value:.4f}" for name, value in terms)
            print(f"{event.label + '. ' + event.name:<26}{edge:<11}{simulated:>16.4f}{stated:>14.4f}"
                  f"{percent(stated, simulated):>16.1f}  {listed}")
    failed = judge(cycles, by_edge)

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
        print(f"energy_check: {error}", file=sys.stderr)
        sys.exit(2)
