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

# (cell, devices, the measured cell it is scaled from, bits with their own tables before, three-state read ports,
# inputs with a table like the data arcs)
CELLS = [("lat1_1", 16, "lat1_1", 1, 0, 0), ("lat4_1", 52, "lat4_1", 4, 0, 0), ("lat4_2", 60, "lat4_1", 4, 0, 0),
         ("rfbit_1", 14, "lat1_1", 1, 1, 0), ("rfbit2r_1", 18, "lat1_1", 1, 2, 0), ("cambit_1", 18, "lat1_1", 1, 0, 2),
         ("rdsel4_1", 46, "logic", 1, 0, 3), ("wwldrv_2", 12, "logic", 1, 0, 2), ("wwldrv_4", 20, "logic", 1, 0, 2),
         ("camand4_1", 12, "logic", 1, 0, 4)]
DEVICES = {"lat1_1": 16, "lat4_1": 52}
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
    """Processor seconds of the ten cells at two corners, scaled by device count from the measured cells' records."""
    runs = {}
    for corner in ("tt_025C_0v50", "ss_025C_0v50"):
        for record in json.loads(Path(options.records.replace("{corner}", corner)).read_text()):
            cell, job = record["job"].removeprefix("erbank__").split(".")
            runs.setdefault(cell, {}).setdefault(job, []).append(record["cpu"])
    jobs = {cell: {job: sum(values) / len(values) for job, values in found.items()} for cell, found in runs.items()}
    if any(len(values) != 2 for found in runs.values() for values in found.values()) or set(jobs) != set(DEVICES):
        raise ValueError(f"the records need every job of {', '.join(DEVICES)} at both corners")
    single = jobs["lat1_1"]
    logic = single["centre"] + single["leakage"] + single["input_energy"] + single["tails"]

    def base(measured, basis, ports, inputs):
        """Run seconds a corner of a cell like the measured one, before scaling by size."""
        if basis == "logic":
            return logic + inputs * measured["data_arc"]
        return sum(seconds for job, seconds in measured.items() if job != "load") + ports * measured["enable_arc"] + inputs * measured["data_arc"]

    before = sum(BEFORE[corner] - BEFORE["load"] for corner in ("tt_025C_0v50", "ss_025C_0v50")) / 2 / base(single, "lat1_1", 0, 0)
    totals = [0.0, 0.0]
    print(f"{'cell':<12}{'devices':>8}{'after (s)':>12}{'before (s)':>12}")
    for name, devices, basis, bits, ports, inputs in CELLS:
        measured = jobs["lat1_1" if basis == "logic" else basis]
        size = DEVICES["lat1_1" if basis == "logic" else basis]
        after = 2 * (single["load"] + base(measured, basis, ports, inputs) * devices / size)
        earlier = 2 * (BEFORE["load"] + base(single, basis, ports, inputs) * before * bits * devices / DEVICES["lat1_1"])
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
    projecting.add_argument("--records", default="build/characterise/{corner}/records.json", help="records of make lib")
    options = parser.parse_args()
    measure(options) if options.command == "measure" else project(options)


if __name__ == "__main__":
    sys.exit(main())
