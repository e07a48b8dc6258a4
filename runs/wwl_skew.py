import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from erbank.benches.bitline import sections
from erbank.benches.cells import CELLS
from erbank.benches.netlist import check_ports, has_net, read_subckt
from erbank.characterise.measure import CharacterisationError, crossings, edge, greatest
from erbank.characterise.spice import Session, pwl, ramp, read_waves

CELL = "erbank__rfbit_1"
CORNERS = {"tt_025C_0v50": "tt", "ss_025C_0v50": "ss"}
SUPPLY = 0.5
TEMP = 25.0
OPTIONS = "klu gmin=1e-18 method=gear"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
NGSPICE_JOBS = 2

BITS = 32
FAR = BITS - 1
SITES = 11
SITE_UM = 0.46

# met1 along the word, from bit 0 to bit 31, at met1's least width (met1.1 in the drc section of the kit's Magic
# technology file for sky130A); the same file's extract section, nominal style, gives metal1 a sheet resistance of
# 125 mohm and an area and fringe capacitance to substrate of 25.78 aF/um2 and 40.57 aF/um
LENGTH_UM = BITS * SITES * SITE_UM
WIDTH_UM = 0.14
SHEET_OHMS = 0.125
AREA_AF = 25.78
FRINGE_AF = 40.57

# the stand-in of wwldrv_4: four fingers a stage, each finger's diffusions as the extractor gives a diffusion that
# two fingers of the bit share
FINGERS = 4
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
FINGER = "w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7"
READ_LOAD = 1e-15

# the driver's input edges, and the window that each WWL edge gets, long enough at each corner for both lines to
# settle within 2 % of their rails; the largest time step is a share of the window
INPUT_SLEW = 100e-9
WINDOW = {"tt": 2e-6, "ss": 8e-6}
STEPS = 800

# the ramps up and down that measure the charge of the WWL_N load, with rests around them
RAMP = 100e-6
REST = 10e-6

# the hand figure with WWL's edge must lie within this share of the simulated skew; a factor of 2 either way is far
# outside it
TOLERANCE = 0.25
EDGES = ("rise", "fall")


class CheckError(Exception):
    pass


def wire():
    """(ohms per um, farads per um) of a met1 word line."""
    return SHEET_OHMS / WIDTH_UM, (AREA_AF * WIDTH_UM + 2 * FRINGE_AF) * 1e-18


def line(name):
    """The met1 line of a word line as pi sections between the 32 taps, bit k at tap k and the driver at tap 0."""
    return sections(name, LENGTH_UM, BITS, *wire())


def stage(name, source, output):
    return [device for k in range(FINGERS) for device in (f"x{name}n{k} {output} {source} 0 0 {NFET} {FINGER}",
                                                           f"x{name}p{k} {output} {source} vpwr vpwr {PFET} {FINGER}")]


def driver():
    """Stage A makes WWL from the input, and stage B, its twin, makes WWL_N from WWL at the near end."""
    return ["* stage a", *stage("a", "in", "wwl_0"), "* stage b", *stage("b", "wwl_0", "wwl_n_0")]


def word(subckt, data):
    """32 bits on the two lines, each with its read port off and a small load on RBL; data(k) names bit k's D net."""
    held = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", "RWL": "0", "RWL_N": "vpwr"}
    lines = []
    for k in range(BITS):
        nets = dict(held, D=data(k), WWL=f"wwl_{k}", WWL_N=f"wwl_n_{k}", RBL=f"rbl_{k}")
        unknown = [port for port in subckt.ports if port.upper() not in nets]
        if unknown:
            raise CheckError(f"{subckt.name} has the port {unknown[0]}, which the word can't place")
        lines += [f"xbit{k} {' '.join(nets[port.upper()] for port in subckt.ports)} {subckt.name}", f"crbl_{k} rbl_{k} 0 {READ_LOAD:g}"]
    return lines


def models(process):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root, MODELS)
    if not path.is_file():
        raise CheckError(f"there are no models at {path}")
    return f'.lib "{path}" {process}'


def cell_netlist(path):
    subckt = read_subckt(path, CELL)
    check_ports(subckt, CELLS[CELL])
    for node in ("x", "y"):
        if not has_net(subckt, node):
            raise CheckError(f"{path} has no net {node} in {CELL}")
    return subckt


def deck(title, process, netlist, subckt, far_data=False):
    """The driver and the word, with the input low (WWL high) until a transient alters it. With far_data, bit 31 takes
    D from its own source."""
    data = (lambda k: "d_far" if k == FAR else "d") if far_data else (lambda k: "d")
    lines = [f"* {title}", models(process), f".option {OPTIONS}", f".temp {TEMP:g}", f'.include "{Path(netlist).resolve()}"',
             f"vvpwr vpwr 0 {SUPPLY:g}", "vin in 0 pwl(0 0 1 0)", "vd d 0 0", *(["vd_far d_far 0 pwl(0 0 1 0)"] if far_data else []),
             *driver(), "* word lines", *line("wwl"), *line("wwl_n"), "* bits", *word(subckt, data), ".end", ""]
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


def skew(time, wwl, wwl_n, rising, start, stop, supply=SUPPLY):
    """(skew, WWL slew, WWL_N slew) of one WWL edge at one tap: WWL_N's pass through half the supply less WWL's,
    both of which must happen once inside the window and settle within 2 % of their rails by its end."""
    rails = (0.0, supply)
    wwl_at, wwl_slew = edge(time, wwl, rails, rising, 0.0, start, stop)
    wwl_n_at, wwl_n_slew = edge(time, wwl_n, rails, not rising, 0.0, start, stop)
    crossing(time, wwl, rising, start, stop, supply)
    crossing(time, wwl_n, not rising, start, stop, supply)
    return wwl_n_at - wwl_at, wwl_slew, wwl_n_slew


def edges(process):
    """(stop, {edge: (start of its window, end of it)}, the input's points). The run rests at the operating point with
    WWL high, and WWL then falls a tenth of the way into the first window and rises a tenth of the way into the
    second."""
    window, rest = WINDOW[process], 4 * INPUT_SLEW
    fall, rise = rest + window / 10, rest + window + window / 10
    stop = rest + 2 * window
    points = pwl(0, [(fall, INPUT_SLEW), (rise, INPUT_SLEW)], SUPPLY, stop)
    return stop, {"fall": (rest, rest + window), "rise": (rest + window, stop)}, points


def measure_skew(session, process, steps=STEPS):
    """{edge: {"near": skew, "far": skew, "wwl_slew": s, "wwl_n_slew": s}}, the slews at the far end."""
    stop, windows, points = edges(process)
    vectors = ["v(wwl_0)", "v(wwl_n_0)", f"v(wwl_{FAR})", f"v(wwl_n_{FAR})"]
    waves = transient(session, "skew.txt", {"vin": points}, stop, WINDOW[process] / steps, vectors)
    found = {}
    for name, (start, end) in windows.items():
        rising = name == "rise"
        near, _, _ = skew(waves.time, waves["v(wwl_0)"], waves["v(wwl_n_0)"], rising, start, end)
        far, wwl_slew, wwl_n_slew = skew(waves.time, waves[f"v(wwl_{FAR})"], waves[f"v(wwl_n_{FAR})"], rising, start, end)
        found[name] = {"near": near, "far": far, "wwl_slew": wwl_slew, "wwl_n_slew": wwl_n_slew}
    return found


# hand calculation

def load_deck(process, netlist, subckt):
    """One bit with its WWL_N on a ramp and WWL held low, stage B's eight fingers switched off with their drains on
    a second ramp, and a lone finger of each kind with its gate and drain at full drive."""
    ramp = [(0, 0), (REST, 0), (REST + RAMP, SUPPLY), (2 * REST + RAMP, SUPPLY), (2 * REST + 2 * RAMP, 0), (3 * REST + 2 * RAMP, 0)]
    wave = "pwl(" + " ".join(f"{at:g} {volts:g}" for at, volts in ramp) + ")"
    held = {"D": "0", "WWL": "0", "WWL_N": "ramp_bit", "RWL": "0", "RWL_N": "vpwr", "VGND": "0", "VNB": "0", "VPWR": "vpwr",
            "VPB": "vpwr", "RBL": "rbl"}
    drains = [device for k in range(FINGERS) for device in (f"xoffn{k} ramp_drain 0 0 0 {NFET} {FINGER}",
                                                            f"xoffp{k} ramp_drain vpwr vpwr vpwr {PFET} {FINGER}")]
    lines = [f"* WWL_N load and drive of {CELL}", models(process), f".option {OPTIONS}", f".temp {TEMP:g}",
             f'.include "{Path(netlist).resolve()}"', f"vvpwr vpwr 0 {SUPPLY:g}",
             f"xbit {' '.join(held[port.upper()] for port in subckt.ports)} {subckt.name}", f"crbl rbl 0 {READ_LOAD:g}",
             f"vramp_bit ramp_bit 0 {wave}", *drains, f"vramp_drain ramp_drain 0 {wave}",
             f"xonn on_n vpwr 0 0 {NFET} {FINGER}", f"von_n on_n 0 {SUPPLY:g}",
             f"xonp on_p 0 vpwr vpwr {PFET} {FINGER}", f"von_p on_p 0 0", ".end", ""]
    return "\n".join(lines)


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
    """{"bit": farads of one bit's WWL_N, "drains": farads of stage B's drains, "n": amps, "p": amps}, the currents
    being those of one finger at the operating point."""
    stop = 3 * REST + 2 * RAMP
    vectors = ["v(ramp_bit)", "i(vramp_bit)", "v(ramp_drain)", "i(vramp_drain)", "i(von_n)", "i(von_p)"]
    waves = transient(session, "load.txt", {}, stop, RAMP / 200, vectors)
    return {"bit": charge(waves.time, waves["v(ramp_bit)"], waves["i(vramp_bit)"]),
            "drains": charge(waves.time, waves["v(ramp_drain)"], waves["i(vramp_drain)"]),
            "n": abs(float(waves["i(von_n)"][0])), "p": abs(float(waves["i(von_p)"][0]))}


def wwl_n_capacitance(load):
    """(farads, {term: farads}) of the whole WWL_N net."""
    terms = {"gates of 32 bits": BITS * load["bit"], "stage B drains": load["drains"], "met1": wire()[1] * LENGTH_UM}
    return sum(terms.values()), terms


def by_hand(capacitance, current, wwl_slew, supply=SUPPLY):
    """(seconds for the current to move the capacitance through half the supply, the same plus the half of WWL's edge
    that follows its middle). At 0.5 V stage B's devices conduct little until WWL has nearly finished its edge, so
    the second figure starts the charge there, with WWL taken as a straight ramp of its 20 % to 80 % slew."""
    for value in (capacitance, current, wwl_slew):
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"a hand figure needs a positive capacitance, current and slew, not {capacitance!r} F, {current!r} A and {wwl_slew!r} s")
    bare = capacitance * supply / 2 / current
    return bare, bare + ramp(wwl_slew) / 2


def agrees(simulated, hand, tolerance=TOLERANCE):
    if not (math.isfinite(simulated) and math.isfinite(hand)) or simulated <= 0 or hand <= 0:
        return False
    return abs(hand - simulated) <= tolerance * simulated


def worst(rows):
    """The row of the greatest far-end skew."""
    if not rows:
        raise CheckError("there are no skews to judge")
    largest = greatest(row["skew"] for row in rows)
    return next(row for row in rows if row["skew"] == largest)


# runs

def corner_run(name, netlist, subckt, folder, minutes, steps):
    process = CORNERS[name]
    started = time.monotonic()
    text = deck(f"WWL and WWL_N of {BITS} {CELL} from the stand-in wwldrv_4 at {name}", process, netlist, subckt)
    with Session(folder / name / "word", text, minutes) as session:
        skews = measure_skew(session, process, steps)
    word_seconds = time.monotonic() - started
    with Session(folder / name / "load", load_deck(process, netlist, subckt), minutes) as session:
        load = measure_load(session)
    return {"skews": skews, "load": load, "seconds": word_seconds}


def skew_rows(results):
    return [{"corner": name, "edge": edge_name, "skew": found["far"], "near": found["near"], "wwl_slew": found["wwl_slew"],
             "wwl_n_slew": found["wwl_n_slew"]} for name, result in results.items() for edge_name, found in
            ((edge_name, result["skews"][edge_name]) for edge_name in EDGES)]


def hand_rows(results):
    """The skew of every edge by hand. WWL_N rises through stage B's p fingers as WWL falls, and falls through its n
    fingers as WWL rises."""
    rows = []
    for name, result in results.items():
        total, terms = wwl_n_capacitance(result["load"])
        for edge_name, device in (("rise", "n"), ("fall", "p")):
            found = result["skews"][edge_name]
            bare, with_edge = by_hand(total, FINGERS * result["load"][device], found["wwl_slew"])
            rows.append({"corner": name, "edge": edge_name, "terms": terms, "total": total, "finger": result["load"][device],
                         "bare": bare, "hand": with_edge, "skew": found["far"], "agrees": agrees(found["far"], with_edge)})
    return rows


def write_csv(path, rows, netlist):
    lines = [f"# generated by runs/wwl_skew.py from {netlist}, the stand-in wwldrv_4 and the kit's combined models at tt and ss, 0.5 V, 25 C",
             "corner,edge,skew_ns,wwl_slew_ns,wwl_n_slew_ns"]
    lines += [f"{row['corner']},{row['edge']},{1e9 * row['skew']:.4g},{1e9 * row['wwl_slew']:.4g},{1e9 * row['wwl_n_slew']:.4g}" for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=f"skew of WWL_N behind WWL on a word of {BITS} {CELL} from a stand-in wwldrv_4")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--folder", default="build/wwl_skew")
    parser.add_argument("--csv", default="runs/wwl_skew.csv")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="every corner unless given")
    parser.add_argument("--steps", type=int, default=STEPS, help="least time steps in a window")
    parser.add_argument("--minutes", type=float, default=30)
    options = parser.parse_args()
    corners = options.corner or list(CORNERS)
    began = time.monotonic()
    try:
        subckt = cell_netlist(options.netlist)
        with ThreadPoolExecutor(NGSPICE_JOBS) as pool:
            futures = {name: pool.submit(corner_run, name, options.netlist, subckt, Path(options.folder), options.minutes, options.steps)
                       for name in corners}
            results = {name: future.result() for name, future in futures.items()}
        rows, hands = skew_rows(results), hand_rows(results)
        largest = worst(rows)
        write_csv(options.csv, rows, options.netlist)
    except (CheckError, CharacterisationError, OSError) as error:
        print(f"wwl_skew: {error}", file=sys.stderr)
        return 1

    print("| Corner | WWL edge | Skew at bit 31 (ns) | Skew at bit 0 (ns) | WWL slew at bit 31 (ns) | WWL_N slew at bit 31 (ns) |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['corner']} | {row['edge']} | {1e9 * row['skew']:.1f} | {1e9 * row['near']:.1f} | {1e9 * row['wwl_slew']:.1f} | "
              f"{1e9 * row['wwl_n_slew']:.1f} |")
    print()
    print("| Corner | WWL edge | Bit gates (fF) | Stage B drains (fF) | met1 (fF) | WWL_N (fF) | Finger (nA) | C V / 2 I (ns) | "
          "With WWL's edge (ns) | Simulated (ns) | Hand / simulated |")
    print("|---" * 11 + "|")
    for row in hands:
        terms = row["terms"]
        print(f"| {row['corner']} | {row['edge']} | {1e15 * terms['gates of 32 bits']:.2f} | {1e15 * terms['stage B drains']:.2f} | "
              f"{1e15 * terms['met1']:.2f} | {1e15 * row['total']:.2f} | {1e9 * row['finger']:.2f} | {1e9 * row['bare']:.1f} | "
              f"{1e9 * row['hand']:.1f} | {1e9 * row['skew']:.1f} | {row['hand'] / row['skew']:.3f} |")
    print()
    print(f"greatest skew at bit 31: {1e9 * largest['skew']:.1f} ns, {largest['corner']}, WWL {largest['edge']}")
    for name in corners:
        print(f"{name}: word run {results[name]['seconds']:.0f} s")
    print(f"{time.monotonic() - began:.0f} s in all, {options.steps} steps a window")
    verdict = all(row["agrees"] for row in hands)
    print("PASS" if verdict else f"FAIL: a hand figure lies more than {100 * TOLERANCE:g} % from the simulated skew")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
