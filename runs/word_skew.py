import argparse
import dataclasses
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from erbank.benches.bitline import sections
from erbank.benches.cells import CELLS
from erbank.benches.logic import BITS, LENGTH_UM, wire
from erbank.benches.netlist import GROUND, POWER, TRANSISTOR, Subckt, check_ports, has_net, read_subckt
from erbank.characterise import liberty
from erbank.characterise.measure import CharacterisationError, crossings, edge, greatest
from erbank.characterise.spice import Session, pwl, ramp, read_waves
from erbank.gates import GATES

BIT = "erbank__rfbit_1"
CORNERS = {"tt_025C_0v50": "tt", "ss_025C_0v50": "ss"}
SUPPLY = 0.5
TEMP = 25.0
OPTIONS = "klu gmin=1e-18 method=gear"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
NGSPICE_JOBS = 2

FAR = BITS - 1

READ_LOAD = 1e-15


@dataclasses.dataclass(frozen=True)
class Driver:
    name: str
    output: str
    complement: str
    moving: str
    held: tuple
    pins: tuple


# each driver moves its pair through the input that strobes a word (the write enable, or the read select's enable)
# while the address inputs hold the pair selected
DRIVERS = {driver.name: driver for driver in [
    Driver("erbank__wwldrv_2", "WWL", "WWL_N", "WE", (("SEL", 1),), ("WWL", "WWL_N")),
    Driver("erbank__wwldrv_4", "WWL", "WWL_N", "WE", (("SEL", 1),), ("WWL", "WWL_N")),
    Driver("erbank__rdsel4_1", "RWL0", "RWL0_N", "EN", (("A0", 0), ("A1", 0)), ("RWL", "RWL_N")),
]}
HAND = "erbank__rdsel4_1"

# the input edge when the driver has no Liberty yet
INPUT_SLEW = 100e-9
LIBERTY = "lib/erbank__{corner}.lib"

# the window that each output edge gets after the input's, long enough at each corner for both lines to settle
# within 2 % of their rails; the largest time step is a share of it
WINDOW = {"tt": 4e-6, "ss": 16e-6}
STEPS = 800

# a read word is written with D low before its first edge, and then held
WRITE = 100e-9

# the ramps up and down that measure the charge of a load, with rests around them
RAMP = 100e-6
REST = 10e-6

# the hand figure must lie within this share of the simulated skew; a factor of 2 either way is far outside it
TOLERANCE = 0.25
EDGES = ("rise", "fall")


class CheckError(Exception):
    pass


def line(name):
    """The met1 line of a word line as pi sections between the 32 taps, bit k at tap k and the driver at tap 0."""
    return sections(name, LENGTH_UM, BITS, *wire())


def models(process):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root, MODELS)
    if not path.is_file():
        raise CheckError(f"there are no models at {path}")
    return f'.lib "{path}" {process}'


def bit_netlist(path):
    subckt = read_subckt(path, BIT)
    check_ports(subckt, CELLS[BIT])
    for node in ("x", "y"):
        if not has_net(subckt, node):
            raise CheckError(f"{path} has no net {node} in {BIT}")
    return subckt


def sense(driver):
    """Whether the driver's output follows its moving input (True) or inverts it, with the other inputs held. The
    complement must take the opposite level in both states."""
    gate = GATES[driver.name]
    levels = dict(driver.held)
    found = []
    for level in (0, 1):
        state = {**levels, driver.moving: level}
        output, complement = gate.value(driver.output, state), gate.value(driver.complement, state)
        if output == complement:
            raise CheckError(f"{driver.output} and {driver.complement} of {driver.name} are equal with {state}")
        found.append(output)
    if found[0] == found[1]:
        raise CheckError(f"{driver.moving} does not move {driver.output} of {driver.name} with {levels}")
    return found[1] == 1


def driver_netlist(path, driver):
    subckt = read_subckt(path, driver.name)
    gate = GATES[driver.name]
    wanted = {pin.lower() for pin in [*gate.inputs, *gate.outputs, *POWER, *GROUND]}
    found = {port.lower() for port in subckt.ports}
    if wanted != found:
        raise CheckError(f"the ports of {driver.name} in {path} are {' '.join(subckt.ports)}, not those of its function")
    sense(driver)
    return subckt


def instance(driver, subckt, name, nets):
    """A driver's instance line, its inputs and supplies from nets and every other output on a net of its own."""
    held = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", **{pin: "vpwr" if level else "0" for pin, level in driver.held}, **nets}
    held = {pin.upper(): net for pin, net in held.items()}
    return f"{name} {' '.join(held.get(port.upper(), f'idle_{port.lower()}') for port in subckt.ports)} {subckt.name}"


def word(subckt, driver, data):
    """32 bits on the two lines, data(k) naming bit k's D net. Bits on a write pair have their read port off and a
    small load on RBL, and bits on a read pair are written through WRITE and WRITE_N."""
    held = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}
    if driver.pins == ("WWL", "WWL_N"):
        held.update(RWL="0", RWL_N="vpwr")
    else:
        held.update(WWL="write", WWL_N="write_n")
    lines = []
    for k in range(BITS):
        nets = dict(held, D=data(k), RBL=f"rbl_{k}", **{driver.pins[0]: f"wl_{k}", driver.pins[1]: f"wl_n_{k}"})
        unknown = [port for port in subckt.ports if port.upper() not in nets]
        if unknown:
            raise CheckError(f"{subckt.name} has the port {unknown[0]}, which the word can't place")
        lines += [f"xbit{k} {' '.join(nets[port.upper()] for port in subckt.ports)} {subckt.name}", f"crbl_{k} rbl_{k} 0 {READ_LOAD:g}"]
    return lines


def write_sources():
    """The write pair of a read word: high long enough for the operating point to write every bit, then low."""
    fall = f"pwl(0 {SUPPLY:g} {WRITE:g} {SUPPLY:g} {2 * WRITE:g} 0)"
    rise = f"pwl(0 0 {WRITE:g} 0 {2 * WRITE:g} {SUPPLY:g})"
    return [f"vwrite write 0 {fall}", f"vwrite_n write_n 0 {rise}"]


def deck(title, process, netlists, bit, driver, driving, far_data=False):
    """The driver at tap 0 of both lines and the word, with the moving input high until a transient alters it.
    netlists is (the bit's, the driver's); with far_data, bit 31 takes D from its own source."""
    data = (lambda k: "d_far" if k == FAR else "d") if far_data else (lambda k: "d")
    reads = driver.pins != ("WWL", "WWL_N")
    lines = [f"* {title}", models(process), f".option {OPTIONS}", f".temp {TEMP:g}",
             *(f'.include "{Path(netlist).resolve()}"' for netlist in dict.fromkeys(netlists)),
             f"vvpwr vpwr 0 {SUPPLY:g}", f"vin in 0 {SUPPLY:g}", "vd d 0 0",
             *(["vd_far d_far 0 pwl(0 0 1 0)"] if far_data else []), *(write_sources() if reads else []),
             "* driver", instance(driver, driving, "xdriver", {driver.moving: "in", driver.output: "wl_0", driver.complement: "wl_n_0"}),
             "* word lines", *line("wl"), *line("wl_n"), "* bits", *word(bit, driver, data), ".end", ""]
    return "\n".join(lines)


def alter(source, points):
    return f"alter @{source}[pwl] = [ {' '.join(f'{at:.12g} {volts:.9g}' for at, volts in points)} ]"


def transient(session, name, sources, stop, step, vectors):
    """The waves of one run of the session, with each source in sources altered to its (time, volts) points."""
    session.run([*(alter(source, points) for source, points in sources.items()), f"tran {step / 100:.6g} {stop:.12g} 0 {step:.6g}",
                 f"wrdata {name} {' '.join(vectors)}", "destroy all"])
    waves = read_waves(session.folder / name, vectors, stop)
    (session.folder / name).unlink()
    return waves


def crossing(time, volts, rising, start, stop, supply=SUPPLY):
    """The one time inside the window at which the wave passes half the supply in the given sense."""
    inside = (time >= start) & (time <= stop)
    found = crossings(time[inside], volts[inside], supply / 2, rising)
    if len(found) != 1:
        sense = "rising" if rising else "falling"
        raise CheckError(f"a wave passes half the supply {sense} {len(found)} times between {start:g} and {stop:g} s, not once")
    return float(found[0])


def skew(time, output, complement, rising, start, stop, supply=SUPPLY):
    """(skew, output slew, complement slew) of one output edge at one tap: the complement's pass through half the
    supply less the output's, both of which must happen once inside the window and settle within 2 % of their rails
    by its end."""
    rails = (0.0, supply)
    output_at, output_slew = edge(time, output, rails, rising, 0.0, start, stop)
    complement_at, complement_slew = edge(time, complement, rails, not rising, 0.0, start, stop)
    crossing(time, output, rising, start, stop, supply)
    crossing(time, complement, not rising, start, stop, supply)
    return complement_at - output_at, output_slew, complement_slew


# input edge

def input_slew(text, cell, corner):
    """The centre input slew of the cell's delay template in a Liberty, in seconds, or None when the Liberty has no
    such cell."""
    try:
        top = liberty.read(text)
    except CharacterisationError as error:
        raise CheckError(f"the Liberty can't be read: {error}") from None
    if top.kind != "library" or top.attributes.get("time_unit") != ["1ns"]:
        raise CheckError(f"the Liberty is a {top.kind} with the time_unit {top.attributes.get('time_unit')}, not a library in 1ns")
    if top.attributes.get("default_operating_conditions") != [corner]:
        raise CheckError(f"the Liberty's default_operating_conditions is {top.attributes.get('default_operating_conditions')}, not {corner}")
    if not [group for group in top.all("cell") if group.names == [cell]]:
        return None
    name = f"{cell.removeprefix('erbank__')}_delay"
    templates = [group for group in top.all("lu_table_template") if group.names == [name]]
    if len(templates) != 1:
        raise CheckError(f"the Liberty holds {cell} and {len(templates)} lu_table_template ({name}), not one")
    template = templates[0]
    if template.attributes.get("variable_1") != ["input_net_transition"]:
        raise CheckError(f"the template {name} has variable_1 {template.attributes.get('variable_1')}, not input_net_transition")
    index = template.attributes.get("index_1") or []
    if len(index) != 1:
        raise CheckError(f"the template {name} has {len(index)} index_1, not one")
    try:
        values = [float(word) for word in index[0].replace(",", " ").split()]
    except ValueError:
        raise CheckError(f"index_1 of the template {name} holds a word that is not a number: {index[0]!r}") from None
    if len(values) % 2 != 1 or not all(math.isfinite(value) and value > 0 for value in values):
        raise CheckError(f"index_1 of the template {name} is {index[0]!r}, not an odd count of positive slews")
    return values[len(values) // 2] * 1e-9


def driving_slew(pattern, cell, corner):
    """(seconds, where they come from) of the driver's input edge at the corner."""
    path = Path(pattern.format(corner=corner))
    if not path.is_file():
        raise CheckError(f"there is no Liberty {path}")
    found = input_slew(path.read_text(), cell, corner)
    if found is None:
        return INPUT_SLEW, "fixed"
    return found, pattern.format(corner="CORNER")


def edges(process, slew):
    """(stop, {edge of the input: (start of its window, end of it)}, the input's points). The run rests at the
    operating point with the input high, and each edge of the input comes a tenth of a window and half its ramp into
    its own window."""
    window = WINDOW[process] + ramp(slew)
    rest = max(4 * slew, 3 * WRITE)
    first, second = rest + window / 10 + ramp(slew) / 2, rest + window + window / 10 + ramp(slew) / 2
    stop = rest + 2 * window
    points = pwl(1, [(first, slew), (second, slew)], SUPPLY, stop)
    return stop, {"fall": (rest, rest + window), "rise": (rest + window, stop)}, points


def measure_skew(session, process, slew, follows, steps=STEPS):
    """{edge of the output: {"near", "far": skew, "output_slew", "complement_slew": slews at bit 31, "near_slew":
    the output's slew at bit 0}}."""
    stop, windows, points = edges(process, slew)
    if not follows:
        windows = {("rise" if name == "fall" else "fall"): span for name, span in windows.items()}
    vectors = ["v(wl_0)", "v(wl_n_0)", f"v(wl_{FAR})", f"v(wl_n_{FAR})"]
    waves = transient(session, "skew.txt", {"vin": points}, stop, WINDOW[process] / steps, vectors)
    found = {}
    for name, (start, end) in windows.items():
        rising = name == "rise"
        near, near_slew, _ = skew(waves.time, waves["v(wl_0)"], waves["v(wl_n_0)"], rising, start, end)
        far, output_slew, complement_slew = skew(waves.time, waves[f"v(wl_{FAR})"], waves[f"v(wl_n_{FAR})"], rising, start, end)
        found[name] = {"near": near, "far": far, "output_slew": output_slew, "complement_slew": complement_slew, "near_slew": near_slew}
    return found


# hand calculation

def device(words):
    """'n' or 'p' for a line of a kit transistor, or None for any other element."""
    if not words or words[0].startswith("*") or words[0][0].lower() not in "xm":
        return None
    if len(words) < 6 or not TRANSISTOR.fullmatch(words[5]):
        raise CheckError(f"the hand figure needs a flat netlist of the kit's transistors, and finds: {' '.join(words)}")
    return "n" if "nfet" in words[5].lower() else "p"


def switched_off(subckt, driver):
    """(a copy of the driver whose complement inverter has its gates on the new ports OFF_N and OFF_P, [(kind, words)]
    of that inverter's fingers). Every transistor with a drain or source on the complement must take its gate from
    the output."""
    complement, output = driver.complement.lower(), driver.output.lower()
    body, fingers = [], []
    for text in subckt.body:
        words = text.split()
        kind = device(words)
        if kind and complement in (words[1].lower(), words[3].lower()):
            if words[2].lower() != output:
                raise CheckError(f"{words[0]} of {subckt.name} drives {driver.complement} from {words[2]}, not from {driver.output}")
            fingers.append((kind, list(words)))
            words[2] = "OFF_N" if kind == "n" else "OFF_P"
        body.append(" ".join(words))
    kinds = [kind for kind, _ in fingers]
    if not kinds.count("n") or not kinds.count("p"):
        raise CheckError(f"{driver.complement} of {subckt.name} has {kinds.count('n')} n and {kinds.count('p')} p fingers, so it is not "
                         f"an inverter")
    return Subckt(f"{subckt.name}__off", (*subckt.ports, "OFF_N", "OFF_P"), tuple(body)), fingers


def on_fingers(fingers):
    """A copy of each finger with its gate and drain at full drive, n fingers on the source von_n and p fingers on
    von_p."""
    lines = []
    for k, (kind, words) in enumerate(fingers):
        gate, rail, drain = ("vpwr", "0", "on_n") if kind == "n" else ("0", "vpwr", "on_p")
        lines.append(f"xon{k} {drain} {gate} {rail} {rail} {' '.join(words[5:])}")
    return [*lines, f"von_n on_n 0 {SUPPLY:g}", "von_p on_p 0 0"]


def ramp_wave():
    points = [(0, 0), (REST, 0), (REST + RAMP, SUPPLY), (2 * REST + RAMP, SUPPLY), (2 * REST + 2 * RAMP, 0), (3 * REST + 2 * RAMP, 0)]
    return "pwl(" + " ".join(f"{at:g} {volts:g}" for at, volts in points) + ")"


def load_deck(process, netlists, bit, driver, driving):
    """One written bit with the complement's pin on a ramp and the output's held low, the driver with its complement
    inverter switched off and its complement on a second ramp, and a copy of each finger of that inverter at full
    drive."""
    off, fingers = switched_off(driving, driver)
    wave = ramp_wave()
    held = {"D": "0", "RBL": "rbl", "VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", "WWL": "write", "WWL_N": "write_n",
            driver.pins[0]: "0", driver.pins[1]: "ramp_bit"}
    if driver.pins == ("WWL", "WWL_N"):
        held.update(RWL="0", RWL_N="vpwr")
    first = SUPPLY if not sense(driver) else 0.0
    lines = [f"* {driver.complement} load and drive of {driver.name} and {BIT}", models(process), f".option {OPTIONS}", f".temp {TEMP:g}",
             *(f'.include "{Path(netlist).resolve()}"' for netlist in dict.fromkeys(netlists)), off.text(), f"vvpwr vpwr 0 {SUPPLY:g}",
             *write_sources(), f"xbit {' '.join(held[port.upper()] for port in bit.ports)} {bit.name}", f"crbl rbl 0 {READ_LOAD:g}",
             f"vramp_bit ramp_bit 0 {wave}",
             instance(driver, off, "xdriver", {driver.moving: "in", driver.complement: "ramp_cell", "OFF_N": "0", "OFF_P": "vpwr"}),
             f"vin in 0 {first:g}", f"vramp_cell ramp_cell 0 {wave}", *on_fingers(fingers), ".end", ""]
    return "\n".join(lines), fingers


def charge(time, volts, current):
    """Farads from the charge that a ramp source gives on the way up less the charge on the way down, over twice
    the swing, so that a leakage that depends only on the voltage drops out."""
    start, rise, top, fall = REST, REST + RAMP, 2 * REST + RAMP, 2 * REST + 2 * RAMP
    if time[0] > start or time[-1] < fall * (1 - 1e-9):
        raise CheckError(f"the run covers {time[0]:g} to {time[-1]:g} s, not both ramps")

    def delivered(begin, end):
        inside = (time > begin) & (time < end)
        points = np.concatenate([[begin], time[inside], [end]])
        flow = np.interp(points, time, -current)
        return float(np.sum((flow[1:] + flow[:-1]) / 2 * np.diff(points)))

    low, high = np.interp([start, top], time, volts)
    if high - low < 0.9 * SUPPLY:
        raise CheckError(f"the ramp swings {high - low:g} V, not over the supply")
    return (delivered(start, rise) - delivered(top, fall)) / (2 * (high - low))


def measure_load(session):
    """{"bit": farads of one bit's pin, "cell": farads of the driver's own complement net, "n", "p": amps of all the
    inverter's n or p fingers at the operating point}."""
    stop = 3 * REST + 2 * RAMP
    vectors = ["v(ramp_bit)", "i(vramp_bit)", "v(ramp_cell)", "i(vramp_cell)", "i(von_n)", "i(von_p)"]
    waves = transient(session, "load.txt", {}, stop, RAMP / 200, vectors)
    return {"bit": charge(waves.time, waves["v(ramp_bit)"], waves["i(vramp_bit)"]),
            "cell": charge(waves.time, waves["v(ramp_cell)"], waves["i(vramp_cell)"]),
            "n": abs(float(waves["i(von_n)"][0])), "p": abs(float(waves["i(von_p)"][0]))}


def capacitance(load):
    """(farads, {term: farads}) of the whole complement net."""
    terms = {"bits": BITS * load["bit"], "cell": load["cell"], "met1": wire()[1] * LENGTH_UM}
    return sum(terms.values()), terms


def by_hand(farads, current, slew, supply=SUPPLY):
    """(seconds for the current to move the capacitance through half the supply, the same plus the half of the
    output's edge that follows its middle). At 0.5 V the inverter's devices conduct little until its input has nearly
    finished its edge, so the second figure starts the charge there, with the input taken as a straight ramp of its
    20 % to 80 % slew."""
    for value in (farads, current, slew):
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"a hand figure needs a positive capacitance, current and slew, not {farads!r} F, {current!r} A and {slew!r} s")
    bare = farads * supply / 2 / current
    return bare, bare + ramp(slew) / 2


def agrees(simulated, hand, tolerance=TOLERANCE):
    if not (math.isfinite(simulated) and math.isfinite(hand)) or simulated <= 0 or hand <= 0:
        return False
    return abs(hand - simulated) <= tolerance * simulated


def device_of(edge_name):
    """The inverter's device that moves the complement as the output makes the edge: the complement falls through
    the n fingers as the output rises."""
    if edge_name not in EDGES:
        raise CheckError(f"{edge_name!r} is not an edge")
    return "n" if edge_name == "rise" else "p"


def hand_rows(results):
    """The hand figure of every edge, with the device of the edge and with the other one."""
    rows = []
    for corner, result in results.items():
        total, terms = capacitance(result["load"])
        for edge_name in EDGES:
            found = result["skews"][edge_name]
            right = device_of(edge_name)
            wrong = "p" if right == "n" else "n"
            bare, hand = by_hand(total, result["load"][right], found["near_slew"])
            _, swapped = by_hand(total, result["load"][wrong], found["near_slew"])
            rows.append({"corner": corner, "edge": edge_name, "terms": terms, "total": total, "device": right,
                         "current": result["load"][right], "fingers": result["fingers"][right], "bare": bare, "hand": hand,
                         "swapped": swapped, "skew": found["far"], "agrees": agrees(found["far"], hand),
                         "swap_agrees": agrees(found["far"], swapped)})
    return rows


def worst(rows):
    """The row of the greatest far-end skew."""
    if not rows:
        raise CheckError("there are no skews to judge")
    largest = greatest(row["skew"] for row in rows)
    return next(row for row in rows if row["skew"] == largest)


# runs

def corner_run(corner, driver, paths, subckts, slew, folder, minutes, steps):
    """The skews of one driver at one corner, and for the hand figure its load and drive."""
    process = CORNERS[corner]
    bit, driving = subckts
    started = time.monotonic()
    text = deck(f"{driver.output} and {driver.complement} of {driver.name} into {BITS} {BIT} at {corner}", process, paths, bit, driver, driving)
    result = {"runs": 0}
    with Session(folder / driver.name / corner / "word", text, minutes) as session:
        result["skews"] = measure_skew(session, process, slew, sense(driver), steps)
    result["runs"] += 1
    if driver.name == HAND:
        text, fingers = load_deck(process, paths, bit, driver, driving)
        with Session(folder / driver.name / corner / "load", text, minutes) as session:
            result["load"] = measure_load(session)
        result["runs"] += 1
        result["fingers"] = {kind: sum(found == kind for found, _ in fingers) for kind in ("n", "p")}
    result["seconds"] = time.monotonic() - started
    return result


def skew_rows(results):
    return [{"cell": name, "output": DRIVERS[name].output, "complement": DRIVERS[name].complement, "corner": corner, "edge": edge_name,
             "skew": found["far"], "near": found["near"], "output_slew": found["output_slew"], "complement_slew": found["complement_slew"]}
            for (name, corner), result in results.items() for edge_name, found in ((edge_name, result["skews"][edge_name]) for edge_name in EDGES)]


COLUMNS = "cell,output,complement,corner,edge,skew_ns,output_slew_ns,complement_slew_ns"


def write_csv(path, rows, sources):
    lines = [f"# generated by runs/word_skew.py from {sources}", COLUMNS]
    lines += [f"{row['cell']},{row['output']},{row['complement']},{row['corner']},{row['edge']},{1e9 * row['skew']:.4g},"
              f"{1e9 * row['output_slew']:.4g},{1e9 * row['complement_slew']:.4g}" for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=f"skew of each word-line pair's complement on a word of {BITS} {BIT}")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted bit and drivers")
    parser.add_argument("--drivers", help="folder of the drivers' netlists, if not the extracted ones")
    parser.add_argument("--liberty", default=LIBERTY, help="the drivers' Liberty, with {corner}")
    parser.add_argument("--folder", default="build/word_skew")
    parser.add_argument("--csv", default="runs/word_skew.csv")
    parser.add_argument("--cell", action="append", choices=list(DRIVERS), help="every driver unless given")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="every corner unless given")
    parser.add_argument("--steps", type=int, default=STEPS, help="least time steps in a window")
    parser.add_argument("--minutes", type=float, default=30)
    options = parser.parse_args()
    cells, corners = options.cell or list(DRIVERS), options.corner or list(CORNERS)
    began = time.monotonic()
    try:
        bit_path = Path(options.extracted, f"{BIT}.spice")
        bit = bit_netlist(bit_path)
        paths = {name: Path(options.drivers or options.extracted, f"{name}.spice") for name in cells}
        drivers = {name: driver_netlist(paths[name], DRIVERS[name]) for name in cells}
        slews = {(name, corner): driving_slew(options.liberty, name, corner) for name in cells for corner in corners}
        with ThreadPoolExecutor(NGSPICE_JOBS) as pool:
            futures = {(name, corner): pool.submit(corner_run, corner, DRIVERS[name], (bit_path, paths[name]), (bit, drivers[name]),
                                                   slews[name, corner][0], Path(options.folder), options.minutes, options.steps)
                       for name in cells for corner in corners}
            results = {key: future.result() for key, future in futures.items()}
        rows = skew_rows(results)
        hands = hand_rows({corner: result for (name, corner), result in results.items() if name == HAND})
        largest = worst(rows)
        origins = sorted({origin for _, origin in slews.values()})
        edge_note = " and ".join("100 ns input edges" if origin == "fixed" else f"input edges from {origin}" for origin in origins)
        sources = (f"{', '.join(str(paths[name]) for name in cells)}, {bit_path}, {edge_note} and the kit's combined models at "
                   f"{' and '.join(CORNERS[corner] for corner in corners)}, 0.5 V, 25 C")
        if any(DRIVERS[name].pins != ("WWL", "WWL_N") for name in cells):
            sources += "; each read pair with every bit's RBL already at the level that it drives, so no bitline moves"
        write_csv(options.csv, rows, sources)
    except (CheckError, CharacterisationError, OSError) as error:
        print(f"word_skew: {error}", file=sys.stderr)
        return 1

    print("| Cell | Corner | Output edge | Input slew (ns) | Skew at bit 31 (ns) | Skew at bit 0 (ns) | Output slew at bit 31 (ns) | "
          "Complement slew at bit 31 (ns) |")
    print("|---" * 8 + "|")
    for row in rows:
        slew, origin = slews[row["cell"], row["corner"]]
        print(f"| {row['cell']} | {row['corner']} | {row['output']} {row['edge']} | {1e9 * slew:.1f}{' (fixed)' if origin == 'fixed' else ''} | "
              f"{1e9 * row['skew']:.1f} | {1e9 * row['near']:.1f} | {1e9 * row['output_slew']:.1f} | {1e9 * row['complement_slew']:.1f} |")
    print()
    if hands:
        driver = DRIVERS[HAND]
        print(f"| Corner | {driver.output} edge | Bits (fF) | Cell (fF) | met1 (fF) | {driver.complement} (fF) | Device | Fingers | "
              f"Current (nA) | C V / 2 I (ns) | With the edge (ns) | Simulated (ns) | Hand / simulated | Other device / simulated |")
        print("|---" * 14 + "|")
        for row in hands:
            terms = row["terms"]
            print(f"| {row['corner']} | {row['edge']} | {1e15 * terms['bits']:.2f} | {1e15 * terms['cell']:.2f} | {1e15 * terms['met1']:.2f} | "
                  f"{1e15 * row['total']:.2f} | {row['device']} | {row['fingers']} | {1e9 * row['current']:.2f} | {1e9 * row['bare']:.1f} | "
                  f"{1e9 * row['hand']:.1f} | {1e9 * row['skew']:.1f} | {row['hand'] / row['skew']:.3f} | {row['swapped'] / row['skew']:.3f} |")
        print()
    print(f"greatest skew at bit 31: {1e9 * largest['skew']:.1f} ns, {largest['cell']} at {largest['corner']}, {largest['output']} {largest['edge']}")
    for (name, corner), result in results.items():
        print(f"{name} at {corner}: {result['runs']} ngspice runs, {result['seconds']:.0f} s")
    print(f"{sum(result['runs'] for result in results.values())} ngspice runs, {time.monotonic() - began:.0f} s in all, "
          f"{options.steps} steps a window")
    verdict = all(row["agrees"] for row in hands)
    if not hands:
        print(f"note: {HAND} was not run, so there is no hand figure")
    elif all(row["swap_agrees"] for row in hands):
        print("note: no row tells the other edge's device apart from the right one")
    print("PASS" if verdict else f"FAIL: a hand figure lies more than {100 * TOLERANCE:g} % from the simulated skew")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
