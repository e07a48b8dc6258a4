import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import numpy as np

CELL = "erbank__lat1_1"
# the two methods must agree within this share of the butterfly's figure, in percent
TOLERANCE = 5.0
# the noise sweeps from -60 % to 60 % of the supply and back in two ramps; a ramp four times as fast moves the flips
# by 0.2 mV, so the loop follows it as it would a DC sweep
RAMP = 0.24
STEP = 80e-6
TROUBLE = re.compile(r"(?i)\berror\b|\bfatal\b|singular|timestep too small|not found|undefined|cannot|can't|unknown")


class CheckError(Exception):
    pass


def noisy_loop(text):
    """The cell's .subckt with a noise source in series with each input of its loop. The loop inverter sees x + vn
    and the feedback clocked inverter sees y - vn, so a positive vn pushes a stored x = 0 towards 1 and a negative
    one pushes x = 1 towards 0. The output inverter still senses x itself."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{CELL}\s", line.strip(), re.I)]
    if len(starts) != 1:
        raise CheckError(f"the netlist holds {len(starts)} .subckt {CELL}, not one")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k].strip(), re.I)), None)
    if end is None:
        raise CheckError(f"the .subckt {CELL} has no .ends")
    body, moved = [], {"x": 0, "y": 0}
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0].lower() in "xm":
            drain, gate, source = (word.lower() for word in words[1:4])
            if gate == "x" and "y" in (drain, source):
                words[2], moved["x"] = "x_noisy", moved["x"] + 1
            elif gate == "y":
                words[2], moved["y"] = "y_noisy", moved["y"] + 1
        body.append(" ".join(words))
    if moved != {"x": 2, "y": 2}:
        raise CheckError(f"the loop inverter should have two gates on x and the feedback inverter two on y, and they have {moved['x']} and {moved['y']}")
    ports = lines[start].split()[2:]
    return "\n".join([f".subckt {CELL}_noisy {' '.join(ports)} noise", *body,
                      "enoise_x x_noisy x noise 0 1", "enoise_y y y_noisy noise 0 1", f".ends {CELL}_noisy"])


def deck(netlist_text, options, process, supply, temp, reach):
    runs = []
    for level in (0, 1):
        runs += [f"alter vd dc = {level * supply:g}", f"tran {STEP / 80:g} {2 * RAMP:g} 0 {STEP:g}",
                 f"wrdata noise{level}.txt v(noise) v(xcell.x)", "destroy all"]
    return "\n".join([f"* noise-source static noise margin of {CELL}",
                      f'.lib "{Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")}" {process}',
                      f".option {options}", f".temp {temp:g}", noisy_loop(netlist_text),
                      f"xcell d gate 0 0 vpwr vpwr q noise {CELL}_noisy",
                      f"vvpwr vpwr 0 {supply:g}", "vgate gate 0 0", "vd d 0 0",
                      f"vnoise noise 0 pwl(0 {-reach:g} {RAMP:g} {reach:g} {2 * RAMP:g} {-reach:g})",
                      ".control", "set wr_singlescale", "set wr_vecnames", *runs, ".endc", ".end", ""])


def read_run(path):
    if not path.is_file():
        raise CheckError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", "v(noise)", "v(xcell.x)"]:
        raise CheckError(f"{path.name} has the columns {lines[0].strip()!r}")
    try:
        data = np.array([line.split() for line in lines[1:] if line.strip()], float)
    except ValueError as error:
        raise CheckError(f"{path.name} holds a row that is not three numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 3 or not np.isfinite(data).all() or (np.diff(data[:, 0]) <= 0).any():
        raise CheckError(f"{path.name} holds a row that is not three finite numbers, or a time that does not advance")
    if data[-1, 0] < 2 * RAMP * (1 - 1e-6):
        raise CheckError(f"{path.name} ends at {data[-1, 0]:g} s, short of {2 * RAMP:g} s")
    return data[:, 0], data[:, 1], data[:, 2]


def flips(time, noise, storage, supply):
    """(vn at which a stored 0 on x is lost, -vn at which a stored 1 is lost), each the last point before x crosses
    half the supply. The noise rises from where only the stored 0 is left to where only the 1 is, and falls back."""
    high = storage > supply / 2
    if high[0] or high[-1] or storage[0] > 0.1 * supply or storage[-1] > 0.1 * supply:
        raise CheckError("x does not start and end within a tenth of the supply of 0")
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) != 2 or time[changes[0]] >= RAMP or time[changes[1]] <= RAMP:
        raise CheckError(f"x crosses half the supply {len(changes)} times, not once while the noise rises and once while it falls")
    return noise[changes[0]], -noise[changes[1]]


def margin_pct(rows, supply):
    """The smallest flip of any stored level at any D level, as a share of the supply in percent."""
    return 100 * min(min(zero, one) for _, zero, one in rows) / supply


def judge(noise_pct, butterfly_pct):
    if not (np.isfinite(noise_pct) and np.isfinite(butterfly_pct)) or butterfly_pct <= 0:
        return False
    return abs(noise_pct - butterfly_pct) <= TOLERANCE / 100 * butterfly_pct


def options_of(config):
    with open(config, "rb") as stream:
        table = tomllib.load(stream)
    if "options" not in table.get("spice", {}):
        raise CheckError(f"{config} has no [spice] options")
    return table["spice"]["options"]


def main():
    parser = argparse.ArgumentParser(description=f"hold noise margin of {CELL} by noise sources in its closed loop")
    parser.add_argument("--netlist", default="build/extracted/erbank__lat1_1.spice")
    parser.add_argument("--config", default="signoff/erbank.toml")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--supply", type=float, default=0.5)
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--butterfly", type=float, required=True, help="snm_pct of the hold bench at the same corner")
    options = parser.parse_args()
    try:
        netlist = Path(options.netlist)
        if not netlist.is_file():
            raise CheckError(f"there is no netlist {netlist}")
        if "PDK_ROOT" not in os.environ:
            raise CheckError("PDK_ROOT is not set")
        reach = 0.6 * options.supply
        started = time.monotonic()
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
            (folder / "deck.sp").write_text(deck(netlist.read_text(), options_of(options.config), options.process, options.supply, options.temp, reach))
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
            trouble = [line for line in (result.stdout + result.stderr).splitlines() if TROUBLE.search(line)]
            if result.returncode or trouble:
                raise CheckError(f"ngspice exited with {result.returncode}: {trouble[:1]}")
            rows = [(level, *flips(*read_run(folder / f"noise{level}.txt"), options.supply)) for level in (0, 1)]
        seconds = time.monotonic() - started
    except (CheckError, OSError, subprocess.TimeoutExpired) as error:
        print(f"snm_check: {error}", file=sys.stderr)
        return 1
    print("| D | stored x = 0 flips at (mV) | stored x = 1 flips at (mV) |")
    print("|---|---|---|")
    for level, zero, one in rows:
        print(f"| {level} | {1000 * zero:.1f} | {1000 * one:.1f} |")
    noise_pct = margin_pct(rows, options.supply)
    verdict = judge(noise_pct, options.butterfly)
    print(f"noise sources {noise_pct:.2f} %, butterfly {options.butterfly:.2f} % of {options.supply:g} V; one ngspice run of two transients took {seconds:.0f} s")
    print("PASS" if verdict else f"FAIL: the two differ by more than {TOLERANCE:g} % of the butterfly's figure")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
