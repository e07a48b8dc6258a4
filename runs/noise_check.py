import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt_025C_0v50": "tt", "ss_025C_0v50": "ss"}
SUPPLY = 0.5
TEMP = 25.0
# the deck's sweep step, a quarter of the bench's fine step at 0.5 V
STEP = 0.25e-3
# the two methods must agree within this many volts on every figure; a margin halved or NML and NMH swapped moves
# a figure by tens of millivolts
TOLERANCE = 2e-3
FIGURES = ("VIL", "VIH", "VOL", "VOH", "NML", "NMH")
NGSPICE_JOBS = 2

# (cell, swept input, output, the other inputs' levels, 1 where the output follows the input)
CURVES = [
    ("erbank__rdsel4_1", "A1", "RWL0", {"A0": 0, "EN": 1}, 0),
    ("erbank__wwldrv_2", "WE", "WWL", {"SEL": 1}, 1),
]
TROUBLE = re.compile(r"(?i)\berror\b|\bfatal\b|singular|timestep too small|not found|undefined|cannot|can't|unknown|failed")


class CheckError(Exception):
    pass


def ports(text, cell):
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if len(found) != 1:
        raise CheckError(f"the netlist holds {len(found)} .subckt {cell}, not one")
    return found[0].split()


def deck(netlist, cell, pin, output, side, process, options):
    """A batch deck that sweeps the input and finds the unity-gain points with ngspice's deriv and measure."""
    nets = []
    for port in ports(Path(netlist).read_text(), cell):
        upper = port.upper()
        if upper in ("VPWR", "VPB"):
            nets.append("vpwr")
        elif upper in ("VGND", "VNB"):
            nets.append("0")
        elif upper == pin:
            nets.append("in")
        elif upper == output:
            nets.append("out")
        elif upper in side:
            nets.append(f"side_{port.lower()}")
        else:
            nets.append(f"open_{port.lower()}")
    return "\n".join([f"* unity-gain points of {cell} from {pin} to {output}",
                      f'.lib "{Path(os.environ["PDK_ROOT"], MODELS)}" {process}', f".option {options}", f".temp {TEMP:g}",
                      f'.include "{Path(netlist).resolve()}"', f"vvpwr vpwr 0 {SUPPLY:g}", "vin in 0 0",
                      *(f"vside_{name.lower()} side_{name.lower()} 0 {level * SUPPLY:g}" for name, level in side.items()),
                      f"xcell {' '.join(nets)} {cell}",
                      ".control", f"dc vin 0 {SUPPLY:g} {STEP:g}", "let gain = abs(deriv(v(out)))",
                      "meas dc vil when gain=1 rise=1", "meas dc vil_last when gain=1 rise=last",
                      "meas dc vih when gain=1 fall=last", "meas dc vih_first when gain=1 fall=1",
                      "meas dc out_vil find v(out) at=vil", "meas dc out_vih find v(out) at=vih", ".endc", ".end", ""])


def measured(text):
    """{name: value} of the measures that ngspice printed."""
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise CheckError(f"ngspice printed {name} = {value}, not a number") from None
    return values


def figures(values, sense):
    """{figure: volts} from the measures of a curve that follows its input (sense 1) or inverts it (sense 0). The
    gain must rise through unity once and fall through it once."""
    names = ("vil", "vil_last", "vih", "vih_first", "out_vil", "out_vih")
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise CheckError(f"ngspice measured no {', '.join(missing)}")
    if values["vil"] != values["vil_last"] or values["vih"] != values["vih_first"]:
        raise CheckError("the gain crosses unity more than once each way")
    vil, vih = values["vil"], values["vih"]
    vol, voh = (values["out_vil"], values["out_vih"]) if sense else (values["out_vih"], values["out_vil"])
    return {"VIL": vil, "VIH": vih, "VOL": vol, "VOH": voh, "NML": vil - vol, "NMH": voh - vih}


def bench_line(text, label):
    """{figure: volts} from the bench's line for the curve with this label."""
    found = re.findall(rf"^{re.escape(label)}: (.*?) mV;", text, re.M)
    if len(found) != 1:
        raise CheckError(f"the bench printed {len(found)} lines for {label}, not one")
    values = {}
    for part in found[0].split(", "):
        words = part.split()
        if len(words) != 2 or words[0] not in FIGURES:
            raise CheckError(f"the bench's line for {label} holds {part!r}")
        try:
            values[words[0]] = float(words[1]) / 1000
        except ValueError:
            raise CheckError(f"the bench's line for {label} holds {part!r}") from None
    if sorted(values) != sorted(FIGURES):
        raise CheckError(f"the bench's line for {label} gives {', '.join(values)}")
    return values


def judge(bench, check):
    """Whether every figure of the two methods agrees within the tolerance."""
    return all(math.isfinite(bench[name]) and math.isfinite(check[name]) and abs(bench[name] - check[name]) <= TOLERANCE for name in FIGURES)


def options_of(config):
    with open(config, "rb") as stream:
        table = tomllib.load(stream)
    if "options" not in table.get("spice", {}):
        raise CheckError(f"{config} has no [spice] options")
    return table["spice"]["options"]


def run(command, folder, environment=None):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1800, env=environment)
    trouble = [line for line in result.stderr.splitlines() + result.stdout.splitlines() if TROUBLE.search(line)]
    if result.returncode or trouble:
        raise CheckError(f"{' '.join(command[:3])} exited with {result.returncode}: {trouble[:1]}")
    return result.stdout


def check_deck(folder, netlist, curve, process, options):
    cell, pin, output, side, sense = curve
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck(netlist, cell, pin, output, side, process, options))
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    return figures(measured(run(["ngspice", "-b", "deck.sp"], folder, environment)), sense)


def bench_run(folder, netlist, cell, corner, process, options, python):
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(f'.lib "{Path(os.environ["PDK_ROOT"], MODELS)}" {process}\n.option {options}\n.temp {TEMP:g}\n')
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(Path(netlist).resolve()), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=corner, SIGNOFF_VDD=f"{SUPPLY:g}")
    return run([python, "-m", "erbank.benches", "noise", cell], Path.cwd(), environment)


def label(curve):
    _, pin, output, side, _ = curve
    return f"{pin} to {output} with " + " and ".join(f"{name} {'high' if level else 'low'}" for name, level in side.items())


def main():
    parser = argparse.ArgumentParser(description="unity-gain points of the noise bench against a separate deck of ngspice measures")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="each cell's netlist, {cell} standing for its name")
    parser.add_argument("--config", default="signoff/erbank.toml")
    parser.add_argument("--python", default=".venv/bin/python")
    options = parser.parse_args()
    try:
        cells = sorted({curve[0] for curve in CURVES})
        netlists = {cell: Path(options.netlist.replace("{cell}", cell)) for cell in cells}
        for netlist in netlists.values():
            if not netlist.is_file():
                raise CheckError(f"there is no netlist {netlist}")
        if "PDK_ROOT" not in os.environ:
            raise CheckError("PDK_ROOT is not set")
        spice = options_of(options.config)
        started = time.monotonic()
        with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(NGSPICE_JOBS) as pool:
            folder = Path(folder)
            benches = {(cell, corner): pool.submit(bench_run, folder / f"bench_{cell}_{corner}", netlists[cell], cell, corner, process, spice, options.python)
                       for corner, process in CORNERS.items() for cell in cells}
            checks = {(k, corner): pool.submit(check_deck, folder / f"deck_{k}_{corner}", netlists[curve[0]], curve, process, spice)
                      for corner, process in CORNERS.items() for k, curve in enumerate(CURVES)}
            rows = []
            for corner in CORNERS:
                for k, curve in enumerate(CURVES):
                    rows.append((corner, curve, bench_line(benches[curve[0], corner].result(), label(curve)), checks[k, corner].result()))
        seconds = time.monotonic() - started
    except (CheckError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    print(f"| Corner | Cell | Curve | Method | {' | '.join(f'{name} (mV)' for name in FIGURES)} |")
    print(f"|---|---|---|---|{'---|' * len(FIGURES)}")
    verdicts = []
    for corner, curve, bench, check in rows:
        for method, values in (("bench", bench), ("measures", check)):
            print(f"| {corner} | {curve[0]} | {label(curve)} | {method} | {' | '.join(f'{1000 * values[name]:.1f}' for name in FIGURES)} |")
        verdicts.append(judge(bench, check))
    print(f"{len(CORNERS) * (len(cells) + len(CURVES))} ngspice runs, {seconds:.0f} s")
    print("PASS" if all(verdicts) else "FAIL")
    return 0 if all(verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
