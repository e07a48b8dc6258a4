import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import numpy as np

from erbank.benches import BenchError
from erbank.benches.bitline import LENGTH_UM, RECEIVER, WORDS, array, receiver_text, wire
from erbank.benches.cells import CELLS
from erbank.benches.circuit import net
from erbank.benches.netlist import read_subckt

MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
PARAMETERS = ("sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice", "sky130A/libs.tech/combined/continuous/models_global.spice")
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_OF = {"sky130_fd_pr__nfet_01v8_lvt": "nlowvt_model", "sky130_fd_pr__pfet_01v8": "pshort_model",
            "sky130_fd_pr__nfet_01v8": "nshort_model", "sky130_fd_pr__pfet_01v8_hvt": "phighvt_model"}
# the switches and factors as signoff's header sets them at a corner without mismatch
SWITCHES = {"mc_mm_switch": 0.0, "mc_pr_switch": 0.0, "corner_factor": 1.0, "process_mc_factor": 1.0, "mismatch_factor": 1.0}
EPSILON0 = 8.854187817e-12
# the two figures must agree within this share of the simulated one, in percent; a factor of 2 either way is far
# outside it, while the receiver's gate, taken at its full oxide capacitance, puts the hand figure a few percent high
TOLERANCE = 25.0
# each ramp of the bitline, up and then down, and the rests around them
RAMP = 100e-6
REST = 10e-6
TROUBLE = re.compile(r"(?i)\berror\b|\bfatal\b|singular|timestep too small|not found|undefined|cannot|can't|unknown")


class CheckError(Exception):
    pass


def _joined(text):
    """The text with comment lines and end-of-line comments dropped and continuation lines joined."""
    lines = [line.split(";")[0] for line in text.splitlines() if not line.lstrip().startswith("*")]
    return re.sub(r"\n\+", " ", "\n".join(lines))


def parameters(texts):
    """{name: expression} of every .param in the texts, names in lower case."""
    found = {}
    for line in _joined("\n".join(texts)).splitlines():
        line = line.strip()
        if not line.lower().startswith(".param"):
            continue
        body = line[len(".param"):]
        for match in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}(?:\s*[-+*/]\s*[\w.()*,+-]+)*|[^\s=]+)", body):
            found[match[1].lower()] = match[2]
    return found


def evaluate(expression, known, depth=0):
    """The value of a model expression, with every name looked up in known (name: expression) and the random
    functions at zero, as they are with the mismatch and process switches off."""
    if depth > 20:
        raise CheckError(f"the expression {expression!r} does not resolve")
    text = expression.strip().replace("{", "(").replace("}", ")")
    values = {}
    for name in set(re.findall(r"[A-Za-z_]\w*", text)):
        lower = name.lower()
        if lower in ("gauss", "agauss"):
            values[name] = lambda *_: 0.0
        elif lower == "exp":
            values[name] = math.exp
        elif lower == "sqrt":
            values[name] = math.sqrt
        elif re.fullmatch(r"[eE]\d*", name) and re.search(rf"\d{name}", text):
            continue
        elif lower in SWITCHES:
            values[name] = SWITCHES[lower]
        elif lower in known:
            values[name] = evaluate(known[lower], known, depth + 1)
        else:
            raise CheckError(f"the model expression {expression!r} names {name}, which no parameter file defines")
    try:
        value = eval(text, {"__builtins__": {}}, values)
    except (SyntaxError, TypeError, ZeroDivisionError, NameError) as error:
        raise CheckError(f"the model expression {expression!r} can't be read: {error}") from None
    return float(value)


def model_bin(text, model, width, gate_length, known):
    """{parameter: value} of the one bin of the model that holds the width and length, in metres."""
    chosen = []
    for match in re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s+[np]mos\b(.*)$", _joined(text), re.M | re.I):
        raw = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", match[1])}
        try:
            limits = [float(raw[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
        except (KeyError, ValueError):
            raise CheckError(f"a bin of {model} has no numeric size limits") from None
        lmin, lmax, wmin, wmax = limits
        if lmin * (1 - 1e-9) <= gate_length < lmax * (1 - 1e-9) and wmin * (1 - 1e-9) <= width < wmax * (1 - 1e-9):
            chosen.append(raw)
    if len(chosen) != 1:
        raise CheckError(f"{len(chosen)} bins of {model} hold W = {width * 1e6:g} um and L = {gate_length * 1e6:g} um, not one")
    return _Bin(chosen[0], known, model)


class _Bin:
    def __init__(self, raw, known, model):
        self.raw, self.known, self.model = raw, known, model

    def __getitem__(self, key):
        if key not in self.raw:
            raise CheckError(f"the bin of {self.model} has no {key}")
        return evaluate(self.raw[key], self.known)

    def get(self, key, default):
        return self[key] if key in self.raw else default


def average(c0, pb, mj, volts):
    """The mean of a junction capacitance c0 / (1 + v / pb)^mj over reverse bias from 0 to volts."""
    if volts <= 0 or pb <= 0 or not 0 <= mj < 1:
        raise CheckError(f"a junction average needs a positive bias and built-in voltage and 0 <= mj < 1, not {volts}, {pb}, {mj}")
    return c0 * pb / ((1 - mj) * volts) * ((1 + volts / pb) ** (1 - mj) - 1)


def overlap_average(cgdl, kappa, volts):
    """The mean of the bias-dependent overlap term cgdl / sqrt(1 + 4 v / kappa) over an overlap depleted from 0 to volts."""
    return cgdl * kappa / (2 * volts) * (math.sqrt(1 + 4 * volts / kappa) - 1)


def drain(device, parameters, volts):
    """(junction, overlap) farads that a device's diffusion on the bitline adds while the device is off and the
    bitline swings over the supply: the bottom, isolation-edge and gate-edge junctions (permod 1, where the perimeter
    holds the gate edge) and the gate overlap with its fringe, as BSIM4 adds cf to cgdo."""
    width, area, perimeter = device["w"], device["area"], device["perimeter"]
    edge = width - 2 * parameters.get("dwj", parameters["dwc"])
    if perimeter < edge:
        raise CheckError(f"{device['name']} has a drain perimeter of {perimeter * 1e6:g} um, shorter than its gate edge")
    junction = (average(parameters["cjs"] * area, parameters["pbs"], parameters["mjs"], volts)
                + average(parameters["cjsws"] * (perimeter - edge), parameters["pbsws"], parameters["mjsws"], volts)
                + average(parameters["cjswgs"] * edge, parameters["pbswgs"], parameters["mjswgs"], volts))
    gate = width - 2 * parameters["dwc"]
    overlap = (parameters["cgdo"] + parameters["cf"]) * gate + overlap_average(parameters["cgdl"], parameters.get("ckappad", parameters["ckappas"]), volts) * gate
    return junction, overlap


def devices_on(subckt, bitline):
    """Every transistor of the cell with a diffusion on the bitline: name, model, W in metres, and that diffusion's area
    in square metres and perimeter in metres, from the extracted ad, pd, as and ps."""
    found = []
    for line in subckt.body:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0].lower() not in "xm":
            continue
        if len(words) < 6:
            raise CheckError(f"a transistor line is too short: {line.strip()}")
        drain_net, _, source_net = (word.lower() for word in words[1:4])
        if bitline.lower() not in (drain_net, source_net):
            continue
        if drain_net == source_net:
            raise CheckError(f"{words[0]} has both diffusions on {bitline}")
        values = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}
        side = ("ad", "pd") if drain_net == bitline.lower() else ("as", "ps")
        if any(key not in values for key in ("w", "l", *side)):
            raise CheckError(f"{words[0]} lacks w, l, {side[0]} or {side[1]}: {line.strip()}")
        try:
            area, perimeter = float(values[side[0]]), float(values[side[1]])
        except ValueError:
            raise CheckError(f"{words[0]} has a {side[0]} or {side[1]} that is not a number: {line.strip()}") from None
        if words[5] not in MODEL_OF:
            raise CheckError(f"{words[0]} is a {words[5]}, which the check has no model for")
        found.append({"name": words[0], "model": words[5], "w": length(values["w"]), "l": length(values["l"]),
                      "area": area * 1e-12, "perimeter": perimeter * 1e-6})
    if not found:
        raise CheckError(f"no transistor of {subckt.name} has a diffusion on {bitline}")
    return found


def wiring(subckt, bitline):
    """The farads of the extracted capacitors between the bitline and any other net."""
    total = 0.0
    for line in subckt.body:
        words = line.split()
        if words and words[0][0].lower() == "c":
            if len(words) < 4:
                raise CheckError(f"a capacitor line is too short: {line.strip()}")
            ends = {words[1].lower(), words[2].lower()}
            if bitline.lower() in ends and len(ends) == 2:
                try:
                    total += float(words[3])
                except ValueError:
                    raise CheckError(f"a capacitor has no numeric value: {line.strip()}") from None
    return total


def length(word):
    """Metres from a length in the kit's netlists, which are in microns under .option scale=1u, some with a u suffix."""
    try:
        return float(word[:-1]) * 1e-12 if word.lower().endswith("u") else float(word) * 1e-6
    except ValueError:
        raise CheckError(f"{word!r} is not a length") from None


def receiver_gate(subckt, models, known):
    """Farads at the receiver's input over a full swing: each gate's oxide capacitance over its effective area, taken
    whole, which is the most a gate below threshold can show; its overlap to the rail; and its overlap to the output,
    counted twice, because the output swings the other way by the full supply."""
    total = 0.0
    for line in subckt.body:
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        if words[2].lower() != "a":
            raise CheckError(f"the receiver's {words[0]} has its gate on {words[2]}, not A")
        values = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}
        if "w" not in values or "l" not in values:
            raise CheckError(f"the receiver's {words[0]} has no w or l: {line.strip()}")
        width, gate_length = length(values["w"]), length(values["l"])
        if words[5] not in MODEL_OF:
            raise CheckError(f"the receiver's {words[0]} is a {words[5]}, which the check has no model for")
        parameters = model_bin(models, MODEL_OF[words[5]], width, gate_length, known)
        oxide = parameters.get("epsrox", 3.9) * EPSILON0 / parameters["toxe"]
        gate_width, gate_length = width - 2 * parameters["dwc"], gate_length - 2 * parameters["dlc"]
        rail = (parameters["cgso"] + parameters["cf"] + parameters["cgsl"]) * gate_width
        output = (parameters["cgdo"] + parameters["cf"] + parameters["cgdl"]) * gate_width
        total += oxide * gate_width * gate_length + rail + 2 * output
    if not total:
        raise CheckError(f"the receiver {subckt.name} has no transistors")
    return total


def hand(subckt, bitline, models, known, receiver, volts):
    """{term: farads} of the bitline of sixteen bits by hand."""
    junctions = overlaps = 0.0
    for device in devices_on(subckt, bitline):
        parameters = model_bin(models, MODEL_OF[device["model"]], device["w"], device["l"], known)
        junction, overlap = drain(device, parameters, volts)
        junctions, overlaps = junctions + junction, overlaps + overlap
    _, farads = wire()
    return {"drain junctions": WORDS * junctions, "gate overlaps": WORDS * overlaps, "cell wiring": WORDS * wiring(subckt, bitline),
            "met2": farads * LENGTH_UM, "receiver gate": receiver_gate(receiver, models, known)}


def deck(cell, netlist, receiver, process, options, supply, temp, port):
    """The bitline bench's own array, every read enable off and bit 0 holding a 1 over fifteen 0s, with the line held
    through its preset switch by a source that ramps it up over the supply and back."""
    subckt = read_subckt(netlist, cell.name)
    bitline = net(port.bitline)
    rise, top, fall = REST + RAMP, 2 * REST + RAMP, 2 * REST + 2 * RAMP
    stop = 3 * REST + 2 * RAMP
    sources = [f"vvpwr vpwr 0 {supply:g}", f"vd_read d_read 0 {supply:g}", "vd_idle d_idle 0 0"]
    for other in cell.ports:
        name = net(other.bitline)
        sources += [f"v{net(other.enable)}_read {net(other.enable)}_read 0 0", f"v{net(other.enable_n)}_read {net(other.enable_n)}_read 0 {supply:g}",
                    f"v{name}_release {name}_release 0 1",
                    f"v{name}_preset {name}_preset 0 " + (f"pwl(0 0 {REST:g} 0 {rise:g} {supply:g} {top:g} {supply:g} {fall:g} 0 {stop:g} 0)" if other == port else "0")]
    # the bits are written at the operating point and the write word line falls at once
    sources += [f"vwwl wwl 0 pwl(0 {supply:g} 1n {supply:g} 2n 0)", f"vwwl_n wwl_n 0 pwl(0 0 1n 0 2n {supply:g})"]
    lines = [line for line in array(cell, subckt) if not re.match(r"v\w+ ", line)]
    return "\n".join([f"* bitline capacitance of {cell.name}, {port.bitline}",
                      f'.lib "{Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")}" {process}',
                      f".option {options}", f".temp {temp:g}", f'.include "{netlist.resolve()}"', receiver, *lines, *sources,
                      ".control", "set wr_singlescale", "set wr_vecnames", f"tran {RAMP / 2000:g} {stop:g} 0 {RAMP / 200:g}",
                      f"wrdata charge.txt v({bitline}_preset) i(v{bitline}_preset)", ".endc", ".end", ""]), (REST, rise, top, fall)


def read_charge(path, bitline):
    if not path.is_file():
        raise CheckError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", f"v({bitline}_preset)", f"i(v{bitline}_preset)"]:
        raise CheckError(f"{path.name} has the columns {lines[0].strip()!r}")
    try:
        data = np.array([line.split() for line in lines[1:] if line.strip()], float)
    except ValueError as error:
        raise CheckError(f"{path.name} holds a row that is not three numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 3 or not np.isfinite(data).all() or (np.diff(data[:, 0]) <= 0).any():
        raise CheckError(f"{path.name} holds a row that is not three finite numbers, or a time that does not advance")
    return data[:, 0], data[:, 1], data[:, 2]


def capacitance(time, volts, current, edges):
    """Farads from the charge that the source delivers on the way up less the charge on the way down, over twice the
    swing; a leakage that depends only on the bitline's voltage drops out of the difference."""
    start, rise, top, fall = edges
    if time[0] > start or time[-1] < fall * (1 - 1e-9):
        raise CheckError(f"the run covers {time[0]:g} to {time[-1]:g} s, not both ramps")

    def charge(begin, end):
        inside = (time > begin) & (time < end)
        points = np.concatenate([[begin], time[inside], [end]])
        flow = np.interp(points, time, -current)
        return float(np.sum((flow[1:] + flow[:-1]) / 2 * np.diff(points)))

    low, high = np.interp([start, top], time, volts)
    swing = high - low
    if swing <= 0:
        raise CheckError(f"the bitline swings {swing:g} V, not up over the supply")
    return (charge(start, rise) - charge(top, fall)) / (2 * swing)


def judge(simulated, by_hand):
    if not (np.isfinite(simulated) and np.isfinite(by_hand)) or simulated <= 0 or by_hand <= 0:
        return False
    return abs(by_hand - simulated) <= TOLERANCE / 100 * simulated


def options_of(config):
    with open(config, "rb") as stream:
        table = tomllib.load(stream)
    if "options" not in table.get("spice", {}):
        raise CheckError(f"{config} has no [spice] options")
    return table["spice"]["options"]


def main():
    parser = argparse.ArgumentParser(description="bitline capacitance of the register-file bits by hand and from the bitline bench's netlist")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--config", default="signoff/erbank.toml")
    parser.add_argument("--supply", type=float, default=0.5)
    parser.add_argument("--temp", type=float, default=25.0)
    options = parser.parse_args()
    rows, verdict = [], True
    try:
        if "PDK_ROOT" not in os.environ:
            raise CheckError("PDK_ROOT is not set")
        root = Path(os.environ["PDK_ROOT"])
        for path in (root / MODELS, *(root / name for name in PARAMETERS), root / KIT_NETLIST):
            if not path.is_file():
                raise CheckError(f"there is no {path}")
        models = (root / MODELS).read_text()
        known = parameters((root / name).read_text() for name in PARAMETERS)
        receiver = read_subckt(root / KIT_NETLIST, RECEIVER)
        spice_options = options_of(options.config)
        for name in ("erbank__rfbit_1", "erbank__rfbit2r_1"):
            cell = CELLS[name]
            netlist = Path(options.extracted) / f"{name}.spice"
            if not netlist.is_file():
                raise CheckError(f"there is no netlist {netlist}")
            subckt = read_subckt(netlist, name)
            for port in cell.ports:
                terms = hand(subckt, port.bitline, models, known, receiver, options.supply)
                started = time.monotonic()
                with tempfile.TemporaryDirectory() as folder:
                    folder = Path(folder)
                    text, edges = deck(cell, netlist, receiver_text(root), "tt", spice_options, options.supply, options.temp, port)
                    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
                    (folder / "deck.sp").write_text(text)
                    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
                    trouble = [line for line in (result.stdout + result.stderr).splitlines() if TROUBLE.search(line)]
                    if result.returncode or trouble:
                        raise CheckError(f"ngspice exited with {result.returncode}: {trouble[:1]}")
                    simulated = capacitance(*read_charge(folder / "charge.txt", net(port.bitline)), edges)
                rows.append((name, port.bitline, terms, simulated, time.monotonic() - started))
                verdict &= judge(simulated, sum(terms.values()))
    except (CheckError, BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bitline_check: {error}", file=sys.stderr)
        return 1
    names = list(rows[0][2])
    print("| Cell | Bitline | " + " | ".join(f"{term} (fF)" for term in names) + " | By hand (fF) | Simulated (fF) | Hand / simulated | ngspice (s) |")
    print("|---" * (len(names) + 6) + "|")
    for name, bitline, terms, simulated, seconds in rows:
        total = sum(terms.values())
        print(f"| {name} | {bitline} | " + " | ".join(f"{1e15 * terms[term]:.3f}" for term in names)
              + f" | {1e15 * total:.2f} | {1e15 * simulated:.2f} | {total / simulated:.3f} | {seconds:.0f} |")
    print("PASS" if verdict else f"FAIL: a hand figure differs from the simulated one by more than {TOLERANCE:g} %")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
