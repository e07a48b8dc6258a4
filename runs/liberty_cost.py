import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from erbank.characterise.cells import Latch, cell as known_cell
from erbank.characterise.config import read_setup
from erbank.characterise.pool import characterise

FOUR = Latch("erbank__standin4", ("D0", "D1", "D2", "D3"), ("Q0", "Q1", "Q2", "Q3"))

# (cell, devices, storage or logic, bits with their own tables before, three-state read ports, extra data-like inputs)
CELLS = [("lat1_1", 16, "storage", 1, 0, 0), ("lat4_1", 52, "storage", 4, 0, 0), ("lat4_2", 60, "storage", 4, 0, 0),
         ("rfbit_1", 14, "storage", 1, 1, 0), ("rfbit2r_1", 18, "storage", 1, 2, 0), ("cambit_1", 18, "storage", 1, 0, 2),
         ("rdsel4_1", 46, "logic", 1, 0, 3), ("wwldrv_2", 12, "logic", 1, 0, 2), ("wwldrv_4", 20, "logic", 1, 0, 2),
         ("camand4_1", 12, "logic", 1, 0, 4)]
BEFORE = {"load": 80.0, "tt_025C_0v50": 222.3, "ss_025C_0v50": 245.1}


def standin(netlist, folder):
    """Four extracted lat1_1 on one GATE, which stands in for lat4_1 until that cell is drawn. Each bit keeps its own
    gate buffer, so the circuit is larger than lat4_1 will be."""
    path = Path(folder) / "standin4.spice"
    bits = [f"xbit{k} D{k} GATE VGND VNB VPB VPWR Q{k} erbank__lat1_1" for k in range(4)]
    path.write_text("\n".join([f'.include "{Path(netlist).resolve()}"',
                               ".subckt erbank__standin4 D0 D1 D2 D3 GATE VGND VNB VPB VPWR Q0 Q1 Q2 Q3", *bits, ".ends", ""]))
    return path


def measure(options):
    setup = read_setup(options.config)
    corners = [setup.corner(name) for name in options.corner]
    cell, netlist = (FOUR, standin(options.netlist, tempfile.mkdtemp())) if options.standin else (known_cell("erbank__lat1_1"), Path(options.netlist))
    _, records = characterise([cell], corners, {cell.name: netlist}, setup.options, Path(options.work), len(os.sched_getaffinity(0)))
    Path(options.records).write_text(json.dumps({corner: [vars(record) for record in found] for corner, found in records.items()}, indent=1) + "\n")


def project(options):
    """Processor seconds of the ten cells at two corners, scaled from lat1_1's records by device count."""
    runs = {}
    for corner in BEFORE:
        if corner == "load":
            continue
        records = json.loads(Path(options.lat1_1.replace("{corner}", corner)).read_text())
        runs[corner] = {record["job"].split(".")[-1]: record["cpu"] for record in records}
    jobs = {job: sum(corner[job] for corner in runs.values()) / len(runs) for job in next(iter(runs.values()))}
    storage = sum(seconds for job, seconds in jobs.items() if job != "load")
    logic = jobs["centre"] + jobs["leakage"] + jobs["input_energy"] + jobs["tails"]
    before = sum(BEFORE[corner] - BEFORE["load"] for corner in runs) / len(runs) / storage
    totals = [0.0, 0.0]
    print(f"{'cell':<12}{'devices':>8}{'after (s)':>12}{'before (s)':>12}")
    for name, devices, kind, bits, ports, inputs in CELLS:
        share = devices / 16
        if kind == "storage":
            base = storage + ports * jobs["enable_arc"] + inputs * jobs["data_arc"]
        else:
            base = logic + inputs * jobs["data_arc"]
        after = 2 * (jobs["load"] + base * share)
        earlier = 2 * (BEFORE["load"] + base * before * bits * share)
        totals = [totals[0] + after, totals[1] + earlier]
        print(f"{name:<12}{devices:>8}{after:>12.0f}{earlier:>12.0f}")
    print(f"{'total':<12}{'':>8}{totals[0]:>12.0f}{totals[1]:>12.0f}")
    print(f"minutes on two cores: {totals[0] / 120:.1f} after, {totals[1] / 120:.1f} before")


def main():
    parser = argparse.ArgumentParser(description="Cost of the characteriser: measure one cell, or project the ten.")
    commands = parser.add_subparsers(dest="command", required=True)
    measuring = commands.add_parser("measure")
    measuring.add_argument("--config", default="signoff/erbank.toml")
    measuring.add_argument("--corner", action="append", required=True)
    measuring.add_argument("--netlist", default="build/extracted/erbank__lat1_1.spice")
    measuring.add_argument("--work", default="build/cost")
    measuring.add_argument("--records", required=True, help="JSON file of the jobs' runs and seconds")
    measuring.add_argument("--standin", action="store_true", help="four lat1_1 on one GATE in place of lat1_1")
    projecting = commands.add_parser("project")
    projecting.add_argument("--lat1_1", default="build/characterise/{corner}/records.json")
    options = parser.parse_args()
    measure(options) if options.command == "measure" else project(options)


if __name__ == "__main__":
    sys.exit(main())
