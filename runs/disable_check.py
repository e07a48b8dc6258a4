import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from erbank.characterise.config import models
from erbank.characterise.liberty import read
from erbank.characterise.measure import CharacterisationError

CELL = "erbank__rfbit_1"
PORTS = {"D", "WWL", "WWL_N", "RWL", "RWL_N", "VGND", "VNB", "VPB", "VPWR", "RBL"}
OUTPUT = "RBL"
ENABLES = {"RWL": "negative_unate", "RWL_N": "positive_unate"}
CORNERS = ("tt", "ss")
SUPPLY = 0.5
TEMPERATURE = 25.0
OPTIONS = "klu gmin=1e-18 method=gear"
LOWER, UPPER = 0.2, 0.8
RELATIVE = 0.1
SLEW_SHARE = 1 / 50
# each hold, in straight ramps of the centre slew
SETTLE = 12
OPEN = 24
AFTER = 12
STEPS_PER_RAMP = 400
# the read current must be steady before the port closes, and gone by the end of the run
STEADY = 0.01
GONE = 0.02
MINUTES = 30
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
TROUBLE = re.compile(r"(?i)\berror\b|\bfatal\b|singular|timestep too small|aborted|not found|undefined|cannot|can't|unknown")
# stored level: the Liberty's edge, 0 to Z being cell_rise and 1 to Z cell_fall
EDGES = {0: "rise", 1: "fall"}


class CheckError(Exception):
    pass


# liberty

def _one(group, kind, name=None):
    found = [child for child in group.all(kind) if name is None or child.names == [name]]
    if len(found) != 1:
        label = f'{kind} ("{name}")' if name else kind
        raise CheckError(f"expected one {label} in {group.kind} ({', '.join(group.names)}), found {len(found)}")
    return found[0]


def _attribute(group, key):
    values = group.attributes.get(key)
    if not values or len(values) != 1:
        raise CheckError(f"{group.kind} ({', '.join(group.names)}) has no single {key}")
    return values[0]


def _numbers(text, where):
    try:
        values = [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise CheckError(f"{where} holds a word that is not a number: {text!r}") from None
    if not values or not all(np.isfinite(values)):
        raise CheckError(f"{where} is empty or not finite: {text!r}")
    return values


def _centre(library, table, where):
    """(value, slew) at the middle of a delay table, both in ns."""
    if len(table.names) != 1:
        raise CheckError(f"{where} names no single template")
    template = _one(library, "lu_table_template", table.names[0])
    axes = []
    for number, variable in ((1, "input_net_transition"), (2, "total_output_net_capacitance")):
        if _attribute(template, f"variable_{number}") != variable:
            raise CheckError(f"the template {table.names[0]} has variable_{number} other than {variable}")
        axes.append(_numbers(_attribute(template, f"index_{number}"), f"index_{number} of {table.names[0]}"))
    try:
        rows = table.values()
    except CharacterisationError as error:
        raise CheckError(f"{where}: {error}") from None
    shape = (len(axes[0]), len(axes[1]))
    if (len(rows), len(rows[0])) != shape:
        raise CheckError(f"{where} has {len(rows)} by {len(rows[0])} values for a template of {shape[0]} by {shape[1]}")
    if shape[0] % 2 == 0 or shape[1] % 2 == 0:
        raise CheckError(f"{where} has no middle entry in {shape[0]} by {shape[1]}")
    value = rows[shape[0] // 2][shape[1] // 2]
    if not np.isfinite(value):
        raise CheckError(f"{where} holds {value} at its middle")
    return value, axes[0][shape[0] // 2]


@dataclass
class Stated:
    slew: float
    figures: dict


def stated(text, corner):
    """The centre slew and {(enable, "delay" or "transition", edge): ns} of the disable arcs on RBL."""
    try:
        library = read(text)
    except CharacterisationError as error:
        raise CheckError(f"the Liberty can't be read: {error}") from None
    except IndexError:
        raise CheckError("the Liberty is empty or ends inside a statement") from None
    name = f"erbank__{corner}_025C_0v50"
    if library.kind != "library" or library.names != [name]:
        raise CheckError(f"the Liberty is {library.kind} ({', '.join(library.names)}), not library ({name})")
    if _attribute(library, "time_unit") != "1ns":
        raise CheckError(f"the Liberty's time_unit is {_attribute(library, 'time_unit')}, not 1ns")
    for key, wanted in (("nom_voltage", SUPPLY), ("nom_temperature", TEMPERATURE)):
        if _numbers(_attribute(library, key), key) != [wanted]:
            raise CheckError(f"the Liberty's {key} is {_attribute(library, key)}, not {wanted:g}")
    output = _one(_one(library, "cell", CELL), "pin", OUTPUT)

    figures, slews = {}, set()
    for enable, sense in ENABLES.items():
        timings = [group for group in output.all("timing") if group.attributes.get("related_pin") == [enable]
                   and group.attributes.get("timing_type") == ["three_state_disable"]]
        if len(timings) != 1:
            raise CheckError(f"pin {OUTPUT} of {CELL} has {len(timings)} three_state_disable groups from {enable}, not one")
        if timings[0].attributes.get("timing_sense") != [sense]:
            raise CheckError(f"the three_state_disable group from {enable} is not {sense}")
        for kind, form in (("delay", "cell_{}"), ("transition", "{}_transition")):
            for edge in EDGES.values():
                table = _one(timings[0], form.format(edge))
                value, slew = _centre(library, table, f"{form.format(edge)} of the disable group from {enable}")
                figures[enable, kind, edge] = value
                slews.add(slew)
    if len(slews) != 1:
        raise CheckError(f"the disable tables have different centre slews: {sorted(slews)}")
    return Stated(slews.pop(), figures)


# measurement

def last_above(time, magnitude, level):
    """The last time that the magnitude is above the level, interpolated where it falls through it."""
    above = np.flatnonzero(magnitude > level)
    if not len(above):
        raise CheckError(f"the current is never above {level:.3g} of its reference")
    at = above[-1]
    if at == len(magnitude) - 1:
        raise CheckError(f"the current is still above {level:.3g} of its reference at the end")
    share = (magnitude[at] - level) / (magnitude[at] - magnitude[at + 1])
    return time[at] + share * (time[at + 1] - time[at])


def release(time, current, middle, start, stop):
    """(delay, fall time) of the driver letting go: from the closing edge's middle to the last time that the
    magnitude of the current is above LOWER of its value at the edge's start, and from the last time above UPPER
    to then."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not (time[0] <= start < middle < stop <= time[-1]):
        raise CheckError(f"the window {start:g} to {stop:g} s around {middle:g} s does not fit the run")
    reference = abs(np.interp(start, time, current))
    if not reference > 0:
        raise CheckError(f"no current flows at the start of the closing edge, {start:g} s")
    inside = (time > start) & (time <= stop)
    moments = np.concatenate([[start], time[inside]])
    magnitude = np.abs(np.concatenate([[np.interp(start, time, current)], current[inside]])) / reference
    lower, upper = last_above(moments, magnitude, LOWER), last_above(moments, magnitude, UPPER)
    return lower - middle, lower - upper


# simulation

def ramp(slew):
    return slew / (UPPER - LOWER)


@dataclass
class Plan:
    waves: dict
    closing: float
    start: float
    stop: float
    opening: float


def plan(stored, slew, quick):
    """Input levels (0 or 1) as pwl corners. D starts at the other level with the write port open, moves to the stored
    level, the write port closes, and the read port opens and then closes at the centre slew."""
    centre, fast = ramp(slew), ramp(quick)
    levels = {"D": 1 - stored, "WWL": 1, "WWL_N": 0, "RWL": 0, "RWL_N": 1}
    waves = {pin: [(0.0, level)] for pin, level in levels.items()}

    def toggle(pins, middle, length):
        for pin in pins:
            waves[pin] += [(middle - length / 2, levels[pin]), (middle + length / 2, 1 - levels[pin])]
            levels[pin] = 1 - levels[pin]

    written = SETTLE * centre
    closed = written + SETTLE * centre
    opening = closed + SETTLE * centre
    closing = opening + OPEN * centre
    stop = closing + AFTER * centre
    toggle(["D"], written, fast)
    toggle(["WWL", "WWL_N"], closed, fast)
    toggle(["RWL", "RWL_N"], opening, centre)
    toggle(["RWL", "RWL_N"], closing, centre)
    for pin in waves:
        waves[pin].append((stop, levels[pin]))
    return Plan(waves, closing, closing - centre / 2, stop, opening)


def subckt_ports(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CheckError(f"can't read the netlist: {error}") from None
    found = re.search(rf"(?im)^\.subckt\s+{CELL}\b(.*(?:\n\+.*)*)", text)
    if not found:
        raise CheckError(f"{netlist} has no .subckt {CELL}")
    ports = found[1].replace("\n+", " ").split()
    if set(ports) != PORTS or len(ports) != len(PORTS):
        raise CheckError(f"{CELL} has the ports {' '.join(ports)}, not {' '.join(sorted(PORTS))}")
    return ports


def deck(corner, stored, slew, quick, netlist, ports, library):
    schedule = plan(stored, slew, quick)
    step = ramp(slew) / STEPS_PER_RAMP
    lines = [f"* {CELL} read port release, stored {stored}, {corner}",
             f'.lib "{library}" {corner}',
             f'.include "{netlist}"',
             f".temp {TEMPERATURE:g}",
             f".option {OPTIONS}",
             f"vvpwr vpwr 0 {SUPPLY:g}",
             f"vvpb vpb 0 {SUPPLY:g}",
             "vvgnd vgnd 0 0",
             "vvnb vnb 0 0"]
    for pin, points in schedule.waves.items():
        corners = " ".join(f"{moment:.12g} {level * SUPPLY:g}" for moment, level in points)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({corners})")
    # an ideal source holds the bitline, so its current is the driver's
    lines += [f"vrbl rbl 0 {SUPPLY / 2:g}",
              f"xcell {' '.join(port.lower() for port in ports)} {CELL}",
              f".tran {step:.6g} {schedule.stop:.12g} 0 {step:.6g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "wrdata trace.txt i(vrbl)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", schedule


def simulate(text, folder, stop):
    """Time and the current that flows from RBL into the holding source."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("trace.txt", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=MINUTES * 60, env=environment)
    except FileNotFoundError:
        raise CheckError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice ran past {MINUTES} minutes in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if result.returncode != 0 or trouble:
        raise CheckError(f"ngspice failed in {folder} (exit {result.returncode}): {trouble[0] if trouble else 'see ngspice.log'}")
    return read_trace(folder / "trace.txt", stop)


def read_trace(path, stop):
    if not path.is_file():
        raise CheckError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "i(vrbl)"]:
        raise CheckError(f"{path} has the columns {lines[0] if lines else 'none'}, not time i(vrbl)")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != 2 for row in rows):
        raise CheckError(f"{path} holds a line that is not two numbers")
    try:
        data = np.array(rows, float).reshape(-1, 2)
    except ValueError:
        raise CheckError(f"{path} holds a word that is not a number") from None
    if len(data) < 100 or not np.isfinite(data).all():
        raise CheckError(f"{path} has {len(data)} rows, or a value that is not finite")
    if (np.diff(data[:, 0]) < 0).any() or data[-1, 0] < stop * (1 - 1e-6):
        raise CheckError(f"{path} runs backwards or ends at {data[-1, 0]:g} s, short of {stop:g} s")
    return data[:, 0], data[:, 1]


def measure(time, current, schedule, stored, slew):
    """(delay, fall time) in seconds, after checking that the run is the one intended."""
    centre = ramp(slew)
    reference = np.interp(schedule.start, time, current)
    # current into the source means the cell pushes RBL up, so it is driving a 1
    if (reference > 0) != bool(stored):
        raise CheckError(f"the run that stored {stored} drives RBL {'low' if reference < 0 else 'high'}")
    before = abs(np.interp(schedule.opening - centre / 2, time, current))
    if before > STEADY * abs(reference):
        raise CheckError(f"RBL carries {before:.3g} A with the read port shut, against {abs(reference):.3g} A open")
    tail = (time >= schedule.start - OPEN * centre / 4) & (time <= schedule.start)
    spread = np.ptp(current[tail]) / abs(reference)
    if spread > STEADY:
        raise CheckError(f"the read current still moves by {100 * spread:.2f} % before the port closes (stored {stored})")
    left = abs(current[-1]) / abs(reference)
    if left > GONE:
        raise CheckError(f"the read current is still {100 * left:.2f} % of its value at the end of the run (stored {stored})")
    return release(time, current, schedule.closing, schedule.start, schedule.stop)


def run(corner, stored, slew, quick, netlist, ports, library, folder):
    text, schedule = deck(corner, stored, slew * 1e-9, quick * 1e-9, netlist, ports, library)
    began = time.monotonic()
    moments, current = simulate(text, folder / f"{corner}_stored{stored}", schedule.stop)
    delay, fall = measure(moments, current, schedule, stored, slew * 1e-9)
    return delay * 1e9, fall * 1e9, time.monotonic() - began


# comparison

def tolerance(first, second, slew):
    return RELATIVE * max(abs(first), abs(second)) + SLEW_SHARE * slew


def judge(rows, slew):
    """Failures among (label, simulated, stated) rows, in ns."""
    return [f"{label}: simulated {simulated:.3f} ns, Liberty {stated:.3f} ns" for label, simulated, stated in rows
            if not abs(simulated - stated) <= tolerance(simulated, stated, slew)]


def swap_caught(simulated, stated, slew):
    """Whether the delay check would fail had the Liberty's rise and fall been swapped. Both map edge to ns."""
    return bool(judge([("rise", simulated["rise"], stated["fall"]), ("fall", simulated["fall"], stated["rise"])], slew))


def compare(statements, results):
    """(rows, failures, corners at which a swap is caught). statements maps corner to Stated, results maps (corner,
    stored) to the simulated (delay, fall time) in ns. Each row is (corner, slew, edge, stored, enable, kind, Liberty,
    simulated, tolerance, failed)."""
    rows, failed, caught = [], [], []
    for corner, statement in statements.items():
        slew, figures = statement.slew, statement.figures
        for stored, edge in EDGES.items():
            for enable in ENABLES:
                for kind, simulated in zip(("delay", "transition"), results[corner, stored]):
                    value = figures[enable, kind, edge]
                    problems = judge([(f"{corner} {stored} to Z {kind} from {enable}", simulated, value)], slew)
                    failed += problems
                    rows.append((corner, slew, edge, stored, enable, kind, value, simulated, tolerance(simulated, value, slew), bool(problems)))
        simulated = {edge: results[corner, stored][0] for stored, edge in EDGES.items()}
        if swap_caught(simulated, {edge: figures["RWL", "delay", edge] for edge in EDGES.values()}, slew):
            caught.append(corner)
    if not caught:
        failed.append("the two edges are too close at every corner for a swap to be caught")
    return rows, failed, caught


def load(folder, corner):
    """The Stated figures and the quickest slew of one corner's Liberty."""
    path = Path(folder) / f"erbank__{corner}_025C_0v50.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"can't read the Liberty: {error}") from None
    return stated(text, corner), quickest(text)


def quickest(text):
    """The smallest input_net_transition of the cell's delay template, in ns, for the write edges."""
    library = read(text)
    name = f"{CELL.removeprefix('erbank__')}_delay"
    return min(_numbers(_attribute(_one(library, "lu_table_template", name), "index_1"), f"index_1 of {name}"))


def main():
    parser = argparse.ArgumentParser(description=f"three_state_disable arcs of {CELL} against a simulation of their own")
    parser.add_argument("--liberty", default="lib", help="folder holding erbank__tt_025C_0v50.lib and erbank__ss_025C_0v50.lib")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--folder", default="build/disable_check", help="where the decks and traces are kept")
    arguments = parser.parse_args()
    began = time.monotonic()

    statements, quick = {}, {}
    for corner in CORNERS:
        statements[corner], quick[corner] = load(arguments.liberty, corner)
    netlist = Path(arguments.netlist).resolve()
    ports = subckt_ports(netlist)
    try:
        library = models()
    except CharacterisationError as error:
        raise CheckError(str(error)) from None
    folder = Path(arguments.folder).resolve()

    jobs = [(corner, stored) for corner in CORNERS for stored in EDGES]
    with ThreadPoolExecutor(2) as pool:
        futures = {job: pool.submit(run, *job, statements[job[0]].slew, quick[job[0]], netlist, ports, library, folder) for job in jobs}
        try:
            results = {job: future.result() for job, future in futures.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    rows, failed, caught = compare(statements, {job: result[:2] for job, result in results.items()})

    print(f"{CELL}, pin {OUTPUT}, three_state_disable at the centre slew, {OUTPUT} held at {SUPPLY / 2:g} V by an ideal source")
    print()
    print(f"{'corner':<8}{'slew (ns)':>10}{'edge':>6}{'stored':>8}{'enable':>8}{'figure':>12}{'Liberty (ns)':>14}"
          f"{'simulated (ns)':>16}{'tolerance (ns)':>16}  verdict")
    for corner, slew, edge, stored, enable, kind, value, simulated, allowed, problem in rows:
        print(f"{corner:<8}{slew:>10g}{edge:>6}{stored:>8}{enable:>8}{kind:>12}{value:>14.3f}{simulated:>16.3f}"
              f"{allowed:>16.3f}  {'FAIL' if problem else 'pass'}")
    print()
    for corner, stored in jobs:
        print(f"{corner}, stored {stored}: ngspice run of {results[corner, stored][2]:.0f} s")
    print(f"a swap of cell_rise and cell_fall would be caught at: {', '.join(caught) or 'no corner'}")
    print(f"{len(jobs)} ngspice runs, two at a time, in {time.monotonic() - began:.0f} s")
    if failed:
        print("FAIL: " + "; ".join(failed))
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"disable_check: {error}", file=sys.stderr)
        sys.exit(2)
